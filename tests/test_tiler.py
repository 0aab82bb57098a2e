import os
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tests" / "cases" / "tile_array.tcl"
UNIT = ROOT / "build" / "gds" / "sca_unit.gds"
MAGICRC = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def tile(folder, arguments, layout=UNIT, shift=""):
    environment = dict(os.environ, TILE_GDS=str(layout), TILE_RESULT=str(folder / "result.txt"),
                       TILE_ARGUMENTS=arguments, TILE_SHIFT=shift)
    run = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, SCRIPT],
        cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    result = folder / "result.txt"
    assert result.is_file(), run.stdout + run.stderr
    return parse(result)


def parse(path):
    found = {"instances": {}, "done": False, "error": None}
    for line in path.read_text().splitlines():
        word, _, rest = line.partition(" ")
        if word in ("abutment", "extent"):
            found[word] = [float(value) for value in rest.split()]
        elif word == "instance":
            name, x, y, orientation, *box = rest.split()
            found["instances"][name] = ((float(x), float(y)), orientation, [float(value) for value in box])
        elif word == "done":
            found["done"] = True
        elif word == "error":
            found["error"] = rest
        else:
            raise AssertionError(f"unparsed line in {path}: {line}")
    return found


def finished(found):
    assert found["error"] is None, found["error"]
    assert found["done"]
    return found


def abutment_misses(found, rows, columns, mirror=()):
    """Instances whose bounding box, as Magic reports it, is not where the
    cell's extent lands when its abutment box sits at the pitch."""
    ax0, ay0, ax1, ay1 = found["abutment"]
    ex0, ey0, ex1, ey1 = found["extent"]
    pitch_x, pitch_y = ax1 - ax0, ay1 - ay0
    misses = []
    expected_names = set()
    for row in range(rows):
        for column in range(columns):
            name = f"sca_unit_row{row}_column{column}"
            expected_names.add(name)
            about_x = "rows" in mirror and row % 2 == 1
            about_y = "columns" in mirror and column % 2 == 1
            orientation = {(0, 0): "0", (1, 0): "v", (0, 1): "h", (1, 1): "180"}[about_x, about_y]
            x, y = column * pitch_x, row * pitch_y
            if about_y:
                box_x = (x + ax1 - ex1, x + ax1 - ex0)
            else:
                box_x = (x - ax0 + ex0, x - ax0 + ex1)
            if about_x:
                box_y = (y + ay1 - ey1, y + ay1 - ey0)
            else:
                box_y = (y - ay0 + ey0, y - ay0 + ey1)
            expected = (box_x[0], box_y[0], box_x[1], box_y[1])
            if name not in found["instances"]:
                misses.append(f"{name} missing")
                continue
            place, placed_orientation, box = found["instances"][name]
            if placed_orientation != orientation:
                misses.append(f"{name} is {placed_orientation}, not {orientation}")
            if any(abs(a - b) > 1e-6 for a, b in zip(place, (x, y))):
                misses.append(f"{name} returned at {place}, not {(x, y)}")
            if any(abs(a - b) > 1e-6 for a, b in zip(box, expected)):
                misses.append(f"{name} box {box}, expected {expected}")
    misses += [f"{name} unexpected" for name in set(found["instances"]) - expected_names]
    return misses


def strip_boundary(source, target):
    """Copy of a GDS file without its 235/4 boundary shapes."""
    data = source.read_bytes()
    kept, element, at = [], None, 0
    while at < len(data):
        length, kind = struct.unpack(">HH", data[at:at + 4])
        if length < 4:
            break
        record = data[at:at + length]
        at += length
        if kind == 0x0800:
            element = [record]
            continue
        if element is not None:
            element.append(record)
            if kind == 0x1100:
                layers = [struct.unpack(">h", part[4:6])[0] for part in element if part[2:4] in (b"\x0d\x02", b"\x0e\x02")]
                if layers != [235, 4]:
                    kept.extend(element)
                element = None
            continue
        kept.append(record)
    target.write_bytes(b"".join(kept))
    return target


@pytest.fixture(scope="module")
def unit():
    # built by make; a missing layout fails here rather than skipping
    assert UNIT.is_file(), f"{UNIT} is missing: run make"
    return UNIT


@pytest.mark.parametrize("mirror", [(), ("rows", "columns")])
def test_array_is_abutted(unit, mirror, tmp_path):
    option = f" -mirror {{{' '.join(mirror)}}}" if mirror else ""
    found = finished(tile(tmp_path, "sca_unit 4 4" + option))

    # the abutment box is the property read back from GDS, not the extent
    assert found["abutment"] != found["extent"]
    ax0, ay0, ax1, ay1 = found["abutment"]
    ex0, ey0, ex1, ey1 = found["extent"]
    assert ax0 < ex0 and ay0 < ey0 and ax1 > ex1 and ay1 > ey1

    assert abutment_misses(found, 4, 4, mirror) == []


def test_row_overlap_of_one_step_is_caught(unit, tmp_path):
    # Rows keep every spacing after a one-step overlap, so signoff's DRC and
    # LVS pass it; only this check sees it.
    found = finished(tile(tmp_path, "sca_unit 4 4", shift="sca_unit_row1_column0 0 -0.005"))
    misses = abutment_misses(found, 4, 4)
    assert len(misses) == 1 and misses[0].startswith("sca_unit_row1_column0 box")


def test_bounding_box_fallback(unit, tmp_path):
    # without its abutment box the cell abuts on its extent
    bare = strip_boundary(unit, tmp_path / "bare.gds")
    found = finished(tile(tmp_path, "sca_unit 1 2", layout=bare))
    assert found["abutment"] == found["extent"]
    assert abutment_misses(found, 1, 2) == []


@pytest.mark.parametrize("arguments, message", [
    ("sca_unit 0 4", "rows must be a whole number of at least 1, not '0'"),
    ("sca_unit 4 0", "columns must be a whole number of at least 1, not '0'"),
    ("sca_unit -1 4", "rows must be"),
    ("sca_unit 2.5 4", "rows must be"),
    ("nocell 4 4", "cell 'nocell' is not loaded"),
    ("sca_unit 4 4 -mirror diagonal", "-mirror takes rows and columns, not 'diagonal'"),
    ("sca_unit 4 4 -spin 1", "unknown option '-spin'"),
    ("sca_unit 4 4 -mirror", "option '-mirror' has no value"),
    ("sca_unit 4 4 -origin 1", "-origin takes x and y"),
])
def test_argument_errors(unit, arguments, message, tmp_path):
    found = tile(tmp_path, arguments)
    assert not found["done"]
    assert found["error"] is not None and message in found["error"]
    assert found["instances"] == {}


def test_missing_layout_fails(tmp_path):
    found = tile(tmp_path, "sca_unit 4 4", layout=tmp_path / "absent.gds")
    assert not found["done"]
    assert "no layout" in found["error"]


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n" * 8)
    found = tile(tmp_path, "sca_unit 4 4", layout=garbled)
    assert not found["done"]
    assert "cell 'sca_unit' is not loaded" in found["error"]
