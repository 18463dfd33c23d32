// -----------------------------------------------------------------------------
// lock_logic.sv    first-loop wake sequence, reference for the logic
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

`ifndef PRESET_BAND
`define PRESET_BAND 64
`endif
`ifndef PRESET_FINE
`define PRESET_FINE 128
`endif
`ifndef RATIO
`define RATIO 18
`endif
`ifndef TRACK_FRAC
`define TRACK_FRAC 2
`endif
`ifndef TRACK_HOLD
`define TRACK_HOLD 16
`endif
// Reference cycles from bias_en to ring_en, 0 to arm the ring with bias_en.
// The bias settles within about 1.5 ns on the ring bench, well inside the
// cycle to the releasing edge; the settling run keeps four.
`ifndef ARM_CYCLES
`define ARM_CYCLES 4
`endif

// The co-simulation bridge maps ports by position, so the module keeps one
// input vector and one output vector.
//   din  = {lead, rst_n, clk}
//   dout = {band[6:0], fine[7:0], n[4:0], bias_en, ring_en, inj_en, restart}
module lock_logic #(
    parameter logic [6:0] PRESET_BAND = 7'(`PRESET_BAND),
    parameter logic [7:0] PRESET_FINE = 8'(`PRESET_FINE),
    parameter logic [4:0] RATIO       = 5'(`RATIO),
    parameter int         FRAC        = `TRACK_FRAC,
    parameter int         HOLD_CYCLES = `TRACK_HOLD,
    parameter int         ARM_CYCLES  = `ARM_CYCLES
) (
    input  logic [2:0]  din,
    output logic [23:0] dout
);


    typedef enum logic [1:0] {
        RESET,
        START,
        ARMED,
        TRACK
    } phase_t;

    // ---------------------------------------------------------------------------
    // Inputs
    // ---------------------------------------------------------------------------

    logic clk, rst_n, lead;

    assign {lead, rst_n, clk} = din;

    // ---------------------------------------------------------------------------
    // Wake sequence
    // ---------------------------------------------------------------------------

    phase_t     phase;
    logic [7:0] count;
    logic       bias_en, ring_en, inj_en, restart;
    logic [7:0] fine;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= RESET;
            count   <= '0;
            bias_en <= 1'b0;
            ring_en <= 1'b0;
            inj_en  <= 1'b0;
            restart <= 1'b1;
        end else begin
            case (phase)
                // With no arming cycles the ring is armed with bias_en, and the next edge releases it
                RESET: begin
                    count   <= '0;
                    bias_en <= 1'b1;
                    inj_en  <= 1'b1;
                    if (ARM_CYCLES == 0) begin
                        phase   <= ARMED;
                        ring_en <= 1'b1;
                        restart <= 1'b0;
                    end else
                        phase <= START;
                end

                // ring_en only arms the ring, so the pulse after this edge releases it
                START: begin
                    if (count == 8'(ARM_CYCLES - 1)) begin
                        phase   <= ARMED;
                        count   <= '0;
                        ring_en <= 1'b1;
                        restart <= 1'b0;
                    end else
                        count <= count + 1'b1;
                end

                ARMED: begin
                    if (count == 8'(HOLD_CYCLES - 1))
                        phase <= TRACK;
                    else
                        count <= count + 1'b1;
                end

                default: ;
            endcase
        end
    end

    // ---------------------------------------------------------------------------
    // Tracking integrator
    // ---------------------------------------------------------------------------

    track #(
        .FRAC       (FRAC),
        .RESET_CODE (PRESET_FINE)
    ) integrator (
        .clk    (clk),
        .rst_n  (rst_n),
        .load   (phase == RESET),
        .enable (phase == TRACK),
        .gear   (1'b0),
        .lead   (lead),
        .preset (PRESET_FINE),
        .fine   (fine)
    );

    // ---------------------------------------------------------------------------
    // Outputs
    // ---------------------------------------------------------------------------

    assign dout = {PRESET_BAND, fine, RATIO, bias_en, ring_en, inj_en, restart};

endmodule
