import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SETTLING = ROOT / "benches" / "settling"
TAU = 10e-6
LINE = re.compile(r"^(\S+) (settled|unsettled) (\S+)$")


def wave(path, samples):
    lines = ["time v(outa) v(outb)"] + [f" {t:.10e} {a:.10e} {b:.10e}" for t, a, b in samples]
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(tmp_path, samples, windows):
    wave_file = wave(tmp_path / "wave.txt", samples)
    windows_file = tmp_path / "windows.txt"
    windows_file.write_text("".join(line + "\n" for line in windows))
    return subprocess.run([SETTLING / "measure", wave_file, windows_file], capture_output=True, text=True)


def results(run):
    assert run.returncode == 0, run.stderr
    found = {}
    for line in run.stdout.splitlines():
        label, verdict, value = LINE.match(line).groups()
        found[label] = (verdict, float(value))
    return found


def decay(start, final, times):
    return [(t, final + (start - final) * math.exp(-t / TAU), final + (start - final) * math.exp(-t / TAU)) for t in times]


TIMES = [k * TAU / 200 for k in range(0, 20 * 200 + 1)]


@pytest.mark.parametrize("start, final", [(0.3, 0.2), (0.1, 0.2)])
def test_exponential_in_both_directions(tmp_path, start, final):
    run = measure(tmp_path, decay(start, final, TIMES), [f"1 0 {20 * TAU} {10 * TAU} {final} {final}"])
    verdict, value = results(run)["1"]
    assert verdict == "settled"
    assert value == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_the_later_exit_counts(tmp_path):
    # inside the band from 1 to 2 tau, outside again until 5 tau
    samples = []
    for t in TIMES:
        offset = 0.0005 if TAU <= t < 2 * TAU else 0.002 if t < 5 * TAU else 0.0
        samples.append((t, 0.2 + offset, 0.2 + offset))
    verdict, value = results(measure(tmp_path, samples, [f"1 0 {20 * TAU} {10 * TAU} 0.2 0.2"]))["1"]
    assert verdict == "settled"
    assert 5 * TAU - TAU / 200 <= value <= 5 * TAU


@pytest.mark.parametrize("offset, verdict", [(0.00099, "settled"), (0.00101, "unsettled")])
def test_the_band_at_the_end(tmp_path, offset, verdict):
    samples = [(t, 0.2 + offset, 0.2 + offset) for t in TIMES]
    found = results(measure(tmp_path, samples, [f"1 0 {20 * TAU} {20 * TAU} 0.2 0.2"]))["1"]
    assert found[0] == verdict
    if verdict == "unsettled":
        assert found[1] == pytest.approx(1.01, abs=1e-3)


def test_a_settling_past_the_bound_is_unsettled(tmp_path):
    found = results(measure(tmp_path, decay(0.3, 0.2, TIMES), [f"1 0 {20 * TAU} {4 * TAU} 0.2 0.2"]))["1"]
    assert found[0] == "unsettled"
    assert found[1] == pytest.approx(100 * math.exp(-4), rel=0.01)


def test_dv_alone_can_hold_the_band(tmp_path):
    # each output 0.6 mV from its final value, dV 1.2 mV, until 3 tau
    samples = [(t, 0.2006 if t < 3 * TAU else 0.2, 0.1994 if t < 3 * TAU else 0.2) for t in TIMES]
    verdict, value = results(measure(tmp_path, samples, [f"1 0 {20 * TAU} {10 * TAU} 0.2 0.2"]))["1"]
    assert verdict == "settled"
    assert value == pytest.approx(3 * TAU, abs=TAU / 100)


