# ------------------------------------------------------------------------------
# test_rtl.py    reset test, testbench and synthesis of saplock_logic
# ------------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

from saplock import rtl

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "logic_reset.patch"


def copy_tree(folder):
    """The logic and its benches in a scratch root, for deliberate test bugs."""
    root = Path(folder) / "copy"
    shutil.copytree(ROOT / "rtl", root / "rtl")
    shutil.copytree(ROOT / "tests" / "rtl", root / "tests" / "rtl")
    return root


def plant(root, name, original, planted):
    path = Path(root) / "rtl" / name
    text = path.read_text()
    assert original in text, f"the line to plant is gone from {name}"
    path.write_text(text.replace(original, planted))


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def test_reset_test_finds_no_unknown_output(tmp_path):
    result = rtl.reset_test(tmp_path)
    assert result.unknown == 0, result.outputs


def test_reset_test_catches_a_register_without_reset(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on the PATH, so the planted fault cannot be applied")
    assert FAULT.read_text().splitlines()[0].startswith("This is a deliberate test bug")
    root = copy_tree(tmp_path)
    done = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=root, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    assert done.returncode == 0, done.stdout
    result = rtl.reset_test(tmp_path / "run", root=root)
    assert result.unknown > 0
    assert "lost" in result.outputs


def test_parse_reset_reads_the_count_and_names():
    text = ("unknown output fine[3], first at cycle 0\n"
            "unknown output lost, first at cycle 2\n"
            "reset_unknown = 2\n")
    result = rtl.parse_reset(text)
    assert result.unknown == 2
    assert result.outputs == ["fine[3]", "lost"]
    assert rtl.parse_reset("reset_unknown = 0\n").unknown == 0


@pytest.mark.parametrize("text", [
    "",
    "reset_unknown =\n",
    "reset_unknown = two\n",
    "reset_unknown = 0\nreset_unknown = 0\n",
    "unknown output lost, first at cycle 2\nreset_unknown = 0\n",
    "reset_unknown = 1\n",
    "reset_unknown: 0\n",
])
def test_parse_reset_refuses_a_missing_or_garbled_line(text):
    with pytest.raises(rtl.RtlError):
        rtl.parse_reset(text)


def test_reset_test_fails_without_its_bench(tmp_path):
    root = copy_tree(tmp_path)
    (root / "tests" / "rtl" / "reset_tb.sv").unlink()
    with pytest.raises(rtl.RtlError):
        rtl.reset_test(tmp_path / "run", root=root)


def test_reset_test_fails_on_a_compile_error(tmp_path):
    root = copy_tree(tmp_path)
    plant(root, "registers.sv", "assign take     =", "assign take     = =")
    with pytest.raises(rtl.RtlError, match="iverilog failed"):
        rtl.reset_test(tmp_path / "run", root=root)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SAPLOCK_IVERILOG", str(tmp_path / "no_iverilog"))
    with pytest.raises(rtl.RtlError):
        rtl.reset_test(tmp_path)


def test_missing_source_fails(tmp_path):
    root = copy_tree(tmp_path)
    (root / "rtl" / "lock_detect.sv").unlink()
    with pytest.raises(rtl.RtlError, match="lock_detect.sv"):
        rtl.sources(root)


def test_bench_that_fails_or_hangs_is_an_error(tmp_path, monkeypatch):
    fatal = tmp_path / "fatal.sv"
    fatal.write_text("module fatal_tb; initial $fatal(1, \"stop\"); endmodule\n")
    with pytest.raises(rtl.RtlError, match="exited"):
        rtl.simulate(rtl.compile(tmp_path / "fatal", "fatal_tb", extra=[fatal]))

    endless = tmp_path / "endless.sv"
    endless.write_text("module endless_tb; logic toggle = 0; always #1 toggle = ~toggle; endmodule\n")
    monkeypatch.setattr(rtl, "RUN_TIMEOUT", 1)
    with pytest.raises(rtl.RtlError, match="ran past"):
        rtl.simulate(rtl.compile(tmp_path / "endless", "endless_tb", extra=[endless]))


# ------------------------------------------------------------------------------
# Logic testbench
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("config", sorted(rtl.BENCH_CONFIGS))
def test_logic_bench_passes(tmp_path, config):
    assert rtl.logic_bench(tmp_path, config) > 500


@pytest.mark.parametrize("text", [
    "",
    "logic_tb: FAIL 3 of 900 checks\n",
    "ERROR 2000 ps, edge 1: band found is 0, expected 43\nlogic_tb: PASS 900 checks\n",
    "logic_tb: PASS 900 checks\nlogic_tb: PASS 900 checks\n",
    "logic_tb: PASS checks\n",
])
def test_parse_bench_refuses_a_failed_or_garbled_log(text):
    with pytest.raises(rtl.RtlError):
        rtl.parse_bench(text)


# Each mutation is a deliberate test bug written into a copy, with the bench
# configuration that must catch it
MUTATIONS = {
    "decision_early": ("sequencer.sv", "DECISION    = 8'(WINDOW_CYCLES + 1)",
                       "DECISION    = 8'(WINDOW_CYCLES)", "product"),
    "decision_late": ("sequencer.sv", "DECISION    = 8'(WINDOW_CYCLES + 1)",
                      "DECISION    = 8'(WINDOW_CYCLES + 2)", "product"),
    "lead_sense": ("sequencer.sv", "assign band_kept = lead ?", "assign band_kept = !lead ?", "product"),
    "hold_short": ("sequencer.sv", "HOLD        = 8'(HOLD_CYCLES)", "HOLD        = 8'(HOLD_CYCLES - 1)",
                   "kept_arm0"),
    "arm_edge": ("sequencer.sv", "ARM_LAST    = 8'(ARM_CYCLES - 1)", "ARM_LAST    = 8'(ARM_CYCLES)", "kept_arm4"),
    "hop_window": ("sequencer.sv", "HOP_WINDOW = AGE_BITS'(HOP_CYCLES - 1)", "HOP_WINDOW = AGE_BITS'(HOP_CYCLES / 8)", "gap"),
    "hop_window_long": ("sequencer.sv", "HOP_WINDOW = AGE_BITS'(HOP_CYCLES - 1)",
                        "HOP_WINDOW = AGE_BITS'(2 * HOP_CYCLES - 1)", "product"),
    "gap_search": ("sequencer.sv", "end else if (recover && fine_end && hop_recent) begin",
                   "end else if (1'b0) begin", "gap_product"),
    "gap_end": ("sequencer.sv", "fine_next = (hop_from < band) ? 8'd255 : 8'd0;",
                "fine_next = (hop_from < band) ? 8'd0 : 8'd255;", "gap_product"),
    "gear_off": ("sequencer.sv", "geared_d  = state == STANDBY;", "geared_d  = 1'b0;", "product"),
    "gear_long": ("sequencer.sv", "GEAR_END    = 8'(WAKE_HOLD + GEAR_CYCLES)",
                  "GEAR_END    = 8'(WAKE_HOLD + GEAR_CYCLES + 1)", "gear_whole"),
    "wake_hold_long": ("sequencer.sv", "HOLD_WOKE   = 8'(WAKE_HOLD)", "HOLD_WOKE   = 8'(HOLD_CYCLES)", "product"),
    "recovery_whole": ("sequencer.sv", "end else if (take || (lose && retried)) begin",
                       "end else if (take || lose) begin", "product"),
    "recovery_again": ("sequencer.sv", "end else if (take || (lose && retried)) begin",
                       "end else if (take) begin", "product"),
    "learn_off": ("sequencer.sv", "assign learn          = learning && steady",
                  "assign learn          = 1'b0 && steady", "product"),
    "learn_sense": ("sequencer.sv", "assign learn_distance = learn_up ? 8'd255 - fine : fine;",
                    "assign learn_distance = learn_up ? fine : 8'd255 - fine;", "product"),
    "pattern_bit": ("hop_table.sv", "for (int bit_index = 5; bit_index >= 0; bit_index--)",
                    "for (int bit_index = 5; bit_index >= 1; bit_index--)", "product"),
    "entry_shared": ("hop_table.sv", "3'd4:             entry = 5'd11 + 5'(lower[6:5]);",
                     "3'd4:             entry = 5'd11;", "product"),
    "entry_reset": ("hop_table.sv", "else if (index < 11)", "else if (index < 12)", "product"),
    "outward": ("sequencer.sv", "fine_kept == 8'd255 && !lead", "fine_kept == 8'd255 && lead", "product"),
    "lost_count": ("lock_detect.sv", "RUN_BITS'(LOST_CYCLES - 1)", "RUN_BITS'(LOST_CYCLES)", "product"),
    "outside_count": ("lock_detect.sv", "FAR_BITS'(OUTSIDE_CYCLES - 1)", "FAR_BITS'(OUTSIDE_CYCLES)", "product"),
    "outside_window": ("lock_detect.sv", "if (outside) begin", "if (1'b0) begin", "product"),
    "outside_declare": ("lock_detect.sv", "started && !outside && near", "started && near", "product"),
    "outside_in_hold": ("sequencer.sv", "assign detect_enable = tracking;",
                        "assign detect_enable = armed && count >= HOLD - 1 && (state == INJECT || state == LOCKED);",
                        "product"),
    "outside_in_search": ("sequencer.sv", "assign detect_enable = tracking;",
                          "assign detect_enable = tracking || (armed && (state == BAND || state == FINE));", "product"),
    "failed_tracking": ("sequencer.sv", "(state == INJECT || state == LOCKED);",
                        "(state == INJECT || state == LOCKED || state == FAILED);", "product"),
    "refused_taken": ("registers.sv", "assign take     = ratio_ok &&", "assign take     = 1'b1 &&", "product"),
    "wrapper_order": ("saplock_cosim.sv", "assign {outside, late, lead, standby, rst_n, clk} = din;",
                      "assign {outside, lead, late, standby, rst_n, clk} = din;", "kept_arm0"),
    "wrapper_outside": ("saplock_cosim.sv", "assign {outside, late, lead, standby, rst_n, clk} = din;",
                        "assign {late, outside, lead, standby, rst_n, clk} = din;", "kept_arm4"),
}


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_logic_bench_catches_planted_bug(tmp_path, name):
    target, original, planted, config = MUTATIONS[name]
    root = copy_tree(tmp_path)
    plant(root, target, original, planted)
    with pytest.raises(rtl.RtlError, match="logic_tb failed"):
        rtl.logic_bench(tmp_path / "run", config, root=root)


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

def test_synthesis_has_no_latch(tmp_path):
    cells = rtl.synthesise(tmp_path)
    assert not rtl.latches(cells), cells
    flops = sum(count for kind, count in cells.items() if "DFF" in kind)
    # about 140 flops of sequencing, counting and tracking, and 288 of hop distances (36 entries of 8 bits)
    assert 400 <= flops <= 460, cells


def test_latch_check_catches_an_incomplete_branch(tmp_path):
    root = copy_tree(tmp_path)
    plant(root, "sequencer.sv", "        store        = 1'b0;\n", "")
    assert rtl.latches(rtl.synthesise(tmp_path / "run", root=root))


def test_parse_cells_refuses_a_log_without_statistics():
    with pytest.raises(rtl.RtlError):
        rtl.parse_cells("End of script.\n")
    with pytest.raises(rtl.RtlError):
        rtl.parse_cells("3. Printing statistics.\n\n=== saplock_logic ===\n")


# ------------------------------------------------------------------------------
# Co-simulation wrapper
# ------------------------------------------------------------------------------

WRAPPER_IN = ["outside", "late", "lead", "standby", "rst_n", "clk"]
WRAPPER_OUT = ([f"band{bit}" for bit in range(6, -1, -1)] + [f"fine{bit}" for bit in range(7, -1, -1)]
               + [f"n{bit}" for bit in range(4, -1, -1)]
               + ["bias_en", "ring_en", "inj_en", "restart", "locked", "lost", "cal_fail"])


def test_wrapper_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH, so the wrapper cannot be co-simulated")
    from saplock import spice

    defines = {"KEPT_BAND": 37, "KEPT_FINE": 200, "RATIO": 18, "ARM_CYCLES": 0, "TRACK_HOLD": 3, "TRACK_FRAC": 2}
    compiled = rtl.compile(tmp_path, rtl.WRAPPER, defines)
    levels = {"outside": "0", "late": "{vdd}", "lead": "0", "standby": "0"}
    samples = {"before": 17e-9, "after": 31e-9}
    deck = [
        "saplock_cosim bridge check",
        ".param vdd=0.7",
        "Vclk clk_in 0 PULSE(0 {vdd} 2n 20p 20p 1.98n 4n)",
        "Vrst rst_n_in 0 PWL(0 0 0.5n 0 0.52n {vdd})",
        *[f"V{port} {port}_in 0 {level}" for port, level in levels.items()],
        *[f"R{port} {port}_in {port} 100" for port in WRAPPER_IN],
        *[f"C{port} {port} 0 1f" for port in WRAPPER_IN],
        ".model bridge_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        ".model bridge_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5p t_fall=5p",
        f'.model bridge_vlog d_cosim simulation="ivlng" sim_args=["{compiled}"] delay=150p',
        f"Ain [{' '.join(WRAPPER_IN)}] [{' '.join('d_' + port for port in WRAPPER_IN)}] bridge_adc",
        f"Alogic [{' '.join('d_' + port for port in WRAPPER_IN)}] [{' '.join('d_' + port for port in WRAPPER_OUT)}] "
        "bridge_vlog",
        f"Aout [{' '.join('d_' + port for port in WRAPPER_OUT)}] [{' '.join('q_' + port for port in WRAPPER_OUT)}] "
        "bridge_dac",
        *[f"Cq_{port} q_{port} 0 2f" for port in WRAPPER_OUT],
        ".options method=trap",
        ".control",
        "tran 1p 32n 0 5p",
        "meas tran edge1 when v(clk)=0.35 rise=1",
        "meas tran arm when v(q_ring_en)=0.35 rise=1",
        "meas tran bias when v(q_bias_en)=0.35 rise=1",
        "meas tran release when v(q_restart)=0.35 fall=1",
        *[f"meas tran {port}_{stage} find v(q_{port}) at={when}"
          for stage, when in samples.items() for port in WRAPPER_OUT if not port.endswith("_en")],
        ".endc",
        ".end",
    ]
    result = spice.run("\n".join(deck), tmp_path, "wrapper", minutes=5, expect=["edge1", "arm", "bias", "release"])
    values = result.values

    def code(group, bits, stage):
        return sum(int(values[f"{group}{bit}_{stage}"] > 0.35) << bit for bit in range(bits))

    assert 150e-12 < values["arm"] - values["edge1"] < 165e-12
    assert abs(values["bias"] - values["arm"]) < 2e-12
    assert abs(values["release"] - values["arm"]) < 2e-12
    assert code("band", 7, "before") == 37 and code("band", 7, "after") == 37
    assert code("n", 5, "after") == 18
    assert code("fine", 8, "before") == 200
    assert code("fine", 8, "after") == 199
    for flag in ("locked", "lost", "cal_fail"):
        assert values[f"{flag}_after"] < 0.35
