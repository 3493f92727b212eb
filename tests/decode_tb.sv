// -----------------------------------------------------------------------------
// decode_tb.sv    exhaustive self-checking testbench of the decode logic
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module decode_tb;

    logic [3:0]  gc, rc, ctl_rc;
    logic        ctl_run, tm, cmp_pos, cmp_neg;
    logic [1:0]  asel;
    logic [14:0] gain_en, gain_en_b;
    logic [15:0] tap_sel, tap_sel_b;
    logic [3:0]  mux_sel, mux_sel_b;
    logic        test_en, test_en_b, wup;
    logic        rst, tm_late, change;
    logic [3:0]  gc_late;
    integer      leads_ns [3] = '{10, 100, 1000};
    integer      failures = 0;
    integer      vectors  = 0;

    // reset block model for the late-change cases
    localparam integer LATE_NS  = 1000;
    localparam integer PULSE_NS = 50000;
    logic        follow   = 1'b0;
    integer      timer_ns = PULSE_NS;
    logic        wup_in_pulse = 1'b0;

    decode dut (.*);

    // late copies, one per bit, as the starved inverters give them
    for (genvar b = 0; b < 4; b++) begin : late_copy
        always @(gc[b]) if (follow) gc_late[b] <= #(LATE_NS) gc[b];
    end
    always @(tm) if (follow) tm_late <= #(LATE_NS) tm;

    // timer held at its start while a change is flagged, which also holds rst
    always #1 if (follow) begin
        if (rst && wup !== 1'b0) wup_in_pulse = 1'b1;
        if (change === 1'b1)          timer_ns = 0;
        else if (timer_ns < PULSE_NS) timer_ns++;
        rst = (change === 1'b1) || (timer_ns < PULSE_NS);
    end

    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            failures++;
            if (failures <= 10)
                $display("FAIL %s: gc=%0d rc=%0d ctl_rc=%0d run=%0b asel=%0d tm=%0b cmp=%0b%0b",
                         what, gc, rc, ctl_rc, ctl_run, asel, tm, cmp_pos, cmp_neg);
        end
    endtask

    initial begin
        for (int g = 0; g < 16; g++)
        for (int r = 0; r < 16; r++)
        for (int c = 0; c < 16; c += 5)
        for (int mode = 0; mode < 64; mode++) begin
            gc      = 4'(g);
            rc      = 4'(r);
            ctl_rc  = 4'(c);
            ctl_run = mode[0];
            tm      = mode[1];
            asel    = mode[3:2];
            cmp_pos = mode[4];
            cmp_neg = mode[5];
            rst     = 1'b0;
            gc_late = 4'(g);
            tm_late = mode[1];
            #1;
            vectors++;

            // gain thermometer
            for (int k = 0; k < 15; k++) begin
                check(gain_en[k] === (g <= k), "gain_en");
                check(gain_en_b[k] === !(g <= k), "gain_en_b");
            end

            // threshold one-hot from the pins or the controller
            for (int k = 0; k < 16; k++) begin
                check(tap_sel[k] === ((ctl_run ? c : r) == k), "tap_sel");
                check(tap_sel_b[k] === ~tap_sel[k], "tap_sel_b");
            end

            // test mux, open outside test mode
            for (int k = 0; k < 4; k++) begin
                check(mux_sel[k] === (tm && asel == k), "mux_sel");
                check(mux_sel_b[k] === ~mux_sel[k], "mux_sel_b");
            end
            check(test_en === tm && test_en_b === ~tm, "test_en");

            // wake OR, no change while the late copies agree
            check(wup === (cmp_pos | cmp_neg), "wup");
            check(change === 1'b0, "change idle");

            // held low in a reset pulse
            rst = 1'b1;
            #1;
            check(wup === 1'b0, "wup in reset");
            rst = 1'b0;

            // every single-bit edge of GC or TM flags a change
            for (int b = 0; b < 5; b++) begin
                if (b < 4) gc_late = 4'(g) ^ 4'(1 << b);
                else       tm_late = ~mode[1];
                #1;
                check(change === 1'b1, "change");
                gc_late = 4'(g);
                tm_late = mode[1];
            end
            #1;
        end

        // a second change just before the release restarts the pulse
        gc       = 4'd8;
        gc_late  = 4'd8;
        tm       = 1'b0;
        tm_late  = 1'b0;
        cmp_pos  = 1'b1;
        cmp_neg  = 1'b0;
        rst      = 1'b0;
        #10;
        follow   = 1'b1;
        foreach (leads_ns[i]) begin
            integer   second;
            integer   pulse;
            gc[0] = ~gc[0];
            #(LATE_NS + PULSE_NS - leads_ns[i]);
            check(rst === 1'b1, "pulse running before the second change");
            gc[i + 1] = ~gc[i + 1];
            second = $time;
            wait (rst === 1'b0);
            pulse = $time - second;
            vectors++;
            // the timer model ticks on a 1 ns grid
            if (pulse < LATE_NS + PULSE_NS - 1) begin
                failures++;
                $display("FAIL restart: change %0d ns before the release, pulse %0d ns after it",
                         leads_ns[i], pulse);
            end
            #(2 * LATE_NS);
        end
        check(wup_in_pulse === 1'b0, "wup in a restarted pulse");
        follow = 1'b0;

        $display("decode_tb: %0d vectors, %0d failures", vectors, failures);
        if (failures == 0) $display("PASS");
        $finish;
    end

endmodule