def test_windows_take_their_own_final_values(tmp_path):
    # the second window's final value is its last sample
    first = decay(0.3, 0.2, TIMES[:-1])
    second = [(t + 20 * TAU, a, b) for t, a, b in decay(0.2, 0.1, TIMES)]
    found = results(measure(tmp_path, first + second,
                            [f"a 0 {20 * TAU} {10 * TAU} 0.2 0.2", f"b {20 * TAU} {40 * TAU} {10 * TAU} end end"]))
    assert found["a"][1] == pytest.approx(TAU * math.log(100), rel=1e-3)
    assert found["b"][1] == pytest.approx(TAU * math.log(100), rel=1e-3)


@pytest.mark.parametrize("edit", ["missing", "header", "garbled", "short", "window"])
def test_bad_input_fails(tmp_path, edit):
    samples = decay(0.3, 0.2, TIMES)
    windows = [f"1 0 {20 * TAU} {10 * TAU} 0.2 0.2"]
    if edit == "window":
        windows = [f"1 0 {30 * TAU} {10 * TAU} 0.2 0.2"]
    run = measure(tmp_path, samples, windows)
    wave_file = tmp_path / "wave.txt"
    if edit == "missing":
        wave_file.unlink()
    elif edit == "header":
        wave_file.write_text(wave_file.read_text().replace("v(outb)", "v(vg)", 1))
    elif edit == "garbled":
        lines = wave_file.read_text().splitlines()
        lines[100] = lines[100].replace("e", "x", 1)
        wave_file.write_text("\n".join(lines) + "\n")
    elif edit == "short":
        lines = wave_file.read_text().splitlines()
        wave_file.write_text("\n".join(lines[:1000]) + "\n")
    run = subprocess.run([SETTLING / "measure", wave_file, tmp_path / "windows.txt"], capture_output=True, text=True)
    assert run.returncode != 0
    assert "measure:" in run.stderr


def series(*values):
    return subprocess.run([SETTLING / "series", *values], capture_output=True, text=True)


@pytest.mark.parametrize("values, expected", [
    (["49.99e-6"], "0.0001"),
    (["50.01e-6"], "0.0002"),
    (["0.999"], "2"),
    (["1.001"], "5"),
    (["0.3", "0.999"], "2"),
    (["0.999", "0.3"], "2"),
])
def test_series_rule(values, expected):
    run = series(*values)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == expected


@pytest.mark.parametrize("value", ["0", "-1e-6", "abc", "inf"])
def test_series_refuses_no_settling_time(value):
    assert series(value).returncode != 0


# figures of a settling run, from a short log and measured windows

WORDS = ["1111111111111111", "0111011101110111", "1001101111110011", "0101101111111001"]


def settling_log(path, capacitance="1.0e-13,0.0e+00"):
    lines = []
    for word in WORDS:
        lines += [f"settling: point {word}", "v(outa) = 1.5e-01", "v(outb) = 1.6e-01", "v(vg) = 4.0e-01"]
    lines += [f"settling: start {WORDS[0]}", "v(outa) = 3.8e-01", "v(outb) = 3.8e-01", "v(vg) = 4.04e-01"]
    lines += [f"capacitance_a = {capacitance}", f"capacitance_b = {capacitance}", "settling: end"]
    path.write_text("\n".join(lines) + "\n")
    return path


MEASURED = ["1_directed settled 2.0e-05", "2_ones unsettled 96.5", "3_directed settled 3.0e-05",
            "4_committed settled 4.0e-05", "5_committed settled 1.0e-04"]


def settling_figures(tmp_path, measured=MEASURED, log=None, label="4_committed", hand="2e-05"):
    measured_file = tmp_path / "measured.txt"
    measured_file.write_text("".join(line + "\n" for line in measured))
    log = log or settling_log(tmp_path / "settling.log")
    return subprocess.run([SETTLING / "figures", "settling", "rival", log, measured_file, "1e-3", label, hand],
                          capture_output=True, text=True)


def figures_of(run):
    assert run.returncode == 0, run.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE)}


