import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from scapuf.model import LN10
from scapuf.tolerance import ALLOWED, COLD_ABSTOL, allowed_gmin

ROOT = Path(__file__).resolve().parent.parent
TOLERANCES = ROOT / "benches" / "tolerances.spice"

# 64 fingers and 40 cell and footer junctions on an output at tt
TERMINALS = 104
SLOPE = 0.0816


def output_error(gmin, terminals, voltage, current, slope):
    """How far the summed gmin current moves an output node, in volts: the
    current error as a share of the node's current, times n Ut."""
    return terminals * gmin * voltage / current * slope / LN10


@pytest.mark.parametrize("factor, passes", [(0.999, True), (1.001, False)])
def test_gmin_just_either_side_of_the_bound(factor, passes):
    voltage, current = np.array([0.134]), np.array([2.1e-15])
    gmin = allowed_gmin(TERMINALS, voltage, current, SLOPE) * factor
    assert (output_error(gmin, TERMINALS, voltage[0], current[0], SLOPE) < ALLOWED) == passes


def test_output_error_by_hand():
    # 104 x 1e-18 S x 0.134 V is 1.394e-17 A, 0.6636 % of 2.1e-15 A, and
    # n Ut is 81.6 mV / ln 10 = 35.44 mV, so the output moves by 0.2352 mV
    assert output_error(1e-18, TERMINALS, 0.134, 2.1e-15, SLOPE) == pytest.approx(0.2352e-3, rel=1e-3)


@pytest.mark.parametrize("voltage, current", [([0.05, 0.134], [1e-16, 2.1e-15]), ([0.134, 0.05], [2.1e-15, 1e-16])])
def test_tightest_point_in_both_orders(voltage, current):
    expected = ALLOWED * math.log(10) / SLOPE * 1e-16 / (TERMINALS * 0.05)
    assert allowed_gmin(TERMINALS, np.array(voltage), np.array(current), SLOPE) == pytest.approx(expected)


def decades_of(text):
    """The decade below the tightest bound of each temperature, from a
    tolerance file's table, and the file's lines that must follow them."""
    bounds = {name: float(value) for name, value in re.findall(r"^\* (\w+)\s+(\S+e-\d+)\s+\S+ %$", text, re.MULTILINE)}
    assert set(bounds) == {"tt", "tt_low", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "lowv"}
    decade = {temperature: 10 ** math.floor(math.log10(min(bounds[name] for name in names)))
              for temperature, names in {27: ["tt", "tt_low"], -40: ["ss_cold", "ff_cold", "lowv"],
                                         85: ["ss_hot", "ff_hot"]}.items()}
    assert re.search(rf"^\.option gmin={decade[27]:.0e} abstol={decade[27] / 100:.0e} ", text, re.MULTILINE)
    assert f"  option gmin={decade[-40]:.0e} abstol={max(decade[-40] / 100, COLD_ABSTOL):.0e}\n" in text
    assert f"  option gmin={decade[85]:.0e} abstol={decade[85] / 100:.0e}\n" in text
    return decade


def test_committed_file_follows_its_bounds():
    decades_of(TOLERANCES.read_text())


@pytest.mark.parametrize("content", [None, "* no twin arrays here\nr1 a b 1k\n"])
def test_missing_or_garbled_netlist_fails(content, tmp_path):
    netlist = tmp_path / "twin.spice"
    if content is not None:
        netlist.write_text(content)
    run = subprocess.run(["python3", "-m", "scapuf.tolerance", netlist], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0


RIVAL = ROOT / "benches" / "tolerances_rival.spice"


# a rival output at ss, -40 C: 0.143 V and 0.29 nA of load current
@pytest.mark.parametrize("factor, passes", [(0.999, True), (1.001, False)])
def test_rival_gmin_just_either_side_of_the_bound(factor, passes):
    voltage, current, slope = np.array([0.143]), np.array([2.9e-10]), 0.0560
    gmin = allowed_gmin(TERMINALS, voltage, current, slope) * factor
    assert (output_error(gmin, TERMINALS, voltage[0], current[0], slope) < ALLOWED) == passes


def test_committed_rival_file_follows_its_bounds():
    text = RIVAL.read_text()
    reference = next(line for line in (ROOT / "benches" / "rival_reference.txt").read_text().splitlines()
                     if not line.startswith("#"))
    assert f"at {float(reference):.3g} A." in text
    decade = decades_of(text)

    # the project's file sets its own gmin at 27 C in its control block too
    assert f"\noption gmin={decade[27]:.0e} abstol={decade[27] / 100:.0e}\n" in text


# At -40 C the rival's nanoamperes allow a far looser gmin than the
# grounded gates' attoamperes.
def test_rival_gmin_is_its_own_at_the_cold_corners():
    def cold(path):
        return float(re.search(r"^if \$temp < 0\n  option gmin=(\S+) ", path.read_text(), re.MULTILINE)[1])
    assert cold(RIVAL) >= 1e4 * cold(TOLERANCES)


@pytest.mark.parametrize("reference", ["1nA", "0", "1e-3"])
def test_garbled_reference_fails(reference, tmp_path):
    netlist = tmp_path / "twin.spice"
    netlist.write_text("* no twin arrays here\n")
    run = subprocess.run(["python3", "-m", "scapuf.tolerance", netlist, reference], cwd=ROOT, capture_output=True,
                         text=True)
    assert run.returncode != 0
    assert "reference" in run.stderr
