import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOLVE = ROOT / "benches" / "solve"
CASES = ROOT / "tests" / "cases"
FAKE = CASES / "fake_ngspice"
HEADER = CASES / "settle_header.spice"
TWIN_CHALLENGE = 7


def solve(deck, folder, *options, header=HEADER, netlist=os.devnull, environment=None):
    return subprocess.run([SOLVE, *map(str, options), header, netlist, deck, folder / "run"],
                          capture_output=True, text=True, env=environment)


def printed(output, name):
    return [float(value) for value in re.findall(rf"^{re.escape(name)} = (\S+)$", output, re.MULTILINE)]


# logs of a stand-in ngspice

def section(point, fallback=False, value=None):
    lines = [f"solve: op {point}", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    if fallback:
        lines += ["Note: Transient op started", "Note: Transient op finished successfully"]
    lines += [f"solve: point {point}", f"point = {point - 1}", f"v(out) = {value or 0.5 * point:.10e}"]
    return lines


def fake(folder, logs):
    for name, lines in logs.items():
        (folder / f"{name}.log").write_text("\n".join(lines) + "\n")
    return dict(os.environ, PATH=f"{FAKE}{os.pathsep}{os.environ['PATH']}", FAKE_LOGS=str(folder))


def test_fallback_is_solved_again_from_the_nearest_point(tmp_path):
    environment = fake(tmp_path, {"run": section(1) + section(2, fallback=True, value=9.9) + ["solve: end"],
                                  "retry_2": section(2, value=1.0) + ["solve: end"]})
    run = solve(CASES / "op_divider.sp", tmp_path, environment=environment)
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout, "v(out)") == [0.5, 1.0]
    assert printed(run.stdout, "retried_points") == [1]
    retry = (tmp_path / "run" / "retry_2.sp").read_text()
    assert ".nodeset v(out)=5.0000000000e-01" in retry
    assert retry.count("\nop\n") == 1 and "alter v1 dc = 2" in retry


def test_points_go_straight_to_gmin_stepping(tmp_path):
    environment = fake(tmp_path, {"run": section(1) + section(2, fallback=True) + ["solve: end"],
                                  "retry_2": section(2) + ["solve: end"]})
    assert solve(CASES / "op_divider.sp", tmp_path, environment=environment).returncode == 0
    main = (tmp_path / "run" / "run.sp").read_text()
    assert main.index("option noopiter") < main.index("\nop\n")
    assert "noopiter" not in (tmp_path / "run" / "retry_2.sp").read_text()


def test_newton_keeps_its_first_try(tmp_path):
    environment = fake(tmp_path, {"run": section(1) + section(2) + ["solve: end"]})
    assert solve(CASES / "op_divider.sp", tmp_path, "-newton", environment=environment).returncode == 0
    assert "noopiter" not in (tmp_path / "run" / "run.sp").read_text()


def test_option_lines_carry_to_a_retry(tmp_path):
    environment = fake(tmp_path, {"run": section(1) + section(2) + section(3, fallback=True) + ["solve: end"],
                                  "retry_3": section(3) + ["solve: end"]})
    run = solve(CASES / "op_divider_groups.sp", tmp_path, environment=environment)
    assert run.returncode == 0, run.stderr
    retry = (tmp_path / "run" / "retry_3.sp").read_text()
    assert "option gmin=1e-13" in retry and "alter v1 dc = 3" in retry
    assert ".nodeset v(out)=1.0000000000e+00" in retry


# The first point of the second group starts from the later point of its own
# group, not from the nearer earlier point of the first.
def test_retry_starts_within_its_group(tmp_path):
    environment = fake(tmp_path, {"run": section(1) + section(2, fallback=True) + section(3) + ["solve: end"],
                                  "retry_2": section(2) + ["solve: end"]})
    run = solve(CASES / "op_divider_groups.sp", tmp_path, environment=environment)
    assert run.returncode == 0, run.stderr
    assert ".nodeset v(out)=1.5000000000e+00" in (tmp_path / "run" / "retry_2.sp").read_text()


def test_no_start_across_groups(tmp_path):
    environment = fake(tmp_path, {"run": section(1) + section(2, fallback=True) + section(3, fallback=True)
                                  + ["solve: end"]})
    run = solve(CASES / "op_divider_groups.sp", tmp_path, environment=environment)
    assert run.returncode != 0
    assert "no point converged" in run.stderr


def test_second_fallback_fails(tmp_path):
    environment = fake(tmp_path, {"run": section(1) + section(2, fallback=True) + ["solve: end"],
                                  "retry_2": section(2, fallback=True) + ["solve: end"]})
    run = solve(CASES / "op_divider.sp", tmp_path, environment=environment)
    assert run.returncode != 0
    assert "fell back" in run.stderr


def test_no_point_to_start_from_fails(tmp_path):
    logs = {"run": section(1, fallback=True) + section(2, fallback=True) + ["solve: end"]}
    run = solve(CASES / "op_divider.sp", tmp_path, environment=fake(tmp_path, logs))
    assert run.returncode != 0
    assert "no point converged" in run.stderr