@pytest.mark.parametrize("order", [1, -1])
def test_settling_figures_take_the_worst_but_all_ones(tmp_path, order):
    found = figures_of(settling_figures(tmp_path, MEASURED[::order]))
    assert found["rival_settle_us"] == pytest.approx(100)
    assert found["rival_settle_share_pct"] == pytest.approx(10)
    assert found["rival_ones_left_mv"] == pytest.approx(96.5)
    assert found["rival_bench_settle_us"] == pytest.approx(40)
    assert found["rival_hand_ratio"] == pytest.approx(2)
    assert found["rival_capacitance_a_ff"] == pytest.approx(100)
    assert found["rival_vg_mv"] == pytest.approx(404)


def test_settled_all_ones_leave_nothing(tmp_path):
    measured = [line.replace("unsettled 96.5", "settled 5e-4") for line in MEASURED]
    assert figures_of(settling_figures(tmp_path, measured))["rival_ones_left_mv"] == 0


@pytest.mark.parametrize("case", ["unsettled", "garbled", "no_ones", "no_label", "no_capacitance", "negative"])
def test_settling_figures_refuse(tmp_path, case):
    measured, log, label = list(MEASURED), None, "4_committed"
    if case == "unsettled":
        measured[3] = "4_committed unsettled 2.5"
    elif case == "garbled":
        measured[3] = "4_committed settled 4.0e-05 us"
    elif case == "no_ones":
        measured = [line for line in measured if "ones" not in line]
    elif case == "no_label":
        label = "9_committed"
    elif case == "no_capacitance":
        log = settling_log(tmp_path / "settling.log")
        log.write_text(log.read_text().replace("capacitance_b", "capacitance_c"))
    elif case == "negative":
        log = settling_log(tmp_path / "settling.log", "-1e-13")
    run = settling_figures(tmp_path, measured, log, label)
    assert run.returncode != 0
    assert "figures:" in run.stderr


# figures of an evaluation run: windows of 1 s, outputs stepping at each edge

def evaluation_case(tmp_path, references, windows=3, shift=0.0):
    samples = []
    for k in range(windows):
        a, b = 0.1 + 0.01 * k, 0.1 - 0.002 * k
        for t in (k + 1e-9, k + 2e-6, k + 0.5, k + 0.999):
            samples.append((t + (shift if k else 0.0), a, b, 0.6))
    samples[0] = (0.0, 0.0, 0.0, 0.0)
    samples.append((float(windows), *samples[-1][1:]))
    lines = ["time v(outa) v(outb) v(tail)"] + [" ".join(f"{value:.10e}" for value in sample) for sample in samples]
    wave_file = tmp_path / "wave.txt"
    wave_file.write_text("\n".join(lines) + "\n")
    log = []
    for word, (a, b) in zip(WORDS, references):
        log += [f"settling: reference {word}", f"v(outa) = {a}", f"v(outb) = {b}", "v(vg) = 0"]
    log += ["capacitance_a = 1e-13", "capacitance_b = 1e-13"]
    log += ["settling: current outa -1", "@m.xtwin.x0.m[id] = 1e-20", "settling: current outb 1", "@m.xtwin.x1.m[id] = 1e-20"]
    log += ["coupling_a = 0.1", "coupling_b = 0.1", "settling: end"]
    log_file = tmp_path / "evaluation.log"
    log_file.write_text("\n".join(log) + "\n")
    return wave_file, log_file


REFERENCES = [(0.1, 0.1), (0.11, 0.098), (0.12, 0.096)]


def evaluation_figures(wave_file, log_file, compare="op"):
    return subprocess.run([SETTLING / "figures", "evaluation", "grounded", log_file, wave_file, "1", compare],
                          capture_output=True, text=True)


def test_windows_agree_with_their_operating_points(tmp_path):
    found = figures_of(evaluation_figures(*evaluation_case(tmp_path, REFERENCES)))
    assert found["grounded_window_error_mv"] == pytest.approx(0, abs=1e-6)
    assert found["grounded_window_3_dv_mv"] == pytest.approx(24)


