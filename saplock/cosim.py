# ------------------------------------------------------------------------------
# cosim.py    saplock logic inside ngspice through d_cosim
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from saplock import rtl

ROOT = Path(__file__).resolve().parents[1]
TOP = rtl.WRAPPER
LIBVVP = Path(os.environ.get("NGSPICE_LIB_DIR", "/usr/local/lib/ngspice")) / "libvvp.so"
VERSION = re.compile(rb"(\d+\.\d+ \((?:stable|devel)\))")

# d_cosim lists a vector port most significant bit first
INPUTS = ("outside", "late", "lead", "standby", "rst_n", "clk")
OUTPUTS = (tuple(f"band{bit}" for bit in range(6, -1, -1))
           + tuple(f"fine{bit}" for bit in range(7, -1, -1))
           + tuple(f"n{bit}" for bit in range(4, -1, -1))
           + ("bias_en", "ring_en", "inj_en", "restart", "locked", "lost", "cal_fail"))
GROUPS = {"band": 7, "fine": 8, "n": 5}

# Bridge timing
EDGE = "5p"
DELAY = "1p"
CLOCK_TO_OUTPUT = "150p"


class CosimError(RuntimeError):
    """The logic could not be built or wired for a co-simulation."""


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def build(folder, band=64, fine=128, ratio=18, frac=None, hold=16, arm=4, gear=0, simulator="icarus"):
    """Compile the logic with these codes kept in its registers into folder, so that its first start after
    reset is a wake from standby.

    frac left at None keeps the logic's own tracking fraction. gear is the
    count of decisions of the wake gear, off by default because the runs built
    here start a loop in lock from its codes; None keeps the logic's own. Returns
    saplock_cosim.vvp for Icarus or saplock_cosim.so for Verilator. Verilator
    costs far less per accepted time step inside ngspice.
    """
    checks = [("band", band, 0, 127), ("fine", fine, 0, 255), ("ratio", ratio, 12, 18), ("hold", hold, 1, 255),
              ("arm", arm, 0, 255)] + ([("frac", frac, 0, 8)] if frac is not None else []) \
        + ([("gear", gear, 0, 200)] if gear is not None else [])
    for name, value, low, high in checks:
        if not isinstance(value, int) or not low <= value <= high:
            raise CosimError(f"{name} = {value!r} is outside {low} to {high}")
    if simulator not in ("icarus", "verilator"):
        raise CosimError(f"unknown simulator {simulator!r}; use icarus or verilator")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    defines = [f"-DKEPT_BAND={band}", f"-DKEPT_FINE={fine}", f"-DKEPT_RATIO={ratio}", f"-DRATIO={ratio}",
               f"-DTRACK_HOLD={hold}", f"-DARM_CYCLES={arm}"] + ([f"-DTRACK_FRAC={frac}"] if frac is not None else []) \
        + ([f"-DGEAR_CYCLES={gear}"] if gear is not None else [])
    try:
        sources = rtl.sources()
    except rtl.RtlError as error:
        raise CosimError(str(error)) from None
    if simulator == "verilator":
        return _build_verilator(folder, defines, sources)

    target = folder / f"{TOP}.vvp"
    command = [_compiler(), "-g2012", "-s", TOP, "-o", str(target), *defines, *map(str, sources)]
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0 or not target.exists():
        raise CosimError(f"iverilog failed:\n{done.stdout}")
    _check_version(target)
    return target


def _build_verilator(folder, defines, sources):
    ngspice = shutil.which("ngspice")
    if ngspice is None or shutil.which("verilator") is None:
        raise CosimError("ngspice and verilator must both be on the PATH")
    script = Path(ngspice).resolve().parents[1] / "share" / "ngspice" / "scripts" / "vlnggen"
    if not script.exists():
        raise CosimError(f"no vlnggen script at {script}")

    # vlnggen names its library after the first .v file, so the sources are copied under .v names
    # with the top level first.
    copies = []
    for source in sorted(sources, key=lambda path: path.stem != TOP):
        copy = folder / f"{source.stem}.v"
        copy.write_text(source.read_text())
        copies.append(copy.name)
    target = folder / f"{TOP}.so"
    target.unlink(missing_ok=True)
    command = [ngspice, "-b", str(script), "--", "--top-module", TOP, *defines, *copies]
    done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=600)
    if not target.exists():
        raise CosimError(f"vlnggen built no {target.name}:\n{done.stdout[-3000:]}")
    return target


