// ---------------------------------------------------------------------------
// iso_map.v : isolation boundary for lpflow mapping check
// ---------------------------------------------------------------------------

module iso_map (
    input  wire park,
    input  wire hold_b,
    input  wire tick,
    input  wire wake,
    input  wire lane_a,
    input  wire lane_b,
    output wire tick_b,
    output wire lane_kept,
    output wire lane_parked,
    output wire lane_both,
    output wire wake_out,
    output reg  lane_held
);

    assign tick_b      = ~tick;
    assign lane_kept   = lane_a & ~park;
    assign lane_parked = lane_b | park;
    assign lane_both   = lane_a & lane_b;
    assign wake_out    = wake;

    always @*
        if (hold_b)
            lane_held = lane_a;

endmodule
