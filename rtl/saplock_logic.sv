// -----------------------------------------------------------------------------
// saplock_logic.sv    saplock control logic, top level
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

`ifndef ARM_CYCLES
`define ARM_CYCLES 4
`endif
`ifndef TRACK_HOLD
`define TRACK_HOLD 16
`endif
// After a wake the integrator waits only for the released edge to settle, so that a ring that drifted past the
// hold range in standby is walked back before the window flag gives up.
`ifndef WAKE_HOLD
`define WAKE_HOLD 4
`endif
`ifndef TRACK_FRAC
`define TRACK_FRAC 5
`endif
// Tracking gear after a wake: GEAR_FRAC fraction bits for at most GEAR_CYCLES decisions, so that a ring that drifted
// across the hold range in standby is back within 10 ps in 40 cycles. Its step halves at every reversal of the
// decision after the first GEAR_SETTLE. The bandwidth in lock is that of TRACK_FRAC.
`ifndef GEAR_FRAC
`define GEAR_FRAC 0
`endif
`ifndef GEAR_CYCLES
`define GEAR_CYCLES 48
`endif
`ifndef GEAR_SETTLE
`define GEAR_SETTLE 4
`endif
`ifndef LOCK_CYCLES
`define LOCK_CYCLES 256
`endif
// The sensor's one-sided count must outlast a walk across the whole hold range (up to 40 fine LSB, 1280
// decisions at fast and N = 12), since a hop can land that far off and still be held; the window flag catches
// slips and the second stable point long before.
`ifndef LOST_CYCLES
`define LOST_CYCLES 2048
`endif
`ifndef OUTSIDE_CYCLES
`define OUTSIDE_CYCLES 8
`endif

