import os
import subprocess
from pathlib import Path

import pytest

from test_ring_check import empty_cell_gds

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CHECK = ROOT / "layout" / "check" / "dummies"
MAGICRC = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

# lower left corners of the first and second strip as drawn along x
FIRST = "0.000 0.485"
SECOND = "0.000 2.485"


def draw(path, strips, direction="x", diffusion="n"):
    environment = dict(os.environ, DUMMY_CASE_GDS=str(path), DUMMY_CASE_STRIPS=strips,
                       DUMMY_CASE_DIRECTION=direction, DUMMY_CASE_TYPE=diffusion)
    run = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, CASES / "dummy_strips.tcl"],
        env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    # Magic exits 0 after a script error, so the GDS is the proof of a run
    assert path.is_file() and path.stat().st_size > 0, run.stdout + run.stderr
    assert "Error" not in run.stdout + run.stderr, run.stdout + run.stderr
    return path


def check(layout, cell="dummy_case", environment=None):
    run = subprocess.run([CHECK, layout, cell], capture_output=True, text=True, env=environment)
    lines = run.stdout.splitlines()
    assert len(lines) == 1, run.stdout + run.stderr
    return run.returncode, lines[0]


def judge(tmp_path, strips, **options):
    return check(draw(tmp_path / "case.gds", strips, **options))


def passes(count=1):
    return 0, f"dummies: {count} strips of dummy_case end in dummies"


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("clean") / "clean.gds", "{D A A D}")


def test_clean_strip_passes(clean):
    assert check(clean) == passes()


def test_strip_along_y_passes(tmp_path):
    assert judge(tmp_path, "{D A A D}", direction="y", diffusion="p") == passes()


# Turned clockwise, the left end of a drawn strip becomes its top end
@pytest.mark.parametrize("strips, direction, corner, end", [
    ("{A A D}", "x", FIRST, "left"),
    ("{D A A}", "x", FIRST, "right"),
    ("{A A D}", "y", "0.485 0.000", "top"),
    ("{D A A}", "y", "0.485 0.000", "bottom"),
])
def test_missing_dummy_fails(tmp_path, strips, direction, corner, end):
    code, line = judge(tmp_path, strips, direction=direction)
    assert code == 1
    assert line.startswith(f"dummies: FAIL strip at {corner} um, {end} end: no dummy, drain and source not shorted")


# G shorts the dummy's sides but gives its gate a net of its own, which holds
# it neither on its body nor at Vgs = 0
@pytest.mark.parametrize("strips, end", [("{G A A D}", "left"), ("{D A A G}", "right"),
                                         ("{D D G}", "right"), ("{G D}", "left")])
def test_dummy_gate_on_its_own_net_fails(tmp_path, strips, end):
    code, line = judge(tmp_path, strips)
    assert code == 1
    assert line.startswith(f"dummies: FAIL strip at {FIRST} um, {end} end: dummy gate on ")
    assert ", neither its body " in line


def test_lone_dummy_with_its_gate_on_its_own_net_fails(tmp_path):
    code, line = judge(tmp_path, "{G}")
    assert code == 1
    assert line.startswith(f"dummies: FAIL strip at {FIRST} um, only gate: dummy gate on ")


# O leaves the dummy's outer side open, L joins both sides by a label name only
@pytest.mark.parametrize("strips, end", [("{O A A D}", "left"), ("{D A A O}", "right"), ("{L A A D}", "left")])
def test_dummy_not_shorted_fails(tmp_path, strips, end):
    code, line = judge(tmp_path, strips)
    assert code == 1
    assert line.startswith(f"dummies: FAIL strip at {FIRST} um, {end} end: no dummy, drain and source not shorted")


@pytest.mark.parametrize("strips, end, space, pitch", [
    ("{D 0.345 A A D}", "left", "0.345", "0.340"),
    ("{D A A 0.335 D}", "right", "0.335", "0.340"),
    ("{D 0.4 A 0.4 A 0.405 D}", "right", "0.405", "0.400"),
    ("{D 0.4 A 0.4 A A D}", "left", "0.400", "0.340"),
    ("{D 0.345 A D}", "left", "0.345", "0.340"),
])
def test_dummy_off_pitch_fails(tmp_path, strips, end, space, pitch):
    assert judge(tmp_path, strips) == (
        1, f"dummies: FAIL strip at {FIRST} um, {end} end: dummy at wrong pitch, "
           f"{space} um from its neighbour against {pitch} um")


