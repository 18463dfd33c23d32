# ------------------------------------------------------------------------------
# rtl.py    logic builds, reset test, testbench and synthesis
# ------------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "saplock_logic"
WRAPPER = "saplock_cosim"
LOGIC = ["track.sv", "registers.sv", "lock_detect.sv", "hop_table.sv", "sequencer.sv", "saplock_logic.sv"]
RESET_BENCH = "reset_tb"
LOGIC_BENCH = "logic_tb"

# Benches stop themselves after a fixed count of cycles, so a run that reaches
# this limit has hung.
RUN_TIMEOUT = 300
SYNTH_TIMEOUT = 600

RESET_LINE = re.compile(r"^reset_unknown = (\d+)\s*$", re.M)
UNKNOWN_LINE = re.compile(r"^unknown output (\w+(?:\[\d+\])?), first at cycle \d+\s*$", re.M)
BENCH_LINE = re.compile(r"^logic_tb: (PASS|FAIL) (\d+)(?: of (\d+))? checks\s*$", re.M)
CELL_LINE = re.compile(r"^\s+(\d+)\s+\$_(\w+)_\s*$", re.M)
LATCH_LINE = re.compile(r"^\s*Latch inferred for signal", re.M)
# read_slang can map an incomplete always_comb to a mux that feeds itself, so a
# logic loop is counted as a latch too.
LOOP_LINE = re.compile(r"found logic loop in module", re.M)

# Configurations of the logic testbench: extra defines and plusargs. The walk
# back from a hop into a band gap reads late one-sided for about 4560 edges,
# so gap raises the loss count above that; gap_product keeps the product rules.
# kept_arm0 uses the lock run's tracking gain. gear_whole keeps the wake gear on for
# all its decisions, so that its length shows.
BENCH_CONFIGS = {
    "product": ({}, ()),
    "gear_whole": ({"GEAR_SETTLE": 31, "GEAR_CYCLES": 24}, ()),
    "gap": ({"LOST_CYCLES": 8192}, ("gap",)),
    "gap_product": ({}, ("gap_product",)),
    "kept_arm4": ({"KEPT_BAND": 37, "KEPT_FINE": 200, "PRESET_BAND": 37, "PRESET_FINE": 200,
                   "ARM_CYCLES": 4, "TRACK_HOLD": 16, "TRACK_FRAC": 5}, ()),
    "kept_arm0": ({"KEPT_BAND": 37, "KEPT_FINE": 200, "PRESET_BAND": 37, "PRESET_FINE": 200,
                   "ARM_CYCLES": 0, "TRACK_HOLD": 3, "TRACK_FRAC": 2}, ()),
}


class RtlError(RuntimeError):
    """The logic could not be built, run or read."""


@dataclass
class ResetResult:
    unknown: int
    outputs: list


# ------------------------------------------------------------------------------
# Tools and sources
# ------------------------------------------------------------------------------

def sources(root=ROOT, wrapper=True):
    """The logic's files in compile order, with the co-simulation wrapper last."""
    names = LOGIC + ([f"{WRAPPER}.sv"] if wrapper else [])
    files = [Path(root) / "rtl" / name for name in names]
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        raise RtlError(f"missing logic sources: {', '.join(missing)}")
    return files


def iverilog():
    """The iverilog beside ngspice first, since ngspice's libvvp runs only files of its own version."""
    named = os.environ.get("SAPLOCK_IVERILOG")
    ngspice = shutil.which("ngspice")
    beside = Path(ngspice).parent / "iverilog" if ngspice else None
    compiler = named or (str(beside) if beside and beside.exists() else shutil.which("iverilog"))
    if compiler is None or not Path(compiler).exists():
        raise RtlError("iverilog is not on the PATH, so the logic cannot be compiled")
    return Path(compiler)


def vvp():
    runtime = iverilog().parent / "vvp"
    if not runtime.exists():
        raise RtlError(f"no vvp beside {iverilog()}")
    return runtime


def yosys():
    path = shutil.which("yosys")
    if path is None:
        raise RtlError("yosys is not on the PATH, so the logic cannot be synthesised")
    return path


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def compile(folder, top, defines=None, extra=(), root=ROOT):
    """Compile the logic with extra files (benches) under iverilog -g2012 into folder/top.vvp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{top}.vvp"
    target.unlink(missing_ok=True)
    flags = []
    for name, value in (defines or {}).items():
        flags.append(f"-D{name}" if value is None else f"-D{name}={value}")
    files = [*map(str, sources(root)), *map(str, extra)]
    command = [str(iverilog()), "-g2012", "-s", top, "-o", str(target), *flags, *files]
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=RUN_TIMEOUT)
    (folder / f"{top}.compile.log").write_text(done.stdout)
    if done.returncode != 0 or not target.exists():
        raise RtlError(f"iverilog failed for {top}:\n{done.stdout[-3000:]}")
    return target


def simulate(compiled, plusargs=()):
    """Run a compiled bench with vvp; the log lands beside it."""
    # vvp runs in the bench's own folder, so a relative path would no longer point at it
    compiled = Path(compiled).resolve()
    command = [str(vvp()), "-n", str(compiled), *[f"+{arg}" for arg in plusargs]]
    try:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=RUN_TIMEOUT, cwd=compiled.parent)
    except subprocess.TimeoutExpired as error:
        raise RtlError(f"{compiled.name} ran past {RUN_TIMEOUT} s") from error
    compiled.with_suffix(".log").write_text(done.stdout)
    if done.returncode != 0:
        raise RtlError(f"{compiled.name} exited with {done.returncode}:\n{done.stdout[-3000:]}")
    return done.stdout


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def parse_reset(text):
    """reset_unknown = K from the reset bench's log, with the outputs that it names."""
    counts = RESET_LINE.findall(text)
    if len(counts) != 1:
        raise RtlError(f"expected one 'reset_unknown = K' line, found {len(counts)}")
    unknown = int(counts[0])
    outputs = UNKNOWN_LINE.findall(text)
    if len(outputs) != unknown:
        raise RtlError(f"reset_unknown = {unknown}, but {len(outputs)} outputs are named")
    return ResetResult(unknown, outputs)


