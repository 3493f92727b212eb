// -----------------------------------------------------------------------------
// decode.sv    code decoders, WUP gate and code-change flag
// -----------------------------------------------------------------------------

module decode (
    input  logic [3:0]  gc,
    input  logic [3:0]  rc,
    input  logic [3:0]  ctl_rc,
    input  logic        ctl_run,
    input  logic [1:0]  asel,
    input  logic        tm,
    input  logic        cmp_pos,
    input  logic        cmp_neg,
    output logic [14:0] gain_en,
    output logic [14:0] gain_en_b,
    output logic [15:0] tap_sel,
    output logic [15:0] tap_sel_b,
    output logic [3:0]  mux_sel,
    output logic [3:0]  mux_sel_b,
    output logic        test_en,
    output logic        test_en_b,
    output logic        wup,
    input  logic        rst,
    input  logic [3:0]  gc_late,
    input  logic        tm_late,
    output logic        change
);

    logic [3:0] rc_used;

    // gain thermometer
    // Increment k stays in the feedback while gc <= k, so Cf2 falls as gc rises.
    always_comb begin
        for (int k = 0; k < 15; k++) begin
            gain_en[k] = (gc <= 4'(k));
        end
    end
    assign gain_en_b = ~gain_en;

    // threshold source and one-hot
    assign rc_used = ctl_run ? ctl_rc : rc;

    always_comb begin
        for (int k = 0; k < 16; k++) begin
            tap_sel[k] = (rc_used == 4'(k));
        end
    end
    assign tap_sel_b = ~tap_sel;

    // test mux, open outside test mode
    always_comb begin
        for (int k = 0; k < 4; k++) begin
            mux_sel[k] = tm && (asel == 2'(k));
        end
    end
    assign mux_sel_b = ~mux_sel;

    assign test_en   = tm;
    assign test_en_b = ~tm;

    // wake output, held low through a reset pulse
    assign wup = (cmp_pos | cmp_neg) & ~rst;

    // code-change flag
    // The late copies lag GC and TM by about a microsecond in the reset
    // block, so every edge of a code bit flags a change for that long.
    assign change = (gc != gc_late) || (tm != tm_late);

endmodule
