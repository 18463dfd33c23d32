// -----------------------------------------------------------------------------
// lock_detect.sv    lock and loss-of-lock detector
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module lock_detect #(
    parameter int LOCK_CYCLES    = 256,
    parameter int LOST_CYCLES    = 2048,
    parameter int OUTSIDE_CYCLES = 8,
    parameter int SPREAD         = 6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       clear,
    input  logic       late,
    input  logic       outside,
    input  logic [7:0] fine,
    output logic       locked,
    output logic       lost,
    output logic       declare,
    output logic       lose,
    output logic       steady
);

    localparam int SPAN_BITS = $clog2(LOCK_CYCLES) + 1;
    localparam int RUN_BITS  = $clog2(LOST_CYCLES) + 1;
    localparam int FAR_BITS  = $clog2(OUTSIDE_CYCLES) + 1;

    localparam logic [SPAN_BITS-1:0] WINDOW_LAST  = SPAN_BITS'(LOCK_CYCLES - 1);
    localparam logic [RUN_BITS-1:0]  RUN_LAST     = RUN_BITS'(LOST_CYCLES - 1);
    localparam logic [FAR_BITS-1:0]  OUTSIDE_LAST = FAR_BITS'(OUTSIDE_CYCLES - 1);

    logic                 started;
    logic                 previous;
    logic [RUN_BITS-1:0]  run;
    logic [SPAN_BITS-1:0] span;
    logic [FAR_BITS-1:0]  far;
    logic [7:0]           lowest;
    logic [7:0]           highest;
    logic                 turns;

    logic       turned;
    logic [7:0] lowest_next, highest_next;
    logic       near;
    logic       turns_next;
    logic       window_end;
    logic       one_sided;
    logic       slipped;

    // ---------------------------------------------------------------------------
    // Decisions of this edge
    // ---------------------------------------------------------------------------

    // The sensor holds its decision over a band of inputs, so in lock the code
    // cycles over a few LSB and late turns only every 40 to 130 cycles. A
    // window that spans more than that cycle, a code range of at most SPREAD
    // over it and one turn tell lock from a walk, which moves 8 LSB in 256
    // decisions.
    assign turned       = late != previous;
    assign lowest_next  = (fine < lowest) ? fine : lowest;
    assign highest_next = (fine > highest) ? fine : highest;
    assign near         = highest_next - lowest_next <= 8'(SPREAD);
    assign turns_next   = turns || turned;
    assign window_end   = span == WINDOW_LAST;

    // Loss of lock: late one-sided, or the divider's edge outside the coarse window
    assign one_sided = started && !turned && run == RUN_LAST;
    assign slipped   = outside && far == OUTSIDE_LAST;

    // Strobes for the sequencer on the edge that sets lost or locked, and on every settled window
    assign lose    = enable && (one_sided || slipped);
    assign steady  = enable && started && !outside && near && window_end && turns_next;
    assign declare = steady && !locked;

    // ---------------------------------------------------------------------------
    // Window and one-sided runs
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started  <= 1'b0;
            previous <= 1'b0;
            run      <= '0;
            span     <= '0;
            far      <= '0;
            lowest   <= '0;
            highest  <= '0;
            turns    <= 1'b0;
            locked   <= 1'b0;
            lost     <= 1'b0;
        end else if (lose) begin
            started <= 1'b0;
            far     <= '0;
            locked  <= 1'b0;
            lost    <= 1'b1;
        end else if (clear || !enable) begin
            far <= '0;
            if (clear) begin
                started <= 1'b0;
                locked  <= 1'b0;
            end
        end else begin
            previous <= late;
            started  <= 1'b1;

            if (!started || turned)
                run <= RUN_BITS'(1);
            else if (run != '1)
                run <= run + 1'b1;

            if (!outside)
                far <= '0;
            else if (far != '1)
                far <= far + 1'b1;

            // An edge outside the window starts the lock window again and does not count in it
            if (outside) begin
                lowest  <= fine;
                highest <= fine;
                span    <= '0;
                turns   <= 1'b0;
            end else if (!started || !near || window_end) begin
                lowest  <= fine;
                highest <= fine;
                span    <= SPAN_BITS'(1);
                turns   <= 1'b0;
            end else begin
                lowest  <= lowest_next;
                highest <= highest_next;
                span    <= span + 1'b1;
                turns   <= turns_next;
            end

            if (declare) begin
                locked <= 1'b1;
                lost   <= 1'b0;
            end
        end
    end

endmodule
