// -----------------------------------------------------------------------------
// hop_table.sv    fine distances of the band hops, learned in use
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module hop_table #(
    parameter logic [55:0] UP_RESET   = {7{8'd113}},
    parameter logic [55:0] DOWN_RESET = {7{8'd113}},
    parameter logic [7:0]  LEARN_LOW  = 8'd64,
    parameter logic [7:0]  LEARN_HIGH = 8'd191
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] band,
    input  logic       up,
    output logic [4:0] entry,
    output logic [7:0] distance,
    input  logic       learn,
    input  logic [4:0] learn_entry,
    input  logic       learn_up,
    input  logic [7:0] learn_distance
);

    localparam int ENTRIES = 18;

    logic [7:0] up_codes   [ENTRIES];
    logic [7:0] down_codes [ENTRIES];
    logic [6:0] lower;
    logic [2:0] pattern;

    // A hop between bands b and b + 1 flips the trailing ones of b and the 0 above them, so the band step, and
    // the fine distance that makes it up, follow the count of those ones. The distance also drifts with the band,
    // which matters only where a pattern's hops lie far apart, so the three low patterns (112 of the 127 hops)
    // share one entry each and every hop of patterns 3 to 6 has its own.
    assign lower = up ? band : band - 7'd1;

    always_comb begin
        pattern = 3'd6;
        for (int bit_index = 5; bit_index >= 0; bit_index--)
            if (!lower[bit_index])
                pattern = 3'(bit_index);
    end

    always_comb begin
        case (pattern)
            3'd0, 3'd1, 3'd2: entry = 5'(pattern);
            3'd3:             entry = 5'd3 + 5'(lower[6:4]);
            3'd4:             entry = 5'd11 + 5'(lower[6:5]);
            3'd5:             entry = 5'd15 + 5'(lower[6]);
            default:          entry = 5'd17;
        endcase
    end

    assign distance = up ? up_codes[entry] : down_codes[entry];

    // A distance near either end would leave the next hop at or next to a fine end, so it is not learned
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int index = 0; index < ENTRIES; index++) begin
                up_codes[index]   <= UP_RESET[8 * reset_pattern(index) +: 8];
                down_codes[index] <= DOWN_RESET[8 * reset_pattern(index) +: 8];
            end
        end else if (learn && learn_entry < 5'(ENTRIES) && learn_distance >= LEARN_LOW
                     && learn_distance <= LEARN_HIGH) begin
            if (learn_up)
                up_codes[learn_entry] <= learn_distance;
            else
                down_codes[learn_entry] <= learn_distance;
        end
    end

    // The band-bit pattern whose reset distance an entry starts from
    function automatic int reset_pattern(int index);
        if (index < 3)
            return index;
        else if (index < 11)
            return 3;
        else if (index < 15)
            return 4;
        else if (index < 17)
            return 5;
        return 6;
    endfunction

endmodule
