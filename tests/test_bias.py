import os
import re
import shutil
import subprocess
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import cores
from netlists import junctions, transistors

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "bias_check.tcl"
SCHEMATIC = ROOT / "cells" / "sca_bias.spice"
JUNCTIONS = ROOT / "build" / "gds" / "sca_bias.junctions"
MAGICRC = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
MODEL = "sky130_fd_pr__nfet_01v8"
DRAWN = re.compile(r"^(\S+) junction area (\S+) um2 perimeter (\S+) um$", re.MULTILINE)
SHAPE = re.compile(r"^stacks (\d+) height (\d+) rows (\d+) devices (\d+) dummies (\d+)$", re.MULTILINE)
CASES = [(4, 1), (4, 4), (16, 1), (16, 4)]


def magic(script, folder, **environment):
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
                          cwd=folder, env=dict(os.environ, **environment),
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)


def generate(folder, count, height):
    """Run a copy of the generator at other parameters, in its own folder."""
    shutil.copytree(ROOT / "layout", folder / "layout")
    generator = folder / "layout" / "primitives" / "sca_bias.tcl"
    text = generator.read_text()
    for name, value in (("stack_count", count), ("stack_height", height)):
        text, found = re.subn(rf"^set {name} \S+$", f"set {name} {value}", text, flags=re.MULTILINE)
        assert found == 1, name
    generator.write_text(text)
    run = magic(generator, folder)
    return run, folder / "build" / "gds"


def check(folder, count, height):
    """Draw one case, then count its DRC errors and extract it."""
    run, out = generate(folder, count, height)
    layout = out / "sca_bias.gds"
    assert layout.is_file(), run.stdout + run.stderr
    result, netlist = folder / "result.txt", folder / "sca_bias.spice"
    run = magic(CASE, folder, BIAS_GDS=str(layout), BIAS_RESULT=str(result), BIAS_NETLIST=str(netlist))
    assert result.is_file(), run.stdout + run.stderr
    return result.read_text(), netlist, (out / "sca_bias.junctions").read_text()


# Its tests keep to one worker, so that the layouts are drawn once.
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folders = [tmp_path_factory.mktemp(f"bias_{count}_{height}") for count, height in CASES]
    with ThreadPoolExecutor(min(3, cores.own_share())) as pool:
        runs = pool.map(check, folders, *zip(*CASES))
        return dict(zip(CASES, runs))


def stacks(found):
    """Devices grouped through the nodes that are neither vg nor vss, each
    group as its devices' drain and source pairs."""
    private = {}
    for index, (drain, _gate, source, *_rest) in enumerate(found):
        for node in {drain, source} - {"vg", "vss"}:
            private.setdefault(node, []).append(index)
    groups, seen = [], set()
    for start in range(len(found)):
        if start in seen:
            continue
        seen.add(start)
        group, waiting = [], [start]
        while waiting:
            drain, _gate, source, *_rest = found[waiting.pop()]
            group.append((drain, source))
            for node in {drain, source} - {"vg", "vss"}:
                waiting += [other for other in private[node] if other not in seen]
                seen.update(private[node])
        groups.append(group)
    return groups


def assert_replica(found, count, height, dummies):
    for *_nets, model, values in found:
        assert model == MODEL
        assert (values["w"], values["l"]) == (0.42, 0.15)
        assert "m" not in values
    off = [device for device in found if device[1] == "vss"]
    assert Counter(tuple(device[:4]) for device in off) == {("vss", "vss", "vss", "vss"): dummies}
    active = [device for device in found if device[1] != "vss"]
    assert len(active) == count * height
    assert {device[1] for device in active} == {"vg"}
    assert {device[3] for device in active} == {"vss"}
    assert all(device[0] != device[2] for device in active)

    # Each stack ends once on vg and once on vss, and its inner nodes join
    # two of its own devices, so it is a chain of height devices.
    groups = stacks(active)
    assert len(groups) == count
    for group in groups:
        assert len(group) == height, group
        ends = Counter(node for pair in group for node in pair)
        assert (ends.pop("vg", 0), ends.pop("vss", 0)) == (1, 1), group
        assert set(ends.values()) <= {2}, group


def shape(report):
    found = SHAPE.search(report)
    assert found, report
    return [int(value) for value in found.groups()]


@pytest.mark.xdist_group("bias_drawn")
@pytest.mark.parametrize("count, height", CASES)
def test_generated_layout_is_drc_clean(drawn, count, height):
    result, _netlist, _report = drawn[count, height]
    lines = result.splitlines()
    assert lines[-1] == "done", result
    assert lines[0] == "drc 0", result


@pytest.mark.xdist_group("bias_drawn")
@pytest.mark.parametrize("count, height", CASES)
def test_extracted_replica(drawn, count, height):
    _result, netlist, report = drawn[count, height]
    stack_count, stack_height, rows, devices, dummies = shape(report)
    assert (stack_count, stack_height, devices, dummies) == (count, height, count * height, 2 * rows)
    found = transistors(netlist, (MODEL,))
    assert_replica(found, count, height, dummies)

    # vg and the inner nodes carry no dummy, so their junctions are as drawn
    drawn_junctions = {net: (float(area), float(perimeter)) for net, area, perimeter in DRAWN.findall(report)}
    extracted = junctions(found)
    inner = [sum(extracted[net][i] for net in extracted if net not in ("vg", "vss")) for i in (0, 1)]
    assert extracted["vg"] == pytest.approx(drawn_junctions["vg"], abs=1e-6)
    assert inner == pytest.approx(drawn_junctions["inner"], abs=1e-6)


def test_schematic_replica():
    assert_replica(transistors(SCHEMATIC, (MODEL,)), 16, 4, 8)


def test_schematic_carries_drawn_junctions():
    assert JUNCTIONS.is_file(), f"{JUNCTIONS} is missing: run make"
    report = JUNCTIONS.read_text()
    assert shape(report) == [16, 4, 4, 64, 8]
    drawn_junctions = {net: (float(area), float(perimeter)) for net, area, perimeter in DRAWN.findall(report)}
    assert set(drawn_junctions) == {"vss", "vg", "inner"}
    schematic = junctions(transistors(SCHEMATIC, (MODEL,)))
    inner = [sum(schematic[net][i] for net in schematic if net not in ("vg", "vss")) for i in (0, 1)]
    assert schematic["vss"] == pytest.approx(drawn_junctions["vss"], abs=1e-6)
    assert schematic["vg"] == pytest.approx(drawn_junctions["vg"], abs=1e-6)
    assert inner == pytest.approx(drawn_junctions["inner"], abs=1e-6)


@pytest.mark.parametrize("count, height, message", [
    (16, 3, "stack height must be 1 or 4, not 3"),
    (0, 4, "stack count must be a positive whole number, not 0"),
])
def test_bad_parameters_are_refused(count, height, message, tmp_path):
    run, out = generate(tmp_path, count, height)
    assert not (out / "sca_bias.gds").exists()
    assert message in run.stdout + run.stderr
