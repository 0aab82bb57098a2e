import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COMPARE = ROOT / "benches" / "convergence" / "compare"
RULE = {"outa": 0.134041, "outb": 0.135058}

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


def test_twin_arrays_hold_at_tt(tmp_path):
    run = subprocess.run([ROOT / "benches" / "convergence" / "run", "tt_mm", "27", "1.8", "tt", FINGERS, tmp_path],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.count("tight_move_mv") == 2


# Known miss (design review GR1): at ss, -40 C every operating point falls
# back to ngspice's transient operating point, at the rule's gmin and tighter.
@pytest.mark.xfail(strict=True, reason="ngspice falls back at every cold operating point")
def test_twin_arrays_hold_at_lowv(tmp_path):
    run = subprocess.run([ROOT / "benches" / "convergence" / "run", "ss_mm", "-40", "1.62", "ss_cold", FINGERS,
                          tmp_path], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