def reset_test(folder, root=ROOT):
    """Output bits of saplock_logic that were ever unknown at a sampled edge of the reset bench."""
    bench = Path(root) / "tests" / "rtl" / f"{RESET_BENCH}.sv"
    if not bench.exists():
        raise RtlError(f"no reset bench at {bench}")
    compiled = compile(folder, RESET_BENCH, extra=[bench], root=root)
    return parse_reset(simulate(compiled))


# ------------------------------------------------------------------------------
# Logic testbench
# ------------------------------------------------------------------------------

def parse_bench(text):
    """The check count of a passing logic_tb log; anything else raises."""
    found = BENCH_LINE.findall(text)
    if len(found) != 1:
        raise RtlError(f"expected one logic_tb verdict line, found {len(found)}")
    verdict, count, _ = found[0]
    if verdict != "PASS" or "ERROR" in text:
        errors = "\n".join(line for line in text.splitlines() if line.startswith("ERROR"))
        raise RtlError(f"logic_tb failed:\n{errors[-3000:]}")
    return int(count)


def logic_bench(folder, config="product", root=ROOT):
    if config not in BENCH_CONFIGS:
        raise RtlError(f"unknown bench configuration {config!r}; use {', '.join(BENCH_CONFIGS)}")
    defines, plusargs = BENCH_CONFIGS[config]
    extra = [Path(root) / "tests" / "rtl" / f"{LOGIC_BENCH}.sv"]
    if "KEPT_BAND" in defines:
        extra.insert(0, Path(root) / "tests" / "rtl" / "lock_logic.sv")
    compiled = compile(Path(folder) / config, LOGIC_BENCH, defines, extra, root)
    return parse_bench(simulate(compiled, plusargs))


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

def synthesise(folder, root=ROOT):
    """Generic cell counts of saplock_logic after yosys synth."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = " ".join(map(str, sources(root, wrapper=False)))
    script = f"read_slang {files}; synth -top {TOP}; stat"
    done = subprocess.run([yosys(), "-p", script], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          timeout=SYNTH_TIMEOUT)
    (folder / "synth.log").write_text(done.stdout)
    if done.returncode != 0:
        raise RtlError(f"yosys failed:\n{done.stdout[-3000:]}")
    return parse_cells(done.stdout)


def parse_cells(text):
    """Cell counts of the last statistics that yosys printed, plus latches reported as inferred or as loops."""
    start = text.rfind("Printing statistics")
    if start < 0:
        raise RtlError("yosys printed no statistics")
    cells = {}
    for count, kind in CELL_LINE.findall(text[start:]):
        cells[kind] = cells.get(kind, 0) + int(count)
    if not cells:
        raise RtlError("yosys printed no cell counts")
    inferred = len(LATCH_LINE.findall(text))
    if inferred:
        cells["DLATCH_INFERRED"] = inferred
    loops = len(LOOP_LINE.findall(text))
    if loops:
        cells["LATCH_LOOP"] = loops
    return cells


def latches(cells):
    return {kind: count for kind, count in cells.items() if "LATCH" in kind.upper()}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m saplock.rtl", description="saplock logic checks")
    parser.add_argument("check", choices=["reset", "bench", "synth"])
    parser.add_argument("--folder", default=str(ROOT / "build" / "rtl"))
    parser.add_argument("--config", default="product", choices=sorted(BENCH_CONFIGS))
    arguments = parser.parse_args(argv)
    try:
        if arguments.check == "reset":
            result = reset_test(arguments.folder)
            print(f"reset_unknown = {result.unknown}")
            return 1 if result.unknown else 0
        if arguments.check == "bench":
            print(f"logic_tb {arguments.config}: PASS {logic_bench(arguments.folder, arguments.config)} checks")
            return 0
        cells = synthesise(arguments.folder)
        flops = sum(count for kind, count in cells.items() if "DFF" in kind)
        print(f"cells {sum(cells.values())}, flops {flops}, latches {sum(latches(cells).values())}")
        return 1 if latches(cells) else 0
    except RtlError as error:
        print(f"rtl: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
