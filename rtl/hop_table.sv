// -----------------------------------------------------------------------------
// hop_table.sv    fine codes of the band hops, learned per pattern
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
    output logic [2:0] pattern,
    output logic [7:0] distance,
    input  logic       learn,
    input  logic [2:0] learn_pattern,
    input  logic       learn_up,
    input  logic [7:0] learn_distance
);

    logic [7:0] up_codes   [7];
    logic [7:0] down_codes [7];
    logic [6:0] lower;

    // A hop between bands b and b + 1 flips the trailing ones of b and the 0 above them, so the band step, and
    // the fine distance that makes it up, follow the count of those ones.
    assign lower = up ? band : band - 7'd1;

    always_comb begin
        pattern = 3'd6;
        for (int bit_index = 5; bit_index >= 0; bit_index--)
            if (!lower[bit_index])
                pattern = 3'(bit_index);
    end

    assign distance = up ? up_codes[pattern] : down_codes[pattern];

    // A distance near either end would leave the next hop at or next to a fine end, so it is not learned
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int index = 0; index < 7; index++) begin
                up_codes[index]   <= UP_RESET[8 * index +: 8];
                down_codes[index] <= DOWN_RESET[8 * index +: 8];
            end
        end else if (learn && learn_pattern != 3'd7 && learn_distance >= LEARN_LOW && learn_distance <= LEARN_HIGH) begin
            if (learn_up)
                up_codes[learn_pattern] <= learn_distance;
            else
                down_codes[learn_pattern] <= learn_distance;
        end
    end

endmodule
