import re
import subprocess
from pathlib import Path

import pytest

from netlists import devices, extract

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "leakage.sp"
SCHEMATIC = ROOT / "cells" / "sca_unit.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def run_bench(netlist, folder, deck=DECK):
    run = subprocess.run(
        [ROOT / "benches" / "run_deck", deck, netlist, "ff", "85", "1.89", folder],
        capture_output=True, text=True)
    figures = {name: float(value) for name, value in FIGURE.findall(run.stdout)}
    return run, figures


def outcome(run, figures, figure, fails):
    if fails:
        assert run.returncode != 0
        assert figure not in figures
        return None
    assert run.returncode == 0, run.stdout + run.stderr
    return figures[figure]


def study_netlist(segments, path):
    run = subprocess.run(
        ["tclsh", ROOT / "benches" / "switch_study" / "netlist.tcl", str(segments), "0.18", "0.42"],
        capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    path.write_text(run.stdout)
    return path


# Planted shares are of the channel current at 0 V gate. The bench divides by
# that less what is left at -0.4 V, which raises each figure by about 0.015 %
# of itself, well inside the tolerances below.

@pytest.mark.parametrize("cell, low, high", [
    ("top_2.1_percent", 2.05, 2.15),
    ("top_1.9_percent", 1.85, 1.95),
])
def test_figure_either_side_of_limit(cell, low, high, tmp_path):
    run, figures = run_bench(CASES / f"{cell}.spice", tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert low < figures["off_ratio_pct"] < high


@pytest.mark.parametrize("cell, at_1mv", [
    ("top_3_percent_below_50mv", 3),
    ("top_3_percent_above_50mv", 1),
])
def test_worst_over_vds(cell, at_1mv, tmp_path):
    run, figures = run_bench(CASES / f"{cell}.spice", tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert figures["top_1mv_pct"] == pytest.approx(at_1mv, rel=0.03)
    assert figures["off_ratio_pct"] == pytest.approx(3, rel=0.03)


@pytest.mark.parametrize("cell, top, bot", [
    ("top_3_bot_1_percent", 3, 1),
    ("top_1_bot_3_percent", 1, 3),
])
def test_worst_over_ports(cell, top, bot, tmp_path):
    run, figures = run_bench(CASES / f"{cell}.spice", tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert figures["worst_top"] == pytest.approx(top, rel=0.03)
    assert figures["worst_bot"] == pytest.approx(bot, rel=0.03)
    assert figures["off_ratio_pct"] == pytest.approx(3, rel=0.03)


@pytest.mark.parametrize("deck, netlist", [
    ("benches/leakage.sp", "no_stochastic_device.spice"),
    ("benches/leakage.sp", "no_sca_unit.spice"),
    ("benches/leakage.sp", "garbled_device.spice"),
    ("benches/leakage.sp", "absent.spice"),
    ("tests/cases/missing_vector_in_let.sp", "top_2.1_percent.spice"),
    ("tests/cases/missing_vector_in_print.sp", "top_2.1_percent.spice"),
])
def test_bad_input_fails(deck, netlist, tmp_path):
    run, figures = run_bench(CASES / netlist, tmp_path, ROOT / deck)
    outcome(run, figures, "off_ratio_pct", fails=True)


def test_real_cell_agrees_with_hand_check(tmp_path):
    run, figures = run_bench(SCHEMATIC, tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert figures["hand_top_error_pct"] < 20
    assert figures["hand_bot_error_pct"] < 20
    assert 5 < figures["off_ratio_pct"] < 10


def test_schematic_matches_extraction(tmp_path):
    schematic = devices(SCHEMATIC, "sca_unit")
    assert schematic
    assert schematic == devices(extract("sca_unit", tmp_path), "sca_unit")


def test_extraction_check_sees_one_changed_area(tmp_path):
    changed = tmp_path / "sca_unit.spice"
    text, count = re.subn(r"\bad=[\d.]+", "ad=0.0600", SCHEMATIC.read_text(), count=1)
    assert count == 1
    changed.write_text(text)
    assert devices(changed, "sca_unit") != devices(extract("sca_unit", tmp_path / "extraction"), "sca_unit")


@pytest.mark.parametrize("gate_off, fails", [(-0.19, True), (-0.22, False)])
def test_residue_limit(gate_off, fails, tmp_path):
    deck = tmp_path / "leakage.sp"
    text, count = re.subn(r"let gate_off = \S+", f"let gate_off = {gate_off}", DECK.read_text())
    assert count == 1
    deck.write_text(text)
    run, figures = run_bench(SCHEMATIC, tmp_path / "run", deck)
    outcome(run, figures, "off_ratio_pct", fails)
    if not fails:
        assert 0.5 < figures["residue_pct"] < 1


def test_study_netlist_matches_schematic(tmp_path):
    assert devices(study_netlist(6, tmp_path / "cell.spice"), "sca_unit") == devices(SCHEMATIC, "sca_unit")


@pytest.mark.parametrize("netlist, fails", [
    (SCHEMATIC, False),
    (CASES / "no_stochastic_device.spice", True),
    (CASES / "garbled_device.spice", True),
])
def test_on_state_bench(netlist, fails, tmp_path):
    run, figures = run_bench(netlist, tmp_path, ROOT / "benches" / "switch_study" / "on_state.sp")
    on_junction = outcome(run, figures, "on_junction_pct", fails)
    if not fails:
        assert 60 < on_junction < 80


def test_on_state_grows_by_one_inner_node_per_segment(tmp_path):
    on_state = ROOT / "benches" / "switch_study" / "on_state.sp"
    figures = {}
    for segments in (6, 7):
        netlist = study_netlist(segments, tmp_path / f"cell_{segments}.spice")
        run, found = run_bench(netlist, tmp_path / f"run_{segments}", on_state)
        figures[segments] = outcome(run, found, "on_junction_pct", fails=False)

    run, found = run_bench(SCHEMATIC, tmp_path / "inner", CASES / "inner_node_junction.sp")
    inner = outcome(run, found, "inner_pct", fails=False)
    assert figures[7] - figures[6] == pytest.approx(inner, rel=0.05)


# Known miss: ngspice takes an unknown parameter on a subcircuit call without
# a word, so the device keeps its default length and the run looks clean. On
# a real cell the hand-check rows of the configuration fail instead.
@pytest.mark.xfail(strict=True, reason="ngspice ignores a misspelled instance parameter")
def test_misspelled_parameter_fails(tmp_path):
    run, figures = run_bench(CASES / "misspelled_length.spice", tmp_path)
    assert run.returncode != 0


def test_port_without_current_is_a_full_miss_of_the_hand_check(tmp_path):
    run, figures = run_bench(CASES / "top_2.1_percent.spice", tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert figures["bot_1mv_pct"] == 0
    assert figures["hand_bot_error_pct"] == 100
