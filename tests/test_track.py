# ------------------------------------------------------------------------------
# test_track.py    Icarus bench, synthesis and cosim netlist of the logic
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from saplock import cosim

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "rtl" / "track_tb.sv"
TRACK = ROOT / "rtl" / "track.sv"
LOCK_LOGIC = ROOT / "tests" / "rtl" / "lock_logic.sv"
PASS_LINE = re.compile(r"^track_tb: PASS (\d+) checks$", re.M)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH, so the logic cannot be checked")
    return path


def run_bench(folder, track=TRACK, lock_logic=LOCK_LOGIC):
    compiled = Path(folder) / "track_tb.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-s", "track_tb", "-o", str(compiled),
                            str(BENCH), str(track), str(lock_logic)],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert build.returncode == 0, build.stdout
    done = subprocess.run([tool("vvp"), "-n", str(compiled)], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=120)
    return done.returncode, done.stdout


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_bench_passes(tmp_path):
    code, output = run_bench(tmp_path)
    assert code == 0, output
    found = PASS_LINE.search(output)
    assert found, output
    assert int(found[1]) > 10000
    assert "ERROR" not in output and "FAIL" not in output


# Each mutation is a deliberate test bug written into a copy, never into rtl/
MUTATIONS = {
    "sign": ("track.sv", "            if (lead)\n", "            if (!lead)\n"),
    "wrap": ("track.sv", "(accumulator > stride) ? accumulator - stride : '0", "accumulator - stride"),
    "stride": ("track.sv", "(gear && level < 4'(SHIFT)) ? WIDTH'(1) << (SHIFT - int'(level)) : WIDTH'(1)", "WIDTH'(1)"),
    "halving": ("track.sv", "else if (lead != previous && level < 4'(SHIFT))", "else if (1'b0)"),
    "step": ("track.sv", "accumulator[WIDTH-1 -: 8]", "accumulator[WIDTH-2 -: 8]"),
    "unknown": ("track.sv", "accumulator <= (WIDTH'(RESET_CODE) << FRAC) | HALF;", "accumulator <= 'x;"),
    "arm_edge": ("lock_logic.sv", "`define ARM_CYCLES 4", "`define ARM_CYCLES 3"),
    "hold": ("lock_logic.sv", "`define TRACK_HOLD 16", "`define TRACK_HOLD 15"),
    "bit_order": ("lock_logic.sv", "assign {lead, rst_n, clk} = din;", "assign {rst_n, lead, clk} = din;"),
}


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_bench_catches_planted_bug(tmp_path, name):
    target, original, planted = MUTATIONS[name]
    copies = {}
    for source in (TRACK, LOCK_LOGIC):
        text = source.read_text()
        if source.name == target:
            assert original in text, f"{name}: the line to mutate is gone from {source.name}"
            text = f"// deliberate test bug ({name}): {planted}\n" + text.replace(original, planted)
        copies[source.name] = tmp_path / source.name
        copies[source.name].write_text(text)
    code, output = run_bench(tmp_path, copies["track.sv"], copies["lock_logic.sv"])
    assert not PASS_LINE.search(output), f"{name} was not caught:\n{output}"
    assert "track_tb: FAIL" in output or code != 0


# ------------------------------------------------------------------------------
# Co-simulation netlist
# ------------------------------------------------------------------------------

INPUTS = {"outside": "ou", "late": "lt", "lead": "ld", "standby": "sb", "rst_n": "rn", "clk": "ck"}