def test_start_file_serves_when_no_point_converged(tmp_path):
    logs = {"run": section(1, fallback=True) + section(2, fallback=True) + ["solve: end"],
            "retry_1": section(1) + ["solve: end"], "retry_2": section(2) + ["solve: end"]}
    start = tmp_path / "start.txt"
    start.write_text(".nodeset v(out)=0.4\n.nodeset v(out)=0.9\n")
    run = solve(CASES / "op_divider.sp", tmp_path, "-start", start, environment=fake(tmp_path, logs))
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout, "retried_points") == [2]
    assert ".nodeset v(out)=0.9" in (tmp_path / "run" / "retry_2.sp").read_text()


@pytest.mark.parametrize("log", [
    section(1) + section(2),
    section(2) + section(1) + ["solve: end"],
    section(1) + ["solve: end"],
    section(1)[:2] + section(1)[3:] + section(2) + ["solve: point 3", "solve: end"],
    section(1) + ["solve: point 2"] + section(2)[1:] + ["solve: end"],
])
def test_garbled_log_fails(log, tmp_path):
    run = solve(CASES / "op_divider.sp", tmp_path, environment=fake(tmp_path, {"run": log}))
    assert run.returncode != 0
    assert "garbled log" in run.stderr


def test_error_in_log_fails(tmp_path):
    log = section(1) + ["Error: no such vector v(outc)"] + section(2) + ["solve: end"]
    run = solve(CASES / "op_divider.sp", tmp_path, environment=fake(tmp_path, {"run": log}))
    assert run.returncode != 0


@pytest.mark.parametrize("lines", [".nodeset v(out)=0.4\n", ".nodeset v(out)=0.4\n.nodeset v(out)0.9\n"])
def test_short_or_garbled_start_file_fails(lines, tmp_path):
    start = tmp_path / "start.txt"
    start.write_text(lines)
    assert solve(CASES / "op_divider.sp", tmp_path, "-start", start).returncode != 0


def test_missing_inputs_fail(tmp_path):
    assert solve(tmp_path / "absent.sp", tmp_path).returncode != 0
    assert solve(CASES / "op_divider.sp", tmp_path, header=tmp_path / "absent.spice").returncode != 0
    assert solve(CASES / "op_divider.sp", tmp_path, netlist=tmp_path / "absent.spice").returncode != 0
    assert solve(CASES / "op_divider.sp", tmp_path, "-start", tmp_path / "absent.txt").returncode != 0
    no_op = tmp_path / "no_op.sp"
    no_op.write_text("* no point\nv1 in 0 1\nr1 in 0 1k\n.control\nprint v(in)\n.endc\n.end\n")
    assert solve(no_op, tmp_path).returncode != 0


def test_divider_with_ngspice(tmp_path):
    run = solve(CASES / "op_divider.sp", tmp_path)
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout, "v(out)") == [0.5, 1.0]
    assert printed(run.stdout, "retried_points") == [0]


@pytest.mark.parametrize("options", [[], ["-newton"]])
def test_groups_with_ngspice(options, tmp_path):
    run = solve(CASES / "op_divider_groups.sp", tmp_path, *options)
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout, "v(out)") == [0.5, 1.0, 1.5]


# settledness of the transient method: a node planted to have a given part
# of its exponential approach still to come at the end of 5 ms

def start_line(node, left):
    return f"v({node})={1 + left * math.exp(5):.9f}"


@pytest.mark.parametrize("left, passes", [(0.2e-3, False), (0.05e-3, True), (-0.2e-3, False), (-0.05e-3, True)])
def test_settling_limit_from_both_sides(left, passes, tmp_path):
    start = tmp_path / "start.txt"
    start.write_text(f".nodeset {start_line('out', left)}\n")
    run = solve(CASES / "settle_one_node.sp", tmp_path, "-start", start, "-transient", "5e-3")
    assert (run.returncode == 0) == passes, run.stdout + run.stderr
    assert printed(run.stdout, "settle_mv")[0] == pytest.approx(abs(left) * 1000, rel=0.02)
    assert printed(run.stdout, "v(out)")[0] == pytest.approx(1 + left, abs=2e-6)


@pytest.mark.parametrize("first, second", [(0.2e-3, 0.05e-3), (0.05e-3, 0.2e-3)])
def test_worst_settling_node_in_both_orders(first, second, tmp_path):
    start = tmp_path / "start.txt"
    start.write_text(f".nodeset {start_line('first', first)} {start_line('second', second)}\n")
    run = solve(CASES / "settle_two_nodes.sp", tmp_path, "-start", start, "-transient", "5e-3")
    assert run.returncode != 0
    assert printed(run.stdout, "settle_mv")[0] == pytest.approx(0.2, rel=0.02)