# the pitch is the least spacing between inner gates, wherever it lies
@pytest.mark.parametrize("strips", ["{D 0.4 A 0.4 A 0.4 D}", "{D A 0.4 A A D}", "{D A A 0.4 A D}"])
def test_dummy_at_pitch_passes(tmp_path, strips):
    assert judge(tmp_path, strips) == passes()


@pytest.mark.xfail(strict=True, reason="a strip with one inner gate has no pitch of its own, "
                   "so dummies off by the same step at both ends pass")
def test_lone_inner_gate_off_pitch_fails(tmp_path):
    code, line = judge(tmp_path, "{D 0.345 A 0.345 D}")
    assert code == 1


@pytest.mark.parametrize("strips, end, length, others", [
    ("{D:0.155 A A D}", "left", "0.155", "0.150"),
    ("{D:0.18 A:0.18 A:0.18 D:0.175}", "right", "0.175", "0.180"),
])
def test_dummy_of_other_length_fails(tmp_path, strips, end, length, others):
    assert judge(tmp_path, strips) == (
        1, f"dummies: FAIL strip at {FIRST} um, {end} end: dummy of wrong length, {length} um against {others} um")


@pytest.mark.parametrize("strips, corner", [("{D A A D} {A A D}", SECOND), ("{A A D} {D A A D}", FIRST)])
def test_one_strip_without_dummy_fails(tmp_path, strips, corner):
    code, line = judge(tmp_path, strips)
    assert code == 1
    assert line.startswith(f"dummies: FAIL strip at {corner} um, left end: no dummy")


def test_two_clean_strips_pass(tmp_path):
    assert judge(tmp_path, "{D A A D} {D A D}") == passes(2)


@pytest.mark.parametrize("strips", ["{D D D}", "{D}"])
def test_strip_of_dummies_passes(tmp_path, strips):
    assert judge(tmp_path, strips) == passes()


def test_lone_gate_fails(tmp_path):
    code, line = judge(tmp_path, "{A}")
    assert code == 1
    assert line.startswith("dummies: FAIL strip at 0.000 0.130 um, only gate: no dummy")


def test_cell_without_transistor_fails(tmp_path):
    assert judge(tmp_path, "{}") == (1, "dummies: FAIL cell dummy_case holds no transistor")


def test_unknown_cell_fails(clean):
    assert check(clean, "dummy_other") == (1, f"dummies: FAIL no cell dummy_other in {clean}")


def test_empty_cell_fails(tmp_path):
    layout = empty_cell_gds(tmp_path / "empty.gds", "dummy_case")
    assert check(layout) == (1, f"dummies: FAIL cell dummy_case in {layout} is empty")


def test_missing_file_fails(tmp_path):
    layout = tmp_path / "none.gds"
    assert check(layout) == (1, f"dummies: FAIL cannot read {layout}")


def test_garbled_file_fails():
    code, line = check(CASES / "ring_garbled.txt")
    assert code == 1
    assert line.startswith(f"dummies: FAIL {CASES / 'ring_garbled.txt'} is not read whole")


def test_truncated_file_fails(clean, tmp_path):
    layout = tmp_path / "truncated.gds"
    layout.write_bytes(clean.read_bytes()[:-40])
    code, line = check(layout)
    assert code == 1
    assert line.startswith(f"dummies: FAIL {layout} is not read whole")


def test_magic_without_result_fails(clean, tmp_path):
    fake = tmp_path / "magic"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    environment = dict(os.environ, PATH=f"{tmp_path}:{os.environ['PATH']}")
    assert check(clean, environment=environment) == (1, "dummies: FAIL magic wrote no result")


@pytest.mark.parametrize("cell, strips", [
    ("sca_ccpair", 2), ("sca_ccpair_half", 2), ("sca_ccpair_n", 2),
    ("sca_latchpair", 2), ("sca_latchpair_p", 2), ("sca_regen", 4),
])
def test_pair_cells_end_in_dummies(cell, strips):
    layout = ROOT / "build" / "gds" / f"{cell}.gds"
    assert layout.is_file(), f"{layout} is missing: run make"
    assert check(layout, cell) == (0, f"dummies: {strips} strips of {cell} end in dummies")
