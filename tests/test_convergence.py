import os
import re
import subprocess
from pathlib import Path

import pytest

import cores
from test_workers import fake_tree

ROOT = Path(__file__).resolve().parent.parent
COMPARE = ROOT / "benches" / "convergence" / "compare"
RULE = {"outa": 0.134041, "outb": 0.135058}
CORNERS = {"tt": ("tt_mm", "27", "1.8", "tt"), "ss_cold": ("ss_mm", "-40", "1.71", "ss_cold"),
           "ff_cold": ("ff_mm", "-40", "1.89", "ff_cold"), "lowv": ("ss_mm", "-40", "1.62", "ss_cold")}

# the load that the array study recommends
FINGERS = re.search(r"^LOAD_FINGERS := (\d+)$", (ROOT / "Makefile").read_text(), re.MULTILINE)[1]


def test_tolerances_were_made_for_the_chosen_load():
    header = (ROOT / "benches" / "tolerances.spice").read_text().splitlines()[1]
    assert f"with a load of {FINGERS} fingers" in header


def log(folder, name, outa, outb, extra=""):
    path = folder / f"{name}.log"
    path.write_text(f"{extra}point = 0\nv(outa) = {outa:.10e}\nv(outb) = {outb:.10e}\n")
    return path


def compare(folder, tight, start, tight_extra="", start_extra=""):
    logs = [log(folder, "rule", RULE["outa"], RULE["outb"]),
            log(folder, "tight", RULE["outa"] + tight[0], RULE["outb"] + tight[1], tight_extra),
            log(folder, "start", RULE["outa"] + start[0], RULE["outb"] + start[1], start_extra)]
    return subprocess.run([COMPARE, *logs], capture_output=True, text=True)


@pytest.mark.parametrize("tight, start, passes", [
    ((0.000099, 0), (0, 0), True),
    ((0.000101, 0), (0, 0), False),
    ((0, 0), (0, -0.000099), True),
    ((0, 0), (0, -0.000101), False),
])
def test_limit_either_side(tight, start, passes, tmp_path):
    assert (compare(tmp_path, tight, start).returncode == 0) == passes


@pytest.mark.parametrize("tight", [(0.00002, 0.00005), (0.00005, 0.00002)])
def test_worst_output_in_both_orders(tight, tmp_path):
    run = compare(tmp_path, tight, (0, 0))
    assert run.returncode == 0, run.stderr
    assert "tight_move_mv = 0.0500" in run.stdout


def test_fallback_fails(tmp_path):
    run = compare(tmp_path, (0, 0), (0, 0), start_extra="Note: Transient op started\n")
    assert run.returncode != 0
    assert "fell back" in run.stderr


def test_garbled_or_missing_log_fails(tmp_path):
    logs = [log(tmp_path, "rule", *RULE.values()), log(tmp_path, "tight", *RULE.values())]
    garbled = tmp_path / "start.log"
    garbled.write_text("v(outa) = 1.3x-01\nv(outb) = 1.35e-01\n")
    assert subprocess.run([COMPARE, *logs, garbled], capture_output=True).returncode != 0
    assert subprocess.run([COMPARE, *logs, tmp_path / "absent.log"], capture_output=True).returncode != 0
    garbled.write_text("v(outa) = 1.34e-01\n")
    assert subprocess.run([COMPARE, *logs, garbled], capture_output=True).returncode != 0


def converge(tmp_path, corner, gate, segments=6, method="op"):
    process, temperature, vdd, model = CORNERS[corner]
    return subprocess.run([ROOT / "benches" / "convergence" / "run", process, temperature, vdd, model, FINGERS, gate,
                           str(segments), method, tmp_path], capture_output=True, text=True,
                          env=dict(os.environ, SCAPUF_JOBS=str(cores.own_share())))


# The rule's and the tighter gmin's runs take the benches' gmin stepping, and
# the second start Newton's iteration from the hand model's solution.
def test_second_start_keeps_newtons_iteration(tmp_path):
    tree = fake_tree(tmp_path / "tree")
    run = subprocess.run([tree / "benches" / "convergence" / "run", "tt_mm", "27", "1.8", "tt", "64", "0.3", "6", "op",
                          tmp_path / "run"], capture_output=True, text=True, env=dict(os.environ, SCAPUF_JOBS="1"))
    assert run.returncode == 0, run.stdout + run.stderr
    runs = dict(line.split(" ", 1) for line in (tmp_path / "run" / "runs").read_text().splitlines())
    assert sorted(runs) == ["rule_0", "rule_1", "start_0", "start_1", "tight_0", "tight_1"]
    assert all(options.startswith("-newton ") == name.startswith("start") for name, options in runs.items())


@pytest.mark.parametrize("gate", ["0", "0.3"])
def test_twin_arrays_hold_at_tt(gate, tmp_path):
    run = converge(tmp_path, "tt", gate)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.count("tight_move_mv") == 2


# Listed misses (design review GR1): with grounded gates every cold
# operating point falls back to ngspice's transient operating point, from
# the hand model's solution too. The transient method did not settle within
# 10,000 s either (operating points report), and it is too slow for CI.
@pytest.mark.xfail(strict=True, reason="ngspice falls back at every cold operating point with grounded gates")
@pytest.mark.parametrize("corner", ["ss_cold", "ff_cold", "lowv"])
def test_grounded_gates_hold_at_cold_corners(corner, tmp_path):
    run = converge(tmp_path, corner, "0")
    assert run.returncode == 0, run.stdout + run.stderr


