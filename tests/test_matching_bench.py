import re
import subprocess
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "matching.sp"
STUDY = ROOT / "studies" / "pfet_matching"
PAIRS = {"xpair": ROOT / "cells" / "sca_ccpair.spice",
         "xhalf": ROOT / "cells" / "sca_ccpair_half.spice"}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
MODEL = "sky130_fd_pr__pfet_01v8"


def fingers(schematic, gate):
    """Instance names of the fingers whose gate is on the given port."""
    names = []
    for line in schematic.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == MODEL and words[2] == gate:
            names.append(words[0])
    assert names, f"no finger on {gate} in {schematic}"
    return names


def shifted_deck(tmp_path, shifts):
    """The matching deck with delvto of every finger of the named sides
    raised by the given volts, a pfet's shift towards a stronger device."""
    lines = []
    for (pair, gate), volts in shifts.items():
        for name in fingers(PAIRS[pair], gate):
            device = f"@m.{pair}.{name}.m{MODEL}[delvto]"
            lines += [f"let base = {device}", f"let shifted = base + {volts}",
                      f"alter {device} = $&shifted"]
    text, count = re.subn(r"^\.control$", "\n".join([".control", *lines]), DECK.read_text(), flags=re.MULTILINE)
    assert count == 1
    path = tmp_path / "matching.sp"
    path.write_text(text)
    return path


def run_bench(deck, tmp_path, netlist=None):
    if netlist is None:
        netlist = tmp_path / "pairs.spice"
        netlist.write_text("".join(path.read_text() for path in PAIRS.values()))
    run = subprocess.run(
        [ROOT / "benches" / "run_deck", deck, netlist, "tt", "27", "1.71", tmp_path / "run"],
        capture_output=True, text=True)
    return run, {name: float(value) for name, value in FIGURE.findall(run.stdout)}


# A shift of B's threshold by d moves the balance of a pair by d, and a
# shift of A by -d; the two pairs carry different shifts so that a swap of
# their figures shows.
@pytest.mark.parametrize("shifts, pair_mv, half_mv", [
    ({("xpair", "gb"): 0.005, ("xhalf", "ga"): 0.006}, 5.0, -6.0),
    ({("xpair", "ga"): 0.005, ("xhalf", "gb"): 0.002}, -5.0, 2.0),
])
def test_known_shift_gives_its_offset(shifts, pair_mv, half_mv, tmp_path):
    run, figures = run_bench(shifted_deck(tmp_path, shifts), tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert figures["vos_mv"] == pytest.approx(pair_mv, abs=0.2)
    assert figures["vos_half_mv"] == pytest.approx(half_mv, abs=0.2)


def test_offset_beyond_the_sweep_fails(tmp_path):
    run, figures = run_bench(shifted_deck(tmp_path, {("xhalf", "gb"): 0.07}), tmp_path)
    assert run.returncode != 0
    assert "vos_half_mv" not in figures


def test_netlist_without_the_pair_fails(tmp_path):
    netlist = tmp_path / "half.spice"
    netlist.write_text(PAIRS["xhalf"].read_text())
    run, figures = run_bench(DECK, tmp_path, netlist)
    assert run.returncode != 0
    assert "vos_mv" not in figures


def study_pairs(log, count):
    return subprocess.run(["awk", "-v", f"count={count}", "-f", STUDY / "pairs.awk", log],
                          capture_output=True, text=True)


# The study's offsets against the hand offset of the same pairs, the mean
# delvto of B's fingers less A's, at one geometry
def test_study_offsets_follow_the_hand_offset(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(subprocess.run(["tclsh", STUDY / "deck.tcl", "1", "2.0", "0.5", "2", "40"],
                                   capture_output=True, text=True, check=True).stdout)
    empty = tmp_path / "empty.spice"
    empty.write_text("* no netlist beyond the deck\n")
    run = subprocess.run([ROOT / "benches" / "run_deck", deck, empty, "tt_mm", "27", "1.71", tmp_path / "run"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr
    pairs = study_pairs(tmp_path / "run" / "run.log", 40)
    assert pairs.returncode == 0, pairs.stderr
    offset, hand = numpy.loadtxt(pairs.stdout.splitlines(), usecols=(1, 2), unpack=True)
    assert len(offset) == 40
    assert numpy.corrcoef(offset, hand)[0, 1] > 0.95
    assert numpy.std(offset) == pytest.approx(numpy.std(hand), rel=0.15)


def test_study_reader_fails_on_a_missing_pair(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vos1                =  1.0e-03\n"
                   "@m.xa1_1.msky130_fd_pr__pfet_01v8[delvto] = 1.0e-03\n"
                   "@m.xb1_1.msky130_fd_pr__pfet_01v8[delvto] = 2.0e-03\n")
    assert study_pairs(log, 1).stdout.split() == ["1", "1.0000", "1.0000"]
    assert study_pairs(log, 2).returncode != 0


def test_study_reader_fails_on_a_garbled_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vos1                =  1.0e-0x3\n")
    assert study_pairs(log, 1).returncode != 0


def pelgrom_fit(table, areas="1 16", check="4"):
    return subprocess.run(["awk", "-v", "width=2.0", "-v", "gate_length=0.5", "-v", "corner=tt_low",
                           "-v", f"areas={areas}", "-v", f"check={check}", "-f", STUDY / "fit.awk", table],
                          capture_output=True, text=True)


def table_row(area, sigma, width="2.0", corner="tt_low"):
    return f"| {width} | 0.5 | 1 | {area:.3f} | {corner} | {sigma:.2f} | 1.00 | 0.999 | 1.00 |\n"


# sigma = 8 / root(area) at 1 and 16 um2 fits 8 mV um exactly; the 4 um2 row
# reads 10 % high, and rows of another width or corner must not enter
def test_pelgrom_fit_of_a_known_table(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| W (um) | L (um) |\n|---|---|\n" + table_row(1, 8.0) + table_row(16, 2.0)
                     + table_row(4, 4.4) + table_row(4, 9.9, width="4.0") + table_row(1, 20.0, corner="ss_hot"))
    fit = pelgrom_fit(table)
    assert fit.returncode == 0, fit.stderr
    assert fit.stdout.split("|")[1:6] == [" tt_low ", " 8.00 ", " 4.00 ", " 4.40 ", " +10.0 "]


def test_pelgrom_fit_weighs_both_areas(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(table_row(1, 8.0) + table_row(16, 3.0) + table_row(4, 4.0))
    first = pelgrom_fit(table).stdout.split("|")[2]
    reversed_table = tmp_path / "reversed.md"
    reversed_table.write_text(table_row(16, 3.0) + table_row(1, 8.0) + table_row(4, 4.0))
    assert pelgrom_fit(reversed_table).stdout.split("|")[2] == first == " 8.24 "


@pytest.mark.parametrize("text", [table_row(1, 8.0) + table_row(4, 4.0),
                                  table_row(1, 8.0) + table_row(16, 2.0),
                                  table_row(1, 8.0) + table_row(16, 2.0).replace("2.00", "2.0x") + table_row(4, 4.0),
                                  table_row(1, 8.0) + "| 2.0 | 0.5 | 16.000 | tt_low | 2.00 |\n" + table_row(4, 4.0)])
def test_pelgrom_fit_fails_on_a_missing_or_garbled_row(text, tmp_path):
    table = tmp_path / "table.md"
    table.write_text(text)
    fit = pelgrom_fit(table)
    assert fit.returncode != 0
    assert fit.stdout == ""


def test_pelgrom_fit_fails_on_a_missing_table(tmp_path):
    assert pelgrom_fit(tmp_path / "none.md").returncode != 0
