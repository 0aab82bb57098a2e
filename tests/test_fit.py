import math

import numpy as np
import pytest

from scapuf import fit

DATA = fit.DATA


def test_committed_parameters_come_from_the_committed_sweeps(tmp_path):
    committed = fit.read_parameters()
    for name in fit.CORNERS:
        corner, errors = fit.fit_corner(name, DATA / f"{name}.txt")
        for geometry in ("minimum", "segment"):
            refitted, stored = getattr(corner, geometry), getattr(committed[name], geometry)
            assert refitted.threshold == pytest.approx(stored.threshold, abs=1e-5)
            assert refitted.slope == pytest.approx(stored.slope, rel=1e-4)
            assert np.max(fit.percent(errors[geometry])) < 10
        assert corner.junction.area == pytest.approx(committed[name].junction.area, rel=1e-4)


def test_fit_reproduces_subthreshold_slope_of_the_sweep():
    # hand calculation: the gate sweep at 0.05 V gives S from two points a decade apart
    sweeps = fit.read_sweeps(DATA / "tt.txt")
    table = sweeps["gate_0.05"]
    gate, current = table["v(g)"], table["i(vs)"]
    low, high = np.argmin(np.abs(gate + 0.1)), np.argmin(np.abs(gate - 0.1))
    measured = (gate[high] - gate[low]) / math.log10(current[high] / current[low])
    channel = fit.read_parameters()["tt"].minimum
    assert 1000 * measured == pytest.approx(1000 * channel.slope * (1 + 0.05 * channel.slope_drain), abs=1.5)


def write_sweeps(tmp_path, edit):
    text = (DATA / "tt.txt").read_text()
    path = tmp_path / "tt.txt"
    path.write_text(edit(text))
    return path


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("# sweep junction", "# sweep unknown"),
    lambda text: text.replace("2.0000000000e-03", "2.0O00000000e-03", 1),
    lambda text: text.replace("\n", " extra\n", 40),
    lambda text: "",
    lambda text: text.split("# sweep drain")[0],
])
def test_garbled_sweep_fails(edit, tmp_path):
    with pytest.raises(fit.FitError):
        fit.fit_corner("tt", write_sweeps(tmp_path, edit))


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_sweeps(tmp_path / "absent.txt")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(" minimum ", " minimal ", 1),
    lambda text: "\n".join(line for line in text.splitlines() if " junction " not in line),
    lambda text: text.replace("e-01", "e-0x", 1),
])
def test_garbled_parameters_fail(edit, tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text(edit(fit.PARAMETERS.read_text()))
    with pytest.raises(fit.FitError):
        fit.read_parameters(path)