def test_cosim_bit_order_and_inversion(tmp_path):
    vvp = cosim.build(tmp_path, band=37, fine=200, ratio=18)
    outputs = {"fine0": "bank_f0", "fine7": "bank_f7", "ring_en": "arm", "band6": "bank_b6", "locked": "lk"}
    text = cosim.instance(vvp, INPUTS, outputs, name="seq", inverted=["fine"])
    lines = {line.split()[0]: line for line in text.splitlines() if line and not line.startswith(("*", "."))}

    assert ("[ou lt ld sb rn ck] [seq_d_outside seq_d_late seq_d_lead seq_d_standby seq_d_rst_n seq_d_clk]"
            in lines["Aseq_in"])
    digital_out = re.search(r"\] \[(.*?)\] seq_vlog", lines["Aseq"])[1].split()
    assert len(digital_out) == 27
    assert digital_out[0] == "seq_d_band6" and digital_out[6] == "seq_d_band0"
    assert digital_out[7] == "~seq_d_fine7" and digital_out[14] == "~seq_d_fine0"
    assert digital_out[15] == "seq_d_n4" and digital_out[19] == "seq_d_n0"
    assert digital_out[20:24] == ["seq_d_bias_en", "seq_d_ring_en", "seq_d_inj_en", "seq_d_restart"]
    assert digital_out[24:] == ["seq_d_locked", "seq_d_lost", "seq_d_cal_fail"]
    assert ("[seq_d_band6 seq_d_fine7 seq_d_fine0 seq_d_ring_en seq_d_locked] [bank_b6 bank_f7 bank_f0 arm lk]"
            in lines["Aseq_out"])
    assert re.search(r"delay=150p", text) and "t_rise=5p" in text and "in_low={vdd/2}" in text


def test_cosim_refuses_bad_input(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path, ratio=19)
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path, fine=256)
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path, simulator="questa")
    with pytest.raises(cosim.CosimError):
        cosim.instance(tmp_path / "missing.vvp", INPUTS, {})
    vvp = cosim.build(tmp_path)
    with pytest.raises(cosim.CosimError):
        cosim.instance(vvp, INPUTS, {"fine8": "x"})
    with pytest.raises(cosim.CosimError):
        cosim.instance(vvp, INPUTS, {}, inverted=["coarse"])
    with pytest.raises(cosim.CosimError):
        cosim.instance(vvp, {**INPUTS, "rst_n": ""}, {})
    with pytest.raises(cosim.CosimError):
        cosim.instance(vvp, {key: value for key, value in INPUTS.items() if key != "late"}, {})
    with pytest.raises(cosim.CosimError):
        cosim.instance(vvp, {**INPUTS, "ratio": "r"}, {})


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_cosim_in_ngspice(tmp_path, simulator):
    tool("ngspice")
    tool("iverilog" if simulator == "icarus" else "verilator")
    from saplock import spice

    vvp = cosim.build(tmp_path, band=37, fine=200, ratio=18, frac=2, simulator=simulator)
    outputs = {port: f"q_{port}" for port in cosim.OUTPUTS}
    samples = {"before": 99e-9, "after": 103e-9}
    deck = [
        "saplock logic bridge check",
        ".param vdd=0.7",
        "Vck ckin 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)",
        "Vrs rsin 0 PWL(0 0 7n 0 7.02n {vdd})",
        "Vld ldin 0 {vdd}",
        "Vsb sbin 0 0",
        "Rck ckin clk 100",
        "Rrs rsin rst_n 100",
        "Rld ldin lead 100",
        "Rsb sbin standby 100",
        "Cck clk 0 1f",
        "Crs rst_n 0 1f",
        "Cld lead 0 1f",
        "Csb standby 0 1f",
        cosim.instance(vvp, {"outside": "standby", "late": "lead", "lead": "lead", "standby": "standby",
                             "rst_n": "rst_n", "clk": "clk"},
                       outputs, inverted=["fine"]),
        *[f"C{node} {node} 0 2f" for node in outputs.values()],
        ".options method=trap",
        ".control",
        "tran 1p 105n 0 5p",
        "meas tran edge5 when v(clk)=0.35 rise=7",
        "meas tran arm when v(q_ring_en)=0.35 rise=1",
        "meas tran release when v(q_restart)=0.35 fall=1",
        *[f"meas tran {port}_{stage} find v(q_{port}) at={when}"
          for stage, when in samples.items() for port in cosim.OUTPUTS if port.startswith(("fine", "band"))],
        ".endc",
        ".end",
    ]
    result = spice.run("\n".join(deck), tmp_path, "bridge", minutes=5, expect=["edge5", "arm", "release"])
    values = result.values

    def code(group, bits, stage, inverted):
        total = 0
        for bit in range(bits):
            high = values[f"{group}{bit}_{stage}"] > 0.35
            total |= int(high != inverted) << bit
        return total

    assert 150e-12 < values["arm"] - values["edge5"] < 160e-12
    assert abs(values["release"] - values["arm"]) < 2e-12
    assert code("band", 7, "before", False) == 37
    assert code("fine", 8, "before", True) == 200
    assert code("fine", 8, "after", True) == 199
