// -----------------------------------------------------------------------------
// track.sv    fine-code tracking integrator
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module track #(
    parameter int         FRAC       = 2,
    parameter int         GEAR_FRAC  = 0,
    parameter int         GEAR_SETTLE = 4,
    parameter logic [7:0] RESET_CODE = 8'd128
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       enable,
    input  logic       gear,
    input  logic       lead,
    input  logic [7:0] preset,
    output logic [7:0] fine
);

    localparam int                 WIDTH = 8 + FRAC;
    localparam logic [WIDTH-1:0]   HALF  = (FRAC > 0) ? WIDTH'(1) << (FRAC - 1) : '0;
    localparam logic [WIDTH-1:0]   TOP   = '1;
    localparam int                 SHIFT = (FRAC > GEAR_FRAC) ? FRAC - GEAR_FRAC : 0;

    logic [WIDTH-1:0] accumulator;
    logic [WIDTH-1:0] stride;
    logic [4:0]       seen;
    logic [3:0]       level;
    logic             previous;

    // The gear starts at 2^-GEAR_FRAC LSB a decision and halves its step at every reversal of the decision after
    // the first GEAR_SETTLE, down to the one fraction bit of lock. A ring that drifted far is walked back at the
    // full step, and one that did not is not dithered past the relock window by whole-LSB steps. Decisions before
    // GEAR_SETTLE can still carry the released edge's offset from the sensor's flip and the injection's own
    // pull-in, so their reversals halve nothing.
    assign stride = (gear && level < 4'(SHIFT)) ? WIDTH'(1) << (SHIFT - int'(level)) : WIDTH'(1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seen     <= '0;
            level    <= '0;
            previous <= 1'b0;
        end else if (!gear || load) begin
            seen  <= '0;
            level <= '0;
        end else if (enable) begin
            previous <= lead;
            if (seen < 5'(GEAR_SETTLE))
                seen <= seen + 5'd1;
            else if (lead != previous && level < 4'(SHIFT))
                level <= level + 4'd1;
        end
    end

    // lead = 1 means the ring is slow, so the code steps down to remove capacitance
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            accumulator <= (WIDTH'(RESET_CODE) << FRAC) | HALF;
        else if (load)
            accumulator <= (WIDTH'(preset) << FRAC) | HALF;
        else if (enable) begin
            if (lead)
                accumulator <= (accumulator > stride) ? accumulator - stride : '0;
            else
                accumulator <= (accumulator < TOP - stride) ? accumulator + stride : TOP;
        end
    end

    assign fine = accumulator[WIDTH-1 -: 8];

endmodule