// Bench presets: with KEPT_BAND defined the registers leave reset holding the
// kept codes as valid, so the first start after reset takes the wake path.
`ifdef KEPT_BAND
`define SAPLOCK_KEPT 1'b1
`define SAPLOCK_KEPT_BAND `KEPT_BAND
`else
`define SAPLOCK_KEPT 1'b0
`define SAPLOCK_KEPT_BAND 0
`endif
`ifdef KEPT_FINE
`define SAPLOCK_KEPT_FINE `KEPT_FINE
`else
`define SAPLOCK_KEPT_FINE 128
`endif
`ifdef KEPT_RATIO
`define SAPLOCK_KEPT_RATIO `KEPT_RATIO
`elsif RATIO
`define SAPLOCK_KEPT_RATIO `RATIO
`else
`define SAPLOCK_KEPT_RATIO 18
`endif

module saplock_logic #(
    parameter int         ARM_CYCLES     = `ARM_CYCLES,
    parameter int         HOLD_CYCLES    = `TRACK_HOLD,
    parameter int         WAKE_HOLD      = `WAKE_HOLD,
    parameter int         FRAC           = `TRACK_FRAC,
    parameter int         GEAR_FRAC      = `GEAR_FRAC,
    parameter int         GEAR_CYCLES    = `GEAR_CYCLES,
    parameter int         GEAR_SETTLE    = `GEAR_SETTLE,
    parameter int         WINDOW_CYCLES  = 16,
    parameter int         LOCK_CYCLES    = `LOCK_CYCLES,
    parameter int         LOST_CYCLES    = `LOST_CYCLES,
    parameter int         OUTSIDE_CYCLES = `OUTSIDE_CYCLES,
    parameter int         HOP_CYCLES     = 8192,
    parameter int         RECOVER_MOVES  = 2,
    // Reset hop distances by band-bit pattern, 6 first: the mean of the needs at each pattern's two fastest
    // bands at typical (blocks bench, transistors)
    parameter logic [55:0] HOP_UP        = {8'd115, 8'd115, 8'd116, 8'd116, 8'd116, 8'd114, 8'd113},
    parameter logic [55:0] HOP_DOWN      = {8'd114, 8'd114, 8'd114, 8'd114, 8'd114, 8'd112, 8'd110},
    parameter bit         KEPT           = `SAPLOCK_KEPT,
    parameter logic [6:0] KEPT_BAND      = 7'(`SAPLOCK_KEPT_BAND),
    parameter logic [7:0] KEPT_FINE      = 8'(`SAPLOCK_KEPT_FINE),
    parameter logic [4:0] KEPT_RATIO     = 5'(`SAPLOCK_KEPT_RATIO)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       standby,
    input  logic [4:0] ratio,
    input  logic       lead,
    input  logic       late,
    input  logic       outside,
    output logic [6:0] band,
    output logic [7:0] fine,
    output logic [4:0] n,
    output logic       bias_en,
    output logic       ring_en,
    output logic       inj_en,
    output logic       restart,
    output logic       locked,
    output logic       lost,
    output logic       cal_fail
);

    logic       have_ratio, valid, refuse, take;
    logic       band_load, fine_load, store, discard;
    logic [6:0] band_next;
    logic [7:0] fine_next;
    logic       track_enable, track_gear, detect_enable, detect_clear;
    logic       declare, lose, steady, failed_next;
    logic       hop_upward, learn, learn_up;
    logic [4:0] hop_entry, learn_entry;
    logic [7:0] hop_distance, learn_distance;

    // ---------------------------------------------------------------------------
    // Codes and ratio
    // ---------------------------------------------------------------------------

    // standby and ratio are used on clk without a synchroniser, so they must be
    // driven from the reference clock domain.

    registers #(
        .KEPT       (KEPT),
        .KEPT_BAND  (KEPT_BAND),
        .KEPT_RATIO (KEPT_RATIO)
    ) codes (
        .clk        (clk),
        .rst_n      (rst_n),
        .ratio      (ratio),
        .band_load  (band_load),
        .band_next  (band_next),
        .store      (store),
        .discard    (discard),
        .band       (band),
        .n          (n),
        .have_ratio (have_ratio),
        .valid      (valid),
        .refuse     (refuse),
        .take       (take)
    );

    // ---------------------------------------------------------------------------
    // Sequencer
    // ---------------------------------------------------------------------------

    sequencer #(
        .ARM_CYCLES    (ARM_CYCLES),
        .HOLD_CYCLES   (HOLD_CYCLES),
        .WAKE_HOLD     (WAKE_HOLD),
        .GEAR_CYCLES   (GEAR_CYCLES),
        .WINDOW_CYCLES (WINDOW_CYCLES),
        .HOP_CYCLES    (HOP_CYCLES),
        .RECOVER_MOVES (RECOVER_MOVES)
    ) control (
        .clk           (clk),
        .rst_n         (rst_n),
        .standby       (standby),
        .lead          (lead),
        .take          (take),
        .have_ratio    (have_ratio),
        .valid         (valid),
        .band          (band),
        .fine          (fine),
        .declare       (declare),
        .lose          (lose),
        .steady        (steady),
        .hop_entry   (hop_entry),
        .hop_distance  (hop_distance),
        .bias_en       (bias_en),
        .ring_en       (ring_en),
        .inj_en        (inj_en),
        .restart       (restart),
        .failed_next   (failed_next),
        .band_load     (band_load),
        .band_next     (band_next),
        .fine_load     (fine_load),
        .fine_next     (fine_next),
        .store         (store),
        .discard       (discard),
        .track_enable  (track_enable),
        .track_gear    (track_gear),
        .detect_enable (detect_enable),
        .detect_clear  (detect_clear),
        .hop_upward    (hop_upward),
        .learn         (learn),
        .learn_entry (learn_entry),
        .learn_up      (learn_up),
        .learn_distance (learn_distance)
    );

    // ---------------------------------------------------------------------------
    // Hop distances
    // ---------------------------------------------------------------------------

    hop_table #(
        .UP_RESET   (HOP_UP),
        .DOWN_RESET (HOP_DOWN)
    ) hops (
        .clk            (clk),
        .rst_n          (rst_n),
        .band           (band),
        .up             (hop_upward),
        .entry          (hop_entry),
        .distance       (hop_distance),
        .learn          (learn),
        .learn_entry  (learn_entry),
        .learn_up       (learn_up),
        .learn_distance (learn_distance)
    );

    // ---------------------------------------------------------------------------
    // Tracking integrator
    // ---------------------------------------------------------------------------

    // The fine code lives in the integrator's accumulator, which holds it through
    // standby because it is then neither loaded nor enabled.
    track #(
        .FRAC       (FRAC),
        .GEAR_FRAC  (GEAR_FRAC),
        .GEAR_SETTLE (GEAR_SETTLE),
        .RESET_CODE (KEPT_FINE)
    ) integrator (
        .clk    (clk),
        .rst_n  (rst_n),
        .load   (fine_load),
        .enable (track_enable),
        .gear   (track_gear),
        .lead   (late),
        .preset (fine_next),
        .fine   (fine)
    );

    // ---------------------------------------------------------------------------
    // Lock detector
    // ---------------------------------------------------------------------------

    // lead, late and outside of pulse k are sampled on edge k + 1. The detector
    // runs only in INJECT and LOCKED after the hold, so outside is ignored while
    // the divider restarts and during the searches.

    lock_detect #(
        .LOCK_CYCLES    (LOCK_CYCLES),
        .LOST_CYCLES    (LOST_CYCLES),
        .OUTSIDE_CYCLES (OUTSIDE_CYCLES)
    ) detector (
        .clk     (clk),
        .rst_n   (rst_n),
        .enable  (detect_enable),
        .clear   (detect_clear),
        .late    (late),
        .outside (outside),
        .fine    (fine),
        .locked  (locked),
        .lost    (lost),
        .declare (declare),
        .lose    (lose),
        .steady  (steady)
    );

    // ---------------------------------------------------------------------------
    // Calibration failure flag
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cal_fail <= 1'b0;
        else
            cal_fail <= failed_next || refuse;
    end

endmodule