# a node near 0.5 V that ramps without settling, by a step either side of
# ngspice's Newton tolerance there, 1e-4 x 0.5 V + 1 uV, in each third
@pytest.mark.parametrize("step, passes", [(49e-6, True), (53e-6, False)])
def test_ramp_within_the_voltage_tolerance(step, passes, tmp_path):
    current = step * 1e-12 / (5e-3 / 3)
    deck = tmp_path / "ramp.sp"
    deck.write_text(f"* planted ramp\ni1 0 out dc {current:.6e}\nc1 out 0 1p\nr1 out 0 1e22\n.control\nop\n"
                    "print v(out)\n.endc\n.end\n")
    start = tmp_path / "start.txt"
    start.write_text(".nodeset v(out)=0.5\n")
    run = solve(deck, tmp_path, "-start", start, "-transient", "5e-3")
    assert (run.returncode == 0) == passes, run.stdout + run.stderr


def test_transient_needs_a_start_file(tmp_path):
    assert solve(CASES / "settle_one_node.sp", tmp_path, "-transient", "5e-3").returncode != 0


# the twin arrays at tt, 27 C with gmin 1e-22: challenge 7 falls back from
# ngspice's own start and converges from the hand model's solution

@pytest.fixture(scope="module")
def twin(tmp_path_factory):
    folder = tmp_path_factory.mktemp("twin")
    netlist = folder / "twin.spice"
    generated = subprocess.run(["tclsh", ROOT / "benches" / "array_study" / "twin.tcl", "64", "6"],
                               capture_output=True, text=True, check=True).stdout
    netlist.write_text((ROOT / "cells" / "sca_unit.spice").read_text() + generated)
    header = subprocess.run([ROOT / "benches" / "header", "tt_mm", "27", "1.8"],
                            capture_output=True, text=True, check=True).stdout
    (folder / "header.spice").write_text(header + ".option seed=1\n")
    deck = subprocess.run(["tclsh", ROOT / "benches" / "array_study" / "deck.tcl", "1.8", "0", str(TWIN_CHALLENGE),
                           "1"], capture_output=True, text=True, check=True).stdout
    (folder / "deck.sp").write_text(deck.replace(".control\n", ".control\noption gmin=1e-22 abstol=1e-24\n"))
    word = [line for line in (ROOT / "benches" / "challenges.txt").read_text().splitlines()
            if not line.startswith("#")][TWIN_CHALLENGE]
    start = subprocess.run(["python3", "-m", "scapuf.nodeset", netlist, "tt", "1.8", word], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout
    (folder / "start.txt").write_text(start)
    return folder


# Newton's first try falls back at this point, and so does its retry without
# a start of its own
def test_twin_fallback_fails_without_a_warm_start(twin, tmp_path):
    run = solve(twin / "deck.sp", tmp_path, "-newton", header=twin / "header.spice", netlist=twin / "twin.spice")
    assert run.returncode != 0
    assert "fell back" in run.stderr


def warm_start(twin, folder):
    run = solve(twin / "deck.sp", folder, "-newton", "-start", twin / "start.txt", header=twin / "header.spice",
                netlist=twin / "twin.spice")
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout, "retried_points") == [1]
    return run


def test_twin_fallback_passes_with_a_warm_start(twin, tmp_path):
    assert 0.1 < printed(warm_start(twin, tmp_path).stdout, "v(outb)")[0] < 0.2


# Gmin stepping from zero solves the same point at once, within the
# convergence test's 0.1 mV of the warm start.
def test_twin_gmin_stepping_agrees_with_the_warm_start(twin, tmp_path):
    run = solve(twin / "deck.sp", tmp_path / "stepping", header=twin / "header.spice", netlist=twin / "twin.spice")
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout, "retried_points") == [0]
    warm = warm_start(twin, tmp_path / "warm").stdout
    for name in ("v(outa)", "v(outb)"):
        assert printed(run.stdout, name)[0] == pytest.approx(printed(warm, name)[0], abs=1e-4)


# the post script of signoff's deck benches

@pytest.mark.parametrize("log, passes", [
    ("Doing analysis at TEMP = 85.000000\nv(top) = 1.0e-03\n", True),
    ("Note: Transient op started\nNote: Transient op finished successfully\nv(top) = 1.0e-03\n", False),
    ("", False),
    (None, False),
])
def test_deck_bench_fails_on_a_fallback(log, passes, tmp_path):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    run = subprocess.run([ROOT / "benches" / "no_fallback"], capture_output=True, text=True,
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert (run.returncode == 0) == passes


@pytest.mark.parametrize("fallback, passes", [(False, True), (True, False)])
def test_run_deck_fails_on_a_fallback(fallback, passes, tmp_path):
    environment = fake(tmp_path, {"run": section(1, fallback=fallback)})
    run = subprocess.run([ROOT / "benches" / "run_deck", CASES / "op_divider.sp", CASES / "settle_header.spice",
                          "tt", "27", "1.8", tmp_path / "deck"], capture_output=True, text=True, env=environment)
    assert (run.returncode == 0) == passes, run.stderr
    assert ("fell back" in run.stderr) == fallback
