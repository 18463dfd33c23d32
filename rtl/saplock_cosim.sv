// -----------------------------------------------------------------------------
// saplock_cosim.sv    saplock_logic on one vector each way for d_cosim
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

`ifndef RATIO
`define RATIO 18
`endif

// The bridge maps ports by position, so the logic sees one input vector and one
// output vector.
module saplock_cosim (
    input  logic [5:0]  din,
    output logic [26:0] dout
);

    logic       clk, rst_n, standby, lead, late, outside;
    logic [6:0] band;
    logic [7:0] fine;
    logic [4:0] n;
    logic       bias_en, ring_en, inj_en, restart, locked, lost, cal_fail;

    assign {outside, late, lead, standby, rst_n, clk} = din;

    saplock_logic core (
        .clk      (clk),
        .rst_n    (rst_n),
        .standby  (standby),
        .ratio    (5'(`RATIO)),
        .lead     (lead),
        .late     (late),
        .outside  (outside),
        .band     (band),
        .fine     (fine),
        .n        (n),
        .bias_en  (bias_en),
        .ring_en  (ring_en),
        .inj_en   (inj_en),
        .restart  (restart),
        .locked   (locked),
        .lost     (lost),
        .cal_fail (cal_fail)
    );

    assign dout = {band, fine, n, bias_en, ring_en, inj_en, restart, locked, lost, cal_fail};

endmodule