def test_a_swapped_window_shows(tmp_path):
    swapped = [REFERENCES[0], REFERENCES[2], REFERENCES[1]]
    found = figures_of(evaluation_figures(*evaluation_case(tmp_path, swapped)))
    assert found["grounded_window_error_mv"] == pytest.approx(12)


def test_flips_count_changes_of_sign(tmp_path):
    references = [(0.1, 0.1), (0.098, 0.11), (0.12, 0.096)]
    found = figures_of(evaluation_figures(*evaluation_case(tmp_path, references), compare="flips"))
    assert found["grounded_cold_flips_pct"] == pytest.approx(100 / 3, abs=1e-3)


@pytest.mark.parametrize("case", ["short", "columns", "no_coupling", "no_reference"])
def test_evaluation_figures_refuse(tmp_path, case):
    wave_file, log_file = evaluation_case(tmp_path, REFERENCES)
    if case == "short":
        wave_file.write_text("\n".join(wave_file.read_text().splitlines()[:6]) + "\n")
    elif case == "columns":
        wave_file.write_text(wave_file.read_text().replace(" v(tail)", "", 1))
    elif case == "no_coupling":
        log_file.write_text(log_file.read_text().replace("coupling_b", "coupling"))
    elif case == "no_reference":
        log_file.write_text(log_file.read_text().replace("settling: reference", "settling: point"))
    run = evaluation_figures(wave_file, log_file, compare="flips")
    assert run.returncode != 0
    assert "figures:" in run.stderr


# deck writer

def deck(*arguments, **environment):
    env = dict(os.environ, SETTLING_HEADER="header.spice", SETTLING_NETLIST="cells.spice",
               SETTLING_RIVAL="rival.spice", SETTLING_WAVE="wave.txt", **environment)
    return subprocess.run([SETTLING / "deck", *[str(a) for a in arguments]], capture_output=True, text=True, env=env)


def test_deck_puts_each_word_in_its_window():
    run = deck("grounded", "settling", "1e-3", "4e-6", "1e-9", "1000000000000000", "0100000000000000", *WORDS[:3])
    assert run.returncode == 0, run.stderr
    lines = {line.split()[0]: line for line in run.stdout.splitlines() if line.startswith("vc")}
    assert lines["vc0"].startswith("vc0 c0 0 dc {vdd} pwl(0 {vdd} 1.000000000e-03 {vdd} 1.000001000e-03 0 ")
    assert lines["vc1"].startswith("vc1 c1 0 dc 0 pwl(0 0 1.000000000e-03 0 1.000001000e-03 {vdd} ")
    assert re.search(r"^tran 4e-6 0\.005 0 4e-6$", run.stdout, re.MULTILINE)


def test_evaluation_deck_powers_up_from_zero():
    run = deck("rival", "evaluation", "1e-3", "4e-6", "1e-9", "1000000000000000")
    assert run.returncode == 0, run.stderr
    assert "vdd vdd 0 dc {vdd} pwl(0 0 1e-6 {vdd})" in run.stdout
    assert "iref 0 vg 1e-9" in run.stdout
    assert re.search(r"^tran .* uic$", run.stdout, re.MULTILINE)


@pytest.mark.parametrize("arguments", [
    ("floating", "settling", "1e-3", "4e-6", "1e-9", "1" * 16),
    ("rival", "settling", "1e-3", "2e-4", "1e-9", "1" * 16),
    ("rival", "settling", "1e-3", "4e-6", "1e-9", "1" * 15),
    ("rival", "settling", "1e-3", "4e-6", "1e-9", *WORDS),
    ("rival", "settling", "-1e-3", "4e-6", "1e-9", "1" * 16),
])
def test_deck_refuses(arguments):
    run = deck(*arguments)
    assert run.returncode != 0
    assert "deck:" in run.stderr
