# ------------------------------------------------------------------------------
# test_netlists.py    drawable devices across every block
# ------------------------------------------------------------------------------

import re

import pytest

from saplock import spice

DEVICE = re.compile(r"^N\S*\s+(?:\S+\s+){4}(?:n|p)mos_lvt\b(.*)$", re.I)


def devices(text):
    """Device lines (OSDI instances) of a netlist, with their comments cut off."""
    found = []
    for line in text.splitlines():
        body = line.split(";", 1)[0].strip()
        if body[:1].upper() == "N" and DEVICE.match(body):
            found.append(body)
    return found


def lengths(text):
    return [re.search(r"\bl\s*=\s*(\S+)", line, re.I) for line in devices(text)]


@pytest.mark.parametrize("path", sorted(spice.SPICE.glob("*.sp")), ids=lambda path: path.name)
def test_every_transistor_is_at_the_kit_gate_length(path):
    found = lengths(path.read_text())
    assert all(match and match[1].lower() == "20n" for match in found), path.name


def test_every_block_has_transistors():
    blocks = [path for path in spice.SPICE.glob("*.sp") if path.stem not in ("ring", "saplock", "wires")]
    assert blocks and all(devices(path.read_text()) for path in blocks)


def test_wire_loads_are_parameters_of_every_deck():
    values = dict(re.findall(r"(?m)^\.param\s+(w_\w+)\s*=\s*([\d.]+)f", spice.WIRES.read_text()))
    assert len(values) >= 10 and all(0.5 <= float(value) <= 20 for value in values.values())
    used = set()
    for path in list(spice.SPICE.glob("*.sp")) + list(spice.BENCH.glob("*.sp")):
        for expression in re.findall(r"\{([^}]*\*wire_scale)\}", path.read_text()):
            used |= set(re.findall(r"\bw_\w+", expression))
    assert {"w_tap", "w_node", "w_node3", "w_band", "w_fine"} <= used <= set(values)


def test_a_longer_gate_or_a_missing_length_is_found():
    text = ("Na d g s b nmos_lvt l=20n nfin=2\n"
            "Nb d g s b pmos_lvt l=40n nfin=2 ; stacked elsewhere\n"
            "Nc d g s b nmos_lvt nfin=1\n"
            "* Nd d g s b nmos_lvt l=70n nfin=1\n")
    found = lengths(text)
    assert len(found) == 3
    assert [bool(match) and match[1] == "20n" for match in found] == [True, False, False]