@pytest.mark.parametrize("corner", ["ff_cold", "lowv"])
def test_single_segment_rival_holds(corner, tmp_path):
    run = converge(tmp_path, corner, "0.3", segments=1)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.count("start_move_mv") == 2


@pytest.mark.parametrize("corner, segments", [("ff_cold", 1), ("ss_cold", 6)])
def test_rival_settles_at_cold_corners(corner, segments, tmp_path):
    run = converge(tmp_path, corner, "0.3", segments, method="1e4")
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.count("start_move_mv") == 2


# Listed miss: at lowv the six-segment rival settles in 10,000 s, but in
# the transient twice as long outa drifts by 0.05 mV without a decay that
# the settling check can fit.
@pytest.mark.xfail(strict=True, reason="the rival's doubled transient does not settle at lowv")
def test_rival_settles_at_lowv(tmp_path):
    run = converge(tmp_path, "lowv", "0.3", method="1e4")
    assert run.returncode == 0, run.stdout + run.stderr


# Listed miss: the single-segment rival converges at ss, -40 C on challenge 0
# only.
@pytest.mark.xfail(strict=True, reason="the rival's operating point falls back at ss, -40 C")
def test_single_segment_rival_holds_at_ss_cold(tmp_path):
    run = converge(tmp_path, "ss_cold", "0.3", segments=1)
    assert run.returncode == 0, run.stdout + run.stderr


# the rival with vg fed by its design current into the schematic sca_bias
BIAS = "bias:" + next(line for line in (ROOT / "benches" / "rival_reference.txt").read_text().splitlines()
                      if not line.startswith("#"))


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "lowv"])
def test_current_referenced_rival_holds(corner, tmp_path):
    run = converge(tmp_path, corner, BIAS)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.count("start_move_mv") == 2
    assert "gmin = 1e-15" in run.stdout


# Listed miss: at ff, -40 C the rule's gmin and the second start agree to
# 0.0001 mV, and the tenfold tighter gmin holds on the first challenge but
# falls back on the second, from the hand model's start too.
@pytest.mark.xfail(strict=True, reason="the tighter gmin falls back at ff, -40 C on one challenge")
def test_current_referenced_rival_holds_at_ff_cold(tmp_path):
    run = converge(tmp_path, "ff_cold", BIAS)
    assert run.returncode == 0, run.stdout + run.stderr


CORNERS_SCRIPT = ROOT / "benches" / "convergence" / "corners"


def summary(folder, outputs):
    cases = [line.split()[0] for line in subprocess.run(
        [CORNERS_SCRIPT, "64", "1", folder, "--summary"], capture_output=True, text=True).stdout.splitlines()]
    for name, (status, text) in outputs.items():
        assert name in cases
        (folder / f"{name}.status").write_text(f"{status}\n")
        (folder / f"{name}.out").write_text(text)
    return subprocess.run([CORNERS_SCRIPT, "64", "1", folder, "--summary"], capture_output=True, text=True)


def case_line(run, name):
    return next(line for line in run.stdout.splitlines() if line.split()[0] == name)


@pytest.mark.parametrize("first, second", [("0.0126", "0.0110"), ("0.0110", "0.0126")])
def test_summary_takes_the_largest_move_in_both_orders(first, second, tmp_path):
    text = f"tight_move_mv = {first}\nstart_move_mv = 0.0045\ntight_move_mv = {second}\nstart_move_mv = 0.0044\n"
    run = summary(tmp_path, {"tt_vg0_seg6_op": (0, text)})
    assert run.returncode == 0, run.stderr
    assert case_line(run, "tt_vg0_seg6_op") == "tt_vg0_seg6_op holds tight 0.0126 start 0.0045 settle - "


@pytest.mark.parametrize("first, second", [("inf", "0.268125"), ("0.268125", "inf")])
def test_summary_ranks_a_drift_above_every_figure(first, second, tmp_path):
    text = f"rule_0: settle_mv = {first}\nrule_1: settle_mv = {second}\nconvergence: a run failed\n"
    run = summary(tmp_path, {"ss_cold_vg0_seg6_1e4": (1, text)})
    assert run.returncode == 0, run.stderr
    assert case_line(run, "ss_cold_vg0_seg6_1e4").startswith("ss_cold_vg0_seg6_1e4 fails tight - start - settle inf")


def test_summary_names_cases_not_run(tmp_path):
    run = summary(tmp_path, {})
    assert run.returncode == 0, run.stderr
    assert case_line(run, "lowv_vg0.3_seg1_1e4") == "lowv_vg0.3_seg1_1e4 not run"
    assert not list(tmp_path.glob("*/"))


def test_summary_fails_on_a_garbled_figure(tmp_path):
    run = summary(tmp_path, {"tt_vg0_seg6_op": (0, "tight_move_mv = 0.01x26\nstart_move_mv = 0.0045\n")})
    assert run.returncode != 0
    assert "unparsed" in run.stderr