def _compiler():
    """The iverilog beside ngspice first, since ngspice's libvvp runs only files of its own version."""
    ngspice = shutil.which("ngspice")
    beside = Path(ngspice).parent / "iverilog" if ngspice else None
    compiler = os.environ.get("SAPLOCK_IVERILOG") or (str(beside) if beside and beside.exists() else shutil.which("iverilog"))
    if compiler is None:
        raise CosimError("iverilog is not on the PATH")
    return compiler


def _check_version(target):
    if not LIBVVP.exists():
        return
    runtime = VERSION.search(LIBVVP.read_bytes())
    compiled = VERSION.search(target.read_bytes()[:400])
    if runtime and compiled and runtime[1] != compiled[1]:
        raise CosimError(f"{target.name} is Icarus {compiled[1].decode()}, but ngspice's {LIBVVP} "
                         f"runs {runtime[1].decode()}; set SAPLOCK_IVERILOG to the matching iverilog")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def _expand(names):
    bits = []
    for name in names:
        if name in GROUPS:
            bits += [f"{name}{bit}" for bit in range(GROUPS[name])]
        elif name in OUTPUTS:
            bits.append(name)
        else:
            raise CosimError(f"the logic has no output {name}")
    return set(bits)


def instance(compiled, inputs, outputs, name="logic", inverted=(), clock_to_output=CLOCK_TO_OUTPUT):
    """SPICE lines for the logic between analog nodes.

    inputs maps every input port (outside, late, lead, standby, rst_n, clk) to an analog
    node. outputs maps output bits (fine3, ring_en) to analog nodes; bits left
    out stay digital. inverted names bits or whole groups (band, fine, n) that
    are sent out inverted, for lines that go through a kit inverter before the
    bank.
    """
    compiled = Path(compiled).resolve()
    if not compiled.exists():
        raise CosimError(f"no compiled logic at {compiled}")
    if compiled.suffix == ".vvp":
        simulation = f'simulation="ivlng" sim_args=["{compiled}"]'
    elif compiled.suffix == ".so":
        simulation = f'simulation="{compiled}"'
    else:
        raise CosimError(f"{compiled.name} is neither an Icarus .vvp nor a Verilator .so")
    unknown = sorted(set(outputs) - set(OUTPUTS))
    if unknown:
        raise CosimError(f"the logic has no output {', '.join(unknown)}")
    extra = sorted(set(inputs) - set(INPUTS))
    if extra:
        raise CosimError(f"the logic has no input {', '.join(extra)}")
    for port in INPUTS:
        if not inputs.get(port):
            raise CosimError(f"no analog node given for {port}")
    flipped = _expand(inverted)

    digital_in = [f"{name}_d_{port}" for port in INPUTS]
    digital_out = [f"{name}_d_{port}" for port in OUTPUTS]
    cosim_out = [("~" if port in flipped else "") + node for port, node in zip(OUTPUTS, digital_out)]
    driven = [port for port in OUTPUTS if port in outputs]

    # adc_bridge decides at the first time step past vdd/2, so an edge is late by up to one step.
    # Outputs move clock_to_output after the edge, so ring_en arms the ring only after that
    # edge's own injection pulse has ended.
    lines = [
        f"* {name}: saplock logic co-simulation",
        f".model {name}_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={DELAY} fall_delay={DELAY}",
        f".model {name}_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={EDGE} t_fall={EDGE}",
        f".model {name}_vlog d_cosim {simulation} delay={clock_to_output}",
        f"A{name}_in [{' '.join(inputs[port] for port in INPUTS)}] [{' '.join(digital_in)}] {name}_adc",
        f"A{name} [{' '.join(digital_in)}] [{' '.join(cosim_out)}] {name}_vlog",
    ]
    if driven:
        sources = " ".join(f"{name}_d_{port}" for port in driven)
        nodes = " ".join(outputs[port] for port in driven)
        lines.append(f"A{name}_out [{sources}] [{nodes}] {name}_dac")
    return "\n".join(lines) + "\n"
