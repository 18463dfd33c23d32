// -----------------------------------------------------------------------------
// sequencer.sv    start-up, band and fine search, band hops
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module sequencer #(
    parameter int ARM_CYCLES    = 4,
    parameter int HOLD_CYCLES   = 16,
    parameter int WAKE_HOLD     = 4,
    parameter int GEAR_CYCLES   = 48,
    parameter int WINDOW_CYCLES = 16,
    parameter int HOP_CYCLES    = 8192,
    parameter int RECOVER_MOVES = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       standby,
    input  logic       lead,
    input  logic       take,
    input  logic       have_ratio,
    input  logic       valid,
    input  logic [6:0] band,
    input  logic [7:0] fine,
    input  logic       declare,
    input  logic       lose,
    input  logic       steady,
    input  logic [4:0] hop_entry,
    input  logic [7:0] hop_distance,
    output logic       bias_en,
    output logic       ring_en,
    output logic       inj_en,
    output logic       restart,
    output logic       failed_next,
    output logic       band_load,
    output logic [6:0] band_next,
    output logic       fine_load,
    output logic [7:0] fine_next,
    output logic       store,
    output logic       discard,
    output logic       track_enable,
    output logic       track_gear,
    output logic       detect_enable,
    output logic       detect_clear,
    output logic       hop_upward,
    output logic       learn,
    output logic [4:0] learn_entry,
    output logic       learn_up,
    output logic [7:0] learn_distance
);

    typedef enum logic [2:0] {
        IDLE,
        STANDBY,
        START,
        BAND,
        FINE,
        INJECT,
        LOCKED,
        FAILED
    } state_t;

    localparam logic [7:0] ARM_LAST    = 8'(ARM_CYCLES - 1);
    localparam logic [7:0] DECISION    = 8'(WINDOW_CYCLES + 1);
    localparam logic [7:0] HOLD        = 8'(HOLD_CYCLES);
    localparam logic [7:0] HOLD_WOKE   = 8'(WAKE_HOLD);
    localparam logic [7:0] GEAR_END    = 8'(WAKE_HOLD + GEAR_CYCLES);
    localparam logic [7:0] MIDSCALE    = 8'd128;
    localparam logic [1:0] MOVES_LAST  = 2'(RECOVER_MOVES);
    localparam int         AGE_BITS    = $clog2(HOP_CYCLES) + 1;
    localparam logic [AGE_BITS-1:0] HOP_WINDOW = AGE_BITS'(HOP_CYCLES - 1);

    state_t     state, state_d;
    logic       armed, armed_d;
    logic [7:0] count, count_d;
    logic [2:0] bit_index, bit_index_d;
    logic       bias_d, ring_d, inj_d, restart_d, failed_d;
    logic       failed;
    logic [6:0] hop_from, hop_from_d;
    logic [AGE_BITS-1:0] hop_age, hop_age_d;
    logic       hopped, hopped_d;
    logic       hop_old;
    logic       geared, geared_d;
    logic       learning, learning_d;
    logic [4:0] learn_entry_d;
    logic       learn_up_d;
    logic       recover, recover_d;
    logic [1:0] moves, moves_d;
    logic       retried, retried_d;

    logic       tracking;
    logic       decision;
    logic [6:0] band_kept;
    logic [7:0] fine_kept;
    logic       outward;
    logic       hop_down, hop_up;
    logic [6:0] hop_band;
    logic [6:0] hop_to;
    logic       hop_recent;
    logic       fine_end;
    logic       toward_from;
    logic       beyond;

    // ---------------------------------------------------------------------------
    // Window timing
    // ---------------------------------------------------------------------------

    // count is cleared on the arming edge, so the releasing edge sees 0 and the
    // edge that reads the window's last decision sees WINDOW_CYCLES + 1.
    // FAILED keeps injection on but holds the integrator, so the codes stay at
    // the end that failed.
    // A wake or a hop runs the gear: after a wake the integrator waits only for
    // the release to settle, and a hop sets count back to that hold so that
    // tracking goes on without a pause.
    assign tracking      = armed && count >= (geared ? HOLD_WOKE : HOLD) && (state == INJECT || state == LOCKED);
    assign track_enable  = tracking;
    assign track_gear    = tracking && geared && count < GEAR_END;
    assign detect_enable = tracking;
    assign decision      = armed && count == DECISION;
    assign failed_next   = failed_d;

    assign band_kept = lead ? band & ~(7'd1 << bit_index) : band;
    assign fine_kept = lead ? fine & ~(8'd1 << bit_index) : fine;
    assign outward   = (band == 7'd0 && fine_kept == 8'd0 && lead) || (band == 7'd127 && fine_kept == 8'd255 && !lead);

    assign hop_down   = fine == 8'd0 && band != 7'd0;
    assign hop_up     = fine == 8'd255 && band != 7'd127;
    assign hop_upward = hop_up;
    assign hop_band   = hop_down ? band - 7'd1 : band + 7'd1;
    assign hop_old    = hop_age[AGE_BITS-1];
    assign hop_to     = learn_up ? hop_from + 7'd1 : hop_from - 7'd1;
    assign hop_recent = hopped && hop_age <= HOP_WINDOW;

    // Ends of a fine search. A search that ends at a fine end moves one band
    // that way and searches again, since a band's fine range can end short of
    // the next band's middle code. After a hop, the end toward the band it came
    // from means the ring lies in a gap between the two bands' ranges.
    assign fine_end    = fine_kept == 8'd0 || fine_kept == 8'd255;
    assign toward_from = (hop_from < band) == (fine_kept == 8'd0);

    // The codes at the outer end of the range, past which no search can help
    assign beyond = (band == 7'd0 && fine == 8'd0) || (band == 7'd127 && fine == 8'd255);

    // The distance the loop settled to after a hop, once the detector sees a settled window at the band hopped to
    assign learn          = learning && steady && band == hop_to && (state == INJECT || state == LOCKED);
    assign learn_distance = learn_up ? 8'd255 - fine : fine;

    // ---------------------------------------------------------------------------
    // Next state
    // ---------------------------------------------------------------------------

    always_comb begin
        state_d     = state;
        armed_d     = armed;
        count_d     = (count == '1) ? count : count + 8'd1;
        bit_index_d = bit_index;
        bias_d      = bias_en;
        ring_d      = ring_en;
        inj_d       = inj_en;
        restart_d   = restart;
        failed_d    = failed;
        hop_from_d  = hop_from;
        hop_age_d   = hop_old ? hop_age : hop_age + 1'b1;
        hopped_d    = hopped;
        geared_d    = geared;
        learning_d      = learning && !learn;
        learn_entry_d = learn_entry;
        learn_up_d      = learn_up;
        recover_d   = recover;
        moves_d     = moves;
        retried_d   = retried;

        band_load    = 1'b0;
        band_next    = band;
        fine_load    = 1'b0;
        fine_next    = fine;
        store        = 1'b0;
        discard      = 1'b0;
        detect_clear = 1'b0;

        // Codes that lost lock are never woken, even when standby comes on the same edge
        if (lose)
            discard = 1'b1;

        if (standby) begin
            state_d      = STANDBY;
            armed_d      = 1'b0;
            count_d      = '0;
            bias_d       = 1'b0;
            ring_d       = 1'b0;
            inj_d        = 1'b0;
            restart_d    = 1'b1;
            detect_clear = 1'b1;
            recover_d    = 1'b0;
            retried_d    = 1'b0;
            learning_d   = 1'b0;

        // Cold start or wake, bias first
        end else if (state == IDLE || state == STANDBY || (state == START && take)) begin
            if (have_ratio || take) begin
                state_d      = START;
                armed_d      = 1'b0;
                count_d      = '0;
                bias_d       = 1'b1;
                ring_d       = 1'b0;
                restart_d    = 1'b1;
                detect_clear = 1'b1;
                hopped_d     = 1'b0;

                // The gear is for a wake from standby, so a bench preset that starts from reset with kept codes
                // starts at the normal gain
                if (valid && !take) begin
                    inj_d     = 1'b1;
                    fine_load = 1'b1;
                    geared_d  = state == STANDBY;
                end else begin
                    inj_d       = 1'b0;
                    geared_d    = 1'b0;
                    failed_d    = 1'b0;
                    discard     = 1'b1;
                    band_load   = 1'b1;
                    band_next   = 7'd64;
                    fine_load   = 1'b1;
                    fine_next   = MIDSCALE;
                    bit_index_d = 3'd6;
                    moves_d     = '0;
                end

                if (ARM_CYCLES == 0) begin
                    state_d   = state_t'((valid && !take) ? INJECT : BAND);
                    armed_d   = 1'b1;
                    ring_d    = 1'b1;
                    restart_d = 1'b0;
                end
            end

        // A loss at the outer end of the range fails without a search, since no code is left to try
        end else if (lose && !take && beyond) begin
            state_d      = FAILED;
            failed_d     = 1'b1;
            geared_d     = 1'b0;
            discard      = 1'b1;
            detect_clear = 1'b1;
            learning_d   = 1'b0;

        // New search with the bias already on, after a new ratio or a recovery that lost lock again
        end else if (take || (lose && retried)) begin
            state_d      = BAND;
            armed_d      = 1'b0;
            count_d      = '0;
            ring_d       = 1'b0;
            restart_d    = 1'b1;
            inj_d        = 1'b0;
            failed_d     = 1'b0;
            hopped_d     = 1'b0;
            geared_d     = 1'b0;
            recover_d    = 1'b0;
            retried_d    = 1'b0;
            learning_d   = 1'b0;
            discard      = 1'b1;
            detect_clear = 1'b1;
            band_load    = 1'b1;
            band_next    = 7'd64;
            fine_load    = 1'b1;
            fine_next    = MIDSCALE;
            bit_index_d  = 3'd6;
            moves_d      = '0;

        // Recovery: a fine search at the kept band, and at most RECOVER_MOVES bands on either side
        end else if (lose) begin
            state_d      = FINE;
            armed_d      = 1'b0;
            count_d      = '0;
            ring_d       = 1'b0;
            restart_d    = 1'b1;
            inj_d        = 1'b0;
            geared_d     = 1'b0;
            recover_d    = 1'b1;
            moves_d      = '0;
            discard      = 1'b1;
            detect_clear = 1'b1;
            fine_load    = 1'b1;
            fine_next    = MIDSCALE;
            bit_index_d  = 3'd7;

        // Arming edge, one edge after the stop
        end else if (!armed && state != START) begin
            armed_d   = 1'b1;
            count_d   = '0;
            ring_d    = 1'b1;
            restart_d = 1'b0;

        end else begin
            case (state)
                START: begin
                    if (count == ARM_LAST) begin
                        state_d   = state_t'(valid ? INJECT : BAND);
                        armed_d   = 1'b1;
                        count_d   = '0;
                        ring_d    = 1'b1;
                        restart_d = 1'b0;
                    end
                end

                BAND: begin
                    if (decision) begin
                        armed_d   = 1'b0;
                        count_d   = '0;
                        ring_d    = 1'b0;
                        restart_d = 1'b1;
                        band_load = 1'b1;
                        if (bit_index != 3'd0) begin
                            band_next   = band_kept | (7'd1 << (bit_index - 3'd1));
                            bit_index_d = bit_index - 3'd1;
                        end else begin
                            state_d     = FINE;
                            band_next   = band_kept;
                            fine_load   = 1'b1;
                            fine_next   = MIDSCALE;
                            bit_index_d = 3'd7;
                        end
                    end
                end

                FINE: begin
                    if (decision) begin
                        armed_d   = 1'b0;
                        count_d   = '0;
                        ring_d    = 1'b0;
                        restart_d = 1'b1;
                        fine_load = 1'b1;
                        if (bit_index != 3'd0) begin
                            fine_next   = fine_kept | (8'd1 << (bit_index - 3'd1));
                            bit_index_d = bit_index - 3'd1;
                        end else begin
                            fine_next = fine_kept;
                            inj_d     = 1'b1;
                            if (outward) begin
                                state_d   = FAILED;
                                failed_d  = 1'b1;
                                recover_d = 1'b0;
                            end else if (recover && fine_end && hop_recent) begin
                                state_d    = FAILED;
                                failed_d   = 1'b1;
                                recover_d  = 1'b0;
                                learning_d = 1'b0;
                                if (toward_from) begin
                                    band_load = 1'b1;
                                    band_next = hop_from;
                                    fine_next = (hop_from < band) ? 8'd255 : 8'd0;
                                end
                            end else if (fine_end && moves != MOVES_LAST) begin
                                inj_d       = 1'b0;
                                moves_d     = moves + 2'd1;
                                band_load   = 1'b1;
                                band_next   = (fine_kept == 8'd0) ? band - 7'd1 : band + 7'd1;
                                fine_next   = MIDSCALE;
                                bit_index_d = 3'd7;
                            end else if (recover && fine_end) begin
                                state_d     = BAND;
                                inj_d       = 1'b0;
                                recover_d   = 1'b0;
                                moves_d     = '0;
                                hopped_d    = 1'b0;
                                learning_d  = 1'b0;
                                band_load   = 1'b1;
                                band_next   = 7'd64;
                                fine_next   = MIDSCALE;
                                bit_index_d = 3'd6;
                            end else begin
                                state_d   = INJECT;
                                store     = 1'b1;
                                retried_d = recover;
                                recover_d = 1'b0;
                            end
                        end
                    end
                end

                INJECT: begin
                    if (declare) begin
                        state_d   = LOCKED;
                        retried_d = 1'b0;
                    end
                end

                // The fine code moves one band step the other way by the distance kept for that hop's entry,
                // and injection and tracking stay on
                LOCKED: begin
                    if (tracking && (hop_down || hop_up)) begin
                        band_load       = 1'b1;
                        band_next       = hop_band;
                        fine_load       = 1'b1;
                        fine_next       = hop_down ? hop_distance : 8'd255 - hop_distance;
                        hop_from_d      = band;
                        hop_age_d       = '0;
                        hopped_d        = 1'b1;
                        geared_d        = 1'b1;
                        count_d         = HOLD_WOKE;
                        learning_d      = 1'b1;
                        learn_entry_d = hop_entry;
                        learn_up_d      = hop_up;
                        // A return within the window fails on the codes it hopped to
                        if (hopped && hop_band == hop_from && hop_age <= HOP_WINDOW) begin
                            state_d      = FAILED;
                            failed_d     = 1'b1;
                            geared_d     = 1'b0;
                            learning_d   = 1'b0;
                            discard      = 1'b1;
                            detect_clear = 1'b1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    // ---------------------------------------------------------------------------
    // Registers
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            armed     <= 1'b0;
            count     <= '0;
            bit_index <= '0;
            bias_en   <= 1'b0;
            ring_en   <= 1'b0;
            inj_en    <= 1'b0;
            restart   <= 1'b1;
            failed    <= 1'b0;
            hop_from  <= '0;
            hop_age   <= '0;
            hopped    <= 1'b0;
            geared    <= 1'b0;
            learning      <= 1'b0;
            learn_entry <= '0;
            learn_up      <= 1'b0;
            recover   <= 1'b0;
            moves     <= '0;
            retried   <= 1'b0;
        end else begin
            state     <= state_d;
            armed     <= armed_d;
            count     <= count_d;
            bit_index <= bit_index_d;
            bias_en   <= bias_d;
            ring_en   <= ring_d;
            inj_en    <= inj_d;
            restart   <= restart_d;
            failed    <= failed_d;
            hop_from  <= hop_from_d;
            hop_age   <= hop_age_d;
            hopped    <= hopped_d;
            geared    <= geared_d;
            learning      <= learning_d;
            learn_entry <= learn_entry_d;
            learn_up      <= learn_up_d;
            recover   <= recover_d;
            moves     <= moves_d;
            retried   <= retried_d;
        end
    end

endmodule
