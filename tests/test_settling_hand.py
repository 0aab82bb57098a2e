import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scapuf.fit import read_parameters
from scapuf.model import read_netlist
from scapuf.settling import BAND, SettlingError, hand_settling, settling_time
from scapuf.study import CONDITIONS, TOP, read_challenges

ROOT = Path(__file__).resolve().parent.parent
WORDS = read_challenges()[:2]


def two_nodes(capacitance, conductance):
    return np.diag(conductance), np.array(capacitance)


def test_single_rc_decays_as_closed_form():
    jacobian, capacitance = two_nodes([100e-15, 100e-15], [20e-9, 20e-9])
    seconds = settling_time(jacobian, capacitance, [0.05, 0.0], [0, 1])
    assert seconds == pytest.approx(5e-6 * math.log(0.05 / BAND), rel=1e-9)


@pytest.mark.parametrize("slower", [0, 1])
def test_slower_output_sets_the_time(slower):
    conductance = [20e-9, 20e-9]
    conductance[1 - slower] = 80e-9
    jacobian, capacitance = two_nodes([100e-15, 100e-15], conductance)
    displacement = [0.02, 0.02]
    displacement[slower] = 0.01
    seconds = settling_time(jacobian, capacitance, displacement, [0, 1])
    assert seconds == pytest.approx(5e-6 * math.log(0.01 / BAND), rel=1e-9)


def test_difference_counts_where_both_outputs_lie_in_the_band():
    jacobian, capacitance = two_nodes([100e-15, 100e-15], [20e-9, 20e-9])
    seconds = settling_time(jacobian, capacitance, [0.0008, -0.0008], [0, 1])
    assert seconds == pytest.approx(5e-6 * math.log(0.0016 / BAND), rel=1e-9)


def test_a_transition_that_never_settles_fails():
    jacobian, capacitance = two_nodes([100e-15, 100e-15], [1e-22, 20e-9])
    with pytest.raises(SettlingError, match="still outside"):
        settling_time(jacobian, capacitance, [0.05, 0.0], [0, 1])


@pytest.fixture(scope="module")
def twin():
    text = subprocess.run(["tclsh", ROOT / "benches" / "array_study" / "twin.tcl", "64", "6"],
                          capture_output=True, text=True, check=True).stdout
    return read_netlist((ROOT / "cells" / "sca_unit.spice").read_text() + text, TOP)


def test_twin_arrays_settle_faster_with_the_rival_gate(twin):
    corner_name, vdd = CONDITIONS["tt"]
    corner = read_parameters()[corner_name]
    capacitances = {"outa": 100e-15, "outb": 100e-15}
    rival = hand_settling(twin, corner, vdd, 0.4, *WORDS, capacitances)
    grounded = hand_settling(twin, corner, vdd, 0.0, *WORDS, capacitances)
    assert 1e-6 < rival < 1e-4
    assert grounded > 100 * rival


def test_a_word_onto_itself_has_no_figure(twin):
    corner_name, vdd = CONDITIONS["tt"]
    with pytest.raises(SettlingError, match="within the"):
        hand_settling(twin, read_parameters()[corner_name], vdd, 0.4, WORDS[0], WORDS[0],
                      {"outa": 100e-15, "outb": 100e-15})


@pytest.mark.parametrize("arguments, complaint", [
    (["tt", "0.4", WORDS[0][:15], WORDS[1], "1e-13", "1e-13"], "16 bits"),
    (["tt", "0.4", WORDS[0], WORDS[1], "-1e-13", "1e-13"], "not positive"),
    (["typical", "0.4", WORDS[0], WORDS[1], "1e-13", "1e-13"], "unknown condition"),
])
def test_bad_arguments_fail(arguments, complaint):
    run = subprocess.run([sys.executable, "-m", "scapuf.settling", *arguments], cwd=ROOT, capture_output=True,
                         text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert run.returncode != 0
    assert run.stdout == ""
    assert complaint in run.stderr
