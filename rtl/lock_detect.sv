// -----------------------------------------------------------------------------
// lock_detect.sv    lock and loss-of-lock detector
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module lock_detect #(
    parameter int LOCK_CYCLES    = 64,
    parameter int LOST_CYCLES    = 2048,
    parameter int OUTSIDE_CYCLES = 8,
    parameter int SPREAD         = 2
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
    logic [7:0]           anchor;
    logic [1:0]           turns;

    logic       turned;
    logic       near;
    logic [1:0] turns_next;
    logic       window_end;
    logic       one_sided;
    logic       slipped;

    // ---------------------------------------------------------------------------
    // Decisions of this edge
    // ---------------------------------------------------------------------------

    assign turned     = late != previous;
    assign near       = (fine >= anchor ? fine - anchor : anchor - fine) <= 8'(SPREAD);
    assign turns_next = (turned && turns != 2'd2) ? turns + 2'd1 : turns;
    assign window_end = span == WINDOW_LAST;

    // Loss of lock: late one-sided, or the divider's edge outside the coarse window
    assign one_sided = started && !turned && run == RUN_LAST;
    assign slipped   = outside && far == OUTSIDE_LAST;

    // Strobes for the sequencer on the edge that sets lost or locked, and on every settled window
    assign lose    = enable && (one_sided || slipped);
    assign steady  = enable && started && !outside && near && window_end && turns_next == 2'd2;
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
            anchor   <= '0;
            turns    <= '0;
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
                anchor <= fine;
                span   <= '0;
                turns  <= '0;
            end else if (!started || !near || window_end) begin
                anchor <= fine;
                span   <= SPAN_BITS'(1);
                turns  <= '0;
            end else begin
                span  <= span + 1'b1;
                turns <= turns_next;
            end

            if (declare) begin
                locked <= 1'b1;
                lost   <= 1'b0;
            end
        end
    end

endmodule
