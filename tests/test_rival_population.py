import subprocess
from pathlib import Path

import pytest

from scapuf.population import PopulationError, rival

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "benches" / "array_study"
# the population drew the extracted cell, whose device names the delvto file keeps
BIAS = ROOT / "build" / "extracted" / "sca_bias.spice"
SEEDS = ("1", "2")
CHALLENGES = ("0", "1", "2", "3")


def netlist(folder):
    path = folder / "netlist.spice"
    twin = subprocess.run(["tclsh", ROOT / "benches" / "array_study" / "twin.tcl", "64", "6"], capture_output=True,
                          text=True, check=True).stdout
    path.write_text((ROOT / "cells" / "sca_unit.spice").read_text() + twin)
    return path


# tt at the design current, which is its own reference, for two instances
def subset(folder, swap=None, garble=None):
    lines = []
    for line in (DATA / "rival_population.txt").read_text().splitlines():
        words = line.split()
        if line.startswith("#") or words[0] == "condition":
            lines.append(line)
        elif words[:2] == ["tt", "1e-9"] and words[2] in SEEDS and words[3] in CHALLENGES:
            if words[2] == swap:
                words[4], words[5] = words[5], words[4]
            if garble is not None and words[2] == garble:
                words[6] = words[6].replace("e", "x")
            lines.append(" ".join(words))
    outputs = folder / "outputs.txt"
    outputs.write_text("\n".join(lines) + "\n")
    delvto = folder / "delvto.txt"
    delvto.write_text("\n".join(line for line in (DATA / "rival_population_delvto.txt").read_text().splitlines()
                                if line.startswith("#") or line.split()[0] == "process"
                                or (line.split()[0] == "tt" and line.split()[1] in SEEDS)) + "\n")
    return outputs, delvto


def compare(folder, **edits):
    outputs, delvto = subset(folder, **edits)
    return rival(netlist(folder), BIAS, outputs, delvto)


def test_design_current_agrees_with_the_hand_model(tmp_path):
    lines = compare(tmp_path)
    row = next(line for line in lines if line.startswith("| 1 nA | tt |"))
    assert "0.0 % (0.0 %)" in row
    assert lines[-1].startswith("Worst instance: dV has the hand model's sign at 100 %")


# one instance's outputs swapped, the first and the last in the file
@pytest.mark.parametrize("seed", SEEDS)
def test_swapped_outputs_fail(seed, tmp_path):
    with pytest.raises(PopulationError, match=f"seed {seed}: dV has the hand model's sign"):
        compare(tmp_path, swap=seed)


def test_garbled_file_fails(tmp_path):
    with pytest.raises((PopulationError, ValueError)):
        compare(tmp_path, garble="2")


def test_missing_point_fails(tmp_path):
    outputs, delvto = subset(tmp_path)
    lines = outputs.read_text().splitlines()
    outputs.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(PopulationError, match="no point"):
        rival(netlist(tmp_path), BIAS, outputs, delvto)
