import re
import subprocess
from pathlib import Path

import pytest

from netlists import devices, extract

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "footer_leakage.sp"
SCHEMATIC = ROOT / "cells" / "sca_footer.spice"
PLANTED = CASES / "footer_planted.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
CORNERS = {"ff_hot": ("ff", "85", "1.89"), "tt": ("tt", "27", "1.8")}


def run_bench(netlist, folder, corner="ff_hot"):
    run = subprocess.run(
        [ROOT / "benches" / "run_deck", DECK, netlist, *CORNERS[corner], folder],
        capture_output=True, text=True)
    figures = {name: float(value) for name, value in FIGURE.findall(run.stdout)}
    return run, figures


def planted(tmp_path, **values):
    text = PLANTED.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    path = tmp_path / "sca_footer.spice"
    path.write_text(text)
    return path


def figures_of(netlist, tmp_path):
    run, figures = run_bench(netlist, tmp_path / "run")
    assert run.returncode == 0, run.stdout + run.stderr
    return figures


# the footer_leakage row of the configuration holds 50 %
@pytest.mark.parametrize("share, low, high", [(0.505, 50.45, 50.55), (0.495, 49.45, 49.55)])
def test_share_either_side_of_the_row(share, low, high, tmp_path):
    figures = figures_of(planted(tmp_path, share_low=share, share_high=share), tmp_path)
    assert low < figures["worst_pct"] < high


@pytest.mark.parametrize("share_low, share_high", [(0.4, 0.2), (0.2, 0.4)])
def test_worst_over_the_sweep_in_both_orders(share_low, share_high, tmp_path):
    figures = figures_of(planted(tmp_path, share_low=share_low, share_high=share_high), tmp_path)
    assert figures["worst_pct"] == pytest.approx(40, rel=1e-3)
    assert figures["at_100mv_pct"] == pytest.approx(100 * share_high, rel=1e-3)


@pytest.mark.parametrize("r0, r3", [(3e4, 1e4), (1e4, 3e4)])
def test_largest_on_resistance_in_both_orders(r0, r3, tmp_path):
    figures = figures_of(planted(tmp_path, r0=r0, r3=r3), tmp_path)
    assert figures["on_ohm"] == pytest.approx(3e4, rel=1e-3)


# the footer_on_resistance row of the configuration holds 1 Mohm
@pytest.mark.parametrize("resistance", [1.01e6, 0.99e6])
def test_on_resistance_either_side_of_the_row(resistance, tmp_path):
    figures = figures_of(planted(tmp_path, r1=resistance), tmp_path)
    assert figures["on_ohm"] == pytest.approx(resistance, rel=1e-3)


@pytest.mark.parametrize("level, fails", [(1.1e-3, True), (0.9e-3, False)])
def test_nand_output_limit(level, fails, tmp_path):
    run, figures = run_bench(planted(tmp_path, nand_level=level), tmp_path / "run")
    if fails:
        assert run.returncode != 0
        assert "worst_pct" not in figures
    else:
        assert run.returncode == 0, run.stdout + run.stderr
        assert figures["nand_mv"] == pytest.approx(0.9, rel=1e-3)


def garbled(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(PLANTED.read_text().replace("xcopy copycol", "xcopy copycol w=", 1))
    return path


@pytest.mark.parametrize("netlist", [
    lambda tmp_path: CASES / "no_sca_unit.spice",
    garbled,
    lambda tmp_path: tmp_path / "absent.spice",
])
def test_bad_input_fails(netlist, tmp_path):
    run, figures = run_bench(netlist(tmp_path), tmp_path / "run")
    assert run.returncode != 0
    assert "worst_pct" not in figures


def test_schematic_matches_extraction(tmp_path):
    schematic = devices(SCHEMATIC, "sca_footer")
    assert sum(schematic.values()) == 14
    assert schematic == devices(extract("sca_footer", tmp_path), "sca_footer")


# second simulation: the hand-written schematic against the extracted cell
@pytest.mark.parametrize("corner, low, high", [("ff_hot", 40, 50), ("tt", 28, 38)])
def test_schematic_agrees_with_extraction(corner, low, high, tmp_path):
    results = {}
    for name, netlist in (("schematic", SCHEMATIC), ("extracted", extract("sca_footer", tmp_path / "extraction"))):
        run, figures = run_bench(netlist, tmp_path / name, corner)
        assert run.returncode == 0, run.stdout + run.stderr
        results[name] = figures
    assert low < results["extracted"]["worst_pct"] < high
    assert results["schematic"]["worst_pct"] == pytest.approx(results["extracted"]["worst_pct"], rel=0.01)
    assert results["extracted"]["on_ohm"] < 1e5


def study_netlist(arguments):
    return subprocess.run(
        ["tclsh", ROOT / "benches" / "footer_study" / "netlist.tcl", *arguments],
        capture_output=True, text=True)


def test_study_netlist_matches_schematic(tmp_path):
    run = study_netlist(["6", "0.18"])
    assert run.returncode == 0, run.stderr
    path = tmp_path / "sca_footer.spice"
    path.write_text(run.stdout)
    assert devices(path, "sca_footer") == devices(SCHEMATIC, "sca_footer")


@pytest.mark.parametrize("arguments", [["0", "0.18"], ["six", "0.18"], ["6", "long"], ["6"]])
def test_study_netlist_refuses_bad_arguments(arguments):
    run = study_netlist(arguments)
    assert run.returncode != 0
    assert ".subckt" not in run.stdout
