import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest
from netlists import couplings, mirror_differences, transistors, unbalance, wiring

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
SCHEMATIC = CELLS / "sca_comparator.spice"
LAYOUT = ROOT / "build" / "gds" / "sca_comparator.gds"
EXTRACTED = ROOT / "build" / "extracted" / "sca_comparator.spice"
CHECKS = ROOT / "layout" / "check"
MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")

PORTS = ["ina", "inb", "clk", "outp", "outn", "vdd", "vss"]
TOPOLOGY = {
    "xpair": ["sa", "sb", "ina", "inb", "tail", "vdd", "sca_ccpair"],
    "xregen": ["qa", "qb", "sa", "sb", "vdd", "vss", "sca_regen"],
    "xtail": ["tail", "clkb", "vdd", "sca_tail"],
    "xreset": ["sa", "qa", "qb", "sb", "tail", "clkb", "vss", "sca_reset"],
    "xclock": ["clk", "clkb", "vdd", "vss", "sca_inverter"],
    "xoutputa": ["qa", "outp", "vdd", "vss", "sca_inverter"],
    "xoutputb": ["qb", "outn", "vdd", "vss", "sca_inverter"],
}

# Each 1 % of capacitance between the inputs gives 6 to 9 mV of offset
# through the input pair's kick (architecture, Comparator). The drawn block
# holds each pair within 0.09 %.
BALANCE = 0.002

# Each mirrored pair of nets, and the most that a coupling of one may differ
# from its mirror image's. The latch nodes move the offset by 5 to 10 mV a
# femtofarad of such a difference, the inputs by about 6 mV, and the inputs'
# couplings to the tail, which swings by 1.6 V at each edge, by about 12 mV;
# the drawn block reaches 0.095 fF, the tail's couplings to sa and sb.
MIRROR = {"ina": "inb", "inb": "ina", "sa": "sb", "sb": "sa", "qa": "qb", "qb": "qa", "outp": "outn", "outn": "outp"}
COUPLING_SPREAD = 0.1e-15


def subcircuit(path, name):
    """Ports and element lines of one subcircuit, comments dropped."""
    assert path.is_file(), f"{path} is missing"
    text = re.sub(r"\n\+", " ", path.read_text().lower())
    ports, lines, inside = None, [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[:2] == [".subckt", name]:
            ports, inside = words[2:], True
        elif words[0].startswith(".ends"):
            inside = False
        elif inside:
            lines.append(words)
    assert ports is not None, f"{path} holds no subcircuit {name}"
    return ports, lines


def test_schematic_topology():
    ports, lines = subcircuit(SCHEMATIC, "sca_comparator")
    assert ports == PORTS
    assert {words[0]: words[1:] for words in lines} == TOPOLOGY
    assert len(lines) == len(TOPOLOGY)
    assert not any("=" in word for words in lines for word in words)


def flattened():
    """The comparator's devices from its schematic, through each primitive's."""
    found = Counter()
    _, lines = subcircuit(SCHEMATIC, "sca_comparator")
    for name, *nets, cell in lines:
        ports, devices = subcircuit(CELLS / f"{cell}.spice", cell)
        assert len(ports) == len(nets), name
        net = dict(zip(ports, nets))
        for _device, drain, gate, source, body, model, *values in devices:
            assert model in MODELS, (name, model)
            size = dict(value.split("=") for value in values)
            assert "m" not in size, name
            inner = [net.get(node, f"{name}_{node}") for node in (drain, gate, source, body)]
            found[model, tuple(sorted(inner[::2])), inner[1], inner[3], float(size["w"]), float(size["l"])] += 1
    return found


def test_extraction_keeps_every_device():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make netlists"
    found = Counter((model, tuple(sorted((drain, source))), gate, body, values["w"], values["l"])
                    for drain, gate, source, body, model, values in transistors(EXTRACTED, MODELS))
    expected = flattened()
    assert sum(expected.values()) == 86
    assert found == expected


@pytest.mark.parametrize("first, second", [("ina", "inb"), ("sa", "sb"), ("qa", "qb"), ("outp", "outn")])
def test_mirrored_nets_carry_equal_wiring(first, second):
    totals = wiring(EXTRACTED)
    assert unbalance(totals, first, second) <= BALANCE, (totals[first], totals[second])


def test_mirrored_couplings_agree():
    found = couplings(EXTRACTED)
    assert any(net in MIRROR for key in found for net in key), "no coupling of a mirrored net"
    spread = {f"{' '.join(key)} / {' '.join(other)}": difference
              for (key, other), difference in mirror_differences(found, MIRROR).items()
              if difference > COUPLING_SPREAD}
    assert not spread, spread


@pytest.mark.parametrize("first, second, agree", [
    ("1e-16", "1.99e-16", True), ("1.99e-16", "1e-16", True),
    ("1e-16", "2.01e-16", False), ("2.01e-16", "1e-16", False),
])
def test_coupling_spread_near_the_bar(first, second, agree, tmp_path):
    netlist = tmp_path / "comparator.spice"
    netlist.write_text(f".subckt comparator qa qb clkb\nC0 qa clkb {first}\nC1 qb clkb {second}\n.ends\n")
    differences = mirror_differences(couplings(netlist), MIRROR)
    assert list(differences) == [(("clkb", "qa"), ("clkb", "qb"))]
    assert (max(differences.values()) <= COUPLING_SPREAD) == agree


def test_coupling_without_its_mirror_counts_in_full(tmp_path):
    netlist = tmp_path / "comparator.spice"
    netlist.write_text(".subckt comparator qa qb tail\nC0 qa tail 1.5e-16\n.ends\n")
    assert mirror_differences(couplings(netlist), MIRROR) == {(("qa", "tail"), ("qb", "tail")): 1.5e-16}


def test_garbled_or_missing_netlist_fails(tmp_path):
    netlist = tmp_path / "comparator.spice"
    netlist.write_text("C0 qa clkb one\n")
    with pytest.raises(ValueError):
        couplings(netlist)
    with pytest.raises(FileNotFoundError):
        couplings(tmp_path / "absent.spice")


def test_core_sits_in_its_ring():
    assert LAYOUT.is_file(), f"{LAYOUT} is missing: run make"
    run = subprocess.run([CHECKS / "ring", LAYOUT, "sca_comparator", "core", "p"], capture_output=True, text=True)
    assert (run.returncode, run.stdout.strip()) == (0, "ring: closed p-tap ring around core")


# the pair's two rows, the latch's four strips, the tail, the reset
# switches and two strips in each of the three inverters
@pytest.mark.parametrize("cell, strips", [
    ("sca_comparator", 14), ("sca_tail", 1), ("sca_reset", 1), ("sca_inverter", 2),
])
def test_every_strip_ends_in_dummies(cell, strips):
    layout = ROOT / "build" / "gds" / f"{cell}.gds"
    assert layout.is_file(), f"{layout} is missing: run make"
    run = subprocess.run([CHECKS / "dummies", layout, cell], capture_output=True, text=True)
    assert (run.returncode, run.stdout.strip()) == (0, f"dummies: {strips} strips of {cell} end in dummies")
