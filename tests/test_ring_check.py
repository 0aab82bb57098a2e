import os
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CHECK = ROOT / "layout" / "check" / "ring"
MAGICRC = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def draw(script, path, **values):
    environment = dict(os.environ, RING_CASE_GDS=str(path), **values)
    run = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, CASES / script],
        env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    # Magic exits 0 after a script error, so the GDS is the proof of a run
    assert path.is_file() and path.stat().st_size > 0, run.stdout + run.stderr
    assert "Error" not in run.stdout + run.stderr, run.stdout + run.stderr
    return path


def check(layout, tap="p", box="array_a", cell="ring_case"):
    run = subprocess.run([CHECK, layout, cell, box, tap], capture_output=True, text=True)
    lines = run.stdout.splitlines()
    assert len(lines) == 1, run.stdout + run.stderr
    return run.returncode, lines[0]


def gds_real(value):
    exponent = 64
    mantissa = value
    while mantissa < 1 / 16:
        mantissa *= 16
        exponent -= 1
    return struct.pack(">Q", (exponent << 56) | int(round(mantissa * 2**56)))


def gds_record(kind, data=b""):
    if len(data) % 2:
        data += b"\0"
    return struct.pack(">HH", len(data) + 4, kind) + data


def empty_cell_gds(path, cell):
    date = struct.pack(">12h", *([2024, 1, 1, 0, 0, 0] * 2))
    path.write_bytes(
        gds_record(0x0002, struct.pack(">h", 600))
        + gds_record(0x0102, date)
        + gds_record(0x0206, b"empty")
        + gds_record(0x0305, gds_real(1e-3) + gds_real(1e-9))
        + gds_record(0x0502, date)
        + gds_record(0x0606, cell.encode())
        + gds_record(0x0700)
        + gds_record(0x0400))
    return path


@pytest.fixture(scope="module")
def closed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("closed")
    return {tap: draw("ring_closed.tcl", folder / f"closed_{tap}.gds", RING_CASE_TYPE=tap)
            for tap in ("p", "n")}


@pytest.mark.parametrize("tap", ["p", "n"])
def test_closed_ring_passes(closed, tap):
    assert check(closed[tap], tap) == (0, f"ring: closed {tap}-tap ring around array_a")


@pytest.mark.parametrize("drawn, asked", [("p", "n"), ("n", "p")])
def test_ring_of_other_type_fails(closed, drawn, asked):
    assert check(closed[drawn], asked) == (
        1, f"ring: FAIL the ring around array_a is {drawn}-tap, not {asked}-tap")


# one grid step, and the diffusion spacing that a side stopping short of its
# corner would keep
@pytest.mark.parametrize("slot", ["0.005", "0.27"])
def test_open_ring_fails(tmp_path, slot):
    layout = draw("ring_open.tcl", tmp_path / "open.gds", RING_CASE_SLOT=slot)
    assert check(layout) == (1, "ring: FAIL no closed p-tap ring around array_a")


def test_corner_leak_fails(tmp_path):
    layout = draw("ring_corner.tcl", tmp_path / "corner.gds")
    assert check(layout) == (1, "ring: FAIL no closed p-tap ring around array_a")


def test_ring_beside_box_fails(tmp_path):
    layout = draw("ring_beside.tcl", tmp_path / "beside.gds")
    assert check(layout) == (1, "ring: FAIL no closed p-tap ring around array_a")


def test_unknown_box_fails(closed):
    assert check(closed["p"], box="array_b") == (1, "ring: FAIL no instance array_b in ring_case")


def test_missing_cell_fails(closed):
    code, line = check(closed["p"], cell="ring_other")
    assert code == 1
    assert line.startswith("ring: FAIL no cell ring_other in ")


def test_bad_type_fails(closed):
    assert check(closed["p"], "x") == (1, "ring: FAIL tap type must be p or n, not 'x'")


def test_missing_file_fails(tmp_path):
    layout = tmp_path / "none.gds"
    assert check(layout) == (1, f"ring: FAIL cannot read {layout}")


def test_garbled_file_fails():
    code, line = check(CASES / "ring_garbled.txt")
    assert code == 1
    assert line.startswith("ring: FAIL ")
    assert "is not read whole" in line


def test_empty_cell_fails(tmp_path):
    layout = empty_cell_gds(tmp_path / "empty.gds", "ring_case")
    code, line = check(layout)
    assert code == 1
    assert line.startswith("ring: FAIL ")
    assert "empty" in line
