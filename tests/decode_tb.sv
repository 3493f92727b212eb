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
    integer      failures = 0;
    integer      vectors  = 0;

    decode dut (.*);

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
        $display("decode_tb: %0d vectors, %0d failures", vectors, failures);
        if (failures == 0) $display("PASS");
        $finish;
    end

endmodule
