import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KICK = ROOT / "benches" / "kick"
CASES = ROOT / "tests" / "cases"
ELEMENTS = CASES / "kick_elements.txt"
LOG = CASES / "kick_log.txt"
WAVE = CASES / "kick_wave.txt"
FAKE = CASES / "kick_fake_ngspice"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
RISE, FALL = "2e-6", "6e-6"


def figures_of(text):
    found = {}
    for name, value in FIGURE.findall(text):
        assert name not in found, name
        found[name] = float(value)
    return found


def figures(elements=ELEMENTS, log=LOG, wave=WAVE, rise=RISE, fall=FALL):
    return subprocess.run([KICK / "figures", rise, fall, elements, log, wave], capture_output=True, text=True)


def edited(tmp_path, case, old, new, name=None):
    text = case.read_text()
    assert old in text, old
    path = tmp_path / (name or case.name)
    path.write_text(text.replace(old, new))
    return path


def wave_line(time, vg, kick):
    return f" {time:.10e}    {vg:.10e}    {kick:.10e}"


# step and recovery of the hand-written wave

def test_hand_written_case():
    done = figures()
    assert done.returncode == 0, done.stderr
    found = figures_of(done.stdout)
    assert found["kick_vg_mv"] == pytest.approx(400)
    assert found["kick_rise_step_mv"] == pytest.approx(50)
    assert found["kick_fall_step_mv"] == pytest.approx(40)

    # 1 mV crossed nine tenths and a half of the way from 10 to 0.5 mV
    assert found["kick_rise_recovery_us"] == pytest.approx(1 + 9 / 9.5, abs=1e-4)
    assert found["kick_fall_recovery_us"] == pytest.approx(1 + 2 * 9 / 9.5, abs=1e-4)
    assert found["kick_recovery_us"] == found["kick_fall_recovery_us"]


@pytest.mark.parametrize("departure, recovery", [(0.999e-3, 1 + 9 / 9.5), (1.001e-3, 3 + 0.001 / 1.001)])
def test_recovery_either_side_of_1_mv(departure, recovery, tmp_path):
    wave = edited(tmp_path, WAVE, wave_line(5e-6, 0.4, 0.6), wave_line(5e-6, 0.4 + departure, 0.6))
    found = figures_of(figures(wave=wave).stdout)
    assert found["kick_rise_recovery_us"] == pytest.approx(recovery, abs=1e-4)


@pytest.mark.parametrize("departure", [0.999e-3, -0.999e-3])
def test_recovered_at_the_end_of_the_window(departure, tmp_path):
    wave = edited(tmp_path, WAVE, wave_line(6e-6, 0.4, 0.6), wave_line(6e-6, 0.4 + departure, 0.6))
    assert figures(wave=wave).returncode == 0


@pytest.mark.parametrize("edge, old, new", [
    ("rise", wave_line(6e-6, 0.4, 0.6), wave_line(6e-6, 0.401001, 0.6)),
    ("fall", wave_line(1e-5, 0.4, 0), wave_line(1e-5, 0.398999, 0)),
])
def test_no_recovery_within_the_window_fails(edge, old, new, tmp_path):
    done = figures(wave=edited(tmp_path, WAVE, old, new))
    assert done.returncode != 0
    assert "still" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("old, new, worst", [
    (wave_line(5e-6, 0.4, 0.6), wave_line(5e-6, 0.403, 0.6), 3 + 2 / 3),
    (wave_line(9e-6, 0.3995, 0), wave_line(9e-6, 0.3999, 0), 1 + 2 * 9 / 9.9),
])
def test_worst_recovery_of_either_edge(old, new, worst, tmp_path):
    found = figures_of(figures(wave=edited(tmp_path, WAVE, old, new)).stdout)
    assert found["kick_recovery_us"] == pytest.approx(worst, abs=1e-4)
    assert found["kick_recovery_us"] == max(found["kick_rise_recovery_us"], found["kick_fall_recovery_us"])


@pytest.mark.parametrize("rise_step, fall_step", [(0.05, 0.04), (0.04, 0.05)])
def test_steps_of_unequal_edges_in_both_orders(rise_step, fall_step, tmp_path):
    wave = edited(tmp_path, WAVE, wave_line(2.0001e-6, 0.45, 0.6), wave_line(2.0001e-6, 0.4 + rise_step, 0.6))
    wave = edited(tmp_path, wave, wave_line(6.0001e-6, 0.36, 0), wave_line(6.0001e-6, 0.4 - fall_step, 0))
    found = figures_of(figures(wave=wave).stdout)
    assert found["kick_rise_step_mv"] == pytest.approx(1000 * rise_step)
    assert found["kick_fall_step_mv"] == pytest.approx(1000 * fall_step)


@pytest.mark.parametrize("microseconds", [19.999, 20.001])
def test_recovery_either_side_of_the_row(microseconds, tmp_path):
    late = 2e-6 + microseconds * 1e-6
    lines = WAVE.read_text().splitlines()
    rows = [lines[0], wave_line(0, 0.4, 0), wave_line(2e-6, 0.4, 0), wave_line(2.0001e-6, 0.45, 0.6),
            wave_line(late, 0.4015, 0.6), wave_line(late + 1e-12, 0.4, 0.6), wave_line(30e-6, 0.4, 0.6),
            wave_line(30.0001e-6, 0.395, 0), wave_line(31e-6, 0.4, 0)]
    wave = tmp_path / "wave.txt"
    wave.write_text("\n".join(rows) + "\n")
    found = figures_of(figures(wave=wave, fall="30e-6").stdout)
    assert found["kick_rise_recovery_us"] == pytest.approx(microseconds, abs=1e-5)
    assert found["kick_recovery_us"] == pytest.approx(microseconds, abs=1e-5)


# hand figure: 2.11 fF between vg and the outputs, 12.745 fF on vg, and the
# outputs' 52.33 fF less the coupling's share against the 30 fF kick

def test_hand_figure_of_the_hand_written_case():
    found = figures_of(figures().stdout)
    rail, couple_rail, couple_out, output, kick = 12.745e-15, 2.11e-15, 2.12e-15, 52.33e-15, 30e-15
    swing = 0.6 * kick / (output - couple_out * couple_rail / rail)
    assert found["kick_coupling_ff"] == pytest.approx(2.11)
    assert found["kick_rail_ff"] == pytest.approx(12.745)
    assert found["kick_hand_swing_mv"] == pytest.approx(1000 * swing, abs=1e-3)
    assert found["kick_hand_step_mv"] == pytest.approx(1000 * swing * couple_rail / rail, abs=1e-3)
    assert found["kick_step_error_pct"] == pytest.approx(100 * (1 - 0.05 / (swing * couple_rail / rail)), abs=1e-3)


def test_device_with_drain_and_source_swapped(tmp_path):
    elements = edited(tmp_path, ELEMENTS, "nfet_01v8 vdd vg outa", "nfet_01v8 outa vg vdd")
    log = edited(tmp_path, LOG, "x1.msky130_fd_pr__nfet_01v8[vds] = 1.6000000000e+00",
                 "x1.msky130_fd_pr__nfet_01v8[vds] = -1.600000000e+00")
    log = edited(tmp_path, log, "xtwin.x1.msky130_fd_pr__nfet_01v8[capbd] = 1.5",
                 "xtwin.x1.msky130_fd_pr__nfet_01v8[capbd] = 2.0")
    log = edited(tmp_path, log, "xtwin.x1.msky130_fd_pr__nfet_01v8[capbs] = 2.0", "xtwin.x1.msky130_fd_pr__nfet_01v8[capbs] = 1.5")
    assert figures_of(figures(elements, log).stdout) == figures_of(figures().stdout)


@pytest.mark.parametrize("factor", [0.7999, 0.8001])
def test_step_error_either_side_of_the_row(factor, tmp_path):
    hand = figures_of(figures().stdout)["kick_hand_step_mv"] / 1000
    wave = edited(tmp_path, WAVE, wave_line(2.0001e-6, 0.45, 0.6), wave_line(2.0001e-6, 0.4 + factor * hand, 0.6))
    found = figures_of(figures(wave=wave).stdout)
    assert found["kick_step_error_pct"] == pytest.approx(100 * (1 - factor), abs=1e-3)


# missing and garbled inputs

def garbled():
    return {
        "wave without its header": (WAVE, " time                v(vg)               v(kick)\n", ""),
        "wave with other columns": (WAVE, "v(vg)               v(kick)", "v(outa)             v(kick)"),
        "value that is no number": (WAVE, "4.1000000000e-01", "4.1000000000x-01"),
        "short wave line": (WAVE, "    6.0000000000e-01\n 4.0000000000e-06", "\n 4.0000000000e-06"),
        "time going back": (WAVE, " 7.0000000000e-06", " 5.5000000000e-06"),
        "missing device value": (LOG, "@m.xbias.x1.msky130_fd_pr__nfet_01v8[cgbo] = 0.0000000000e+00\n", ""),
        "repeated device value": (LOG, "kick: end", "@m.xbias.x1.msky130_fd_pr__nfet_01v8[cgbo] = 1.0e-17\nkick: end"),
        "garbled device value": (LOG, "[cgg] = 1.4000000000e-16", "[cgg] = 1.4000000000e-1x"),
        "unparsed element": (ELEMENTS, "capacitor vg 0 10e-15", "capacitor vg 0"),
        "element that is no number": (ELEMENTS, "capacitor vg 0 10e-15", "capacitor vg 0 10f"),
        "no kick capacitor": (ELEMENTS, "capacitor outa kick 30e-15\n", ""),
    }


@pytest.mark.parametrize("case", garbled())
def test_garbled_input_fails(case, tmp_path):
    path, old, new = garbled()[case]
    files = {"elements": ELEMENTS, "log": LOG, "wave": WAVE}
    files[{ELEMENTS: "elements", LOG: "log", WAVE: "wave"}[path]] = edited(tmp_path, path, old, new)
    done = figures(**files)
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("name", ["elements", "log", "wave"])
def test_missing_file_fails(name, tmp_path):
    done = figures(**{name: tmp_path / "absent.txt"})
    assert done.returncode != 0
    assert "cannot read" in done.stderr


@pytest.mark.parametrize("rise, fall", [("6e-6", "2e-6"), ("2e-6", "1e-4"), ("x", "6e-6")])
def test_edges_outside_the_wave_fail(rise, fall):
    assert figures(rise=rise, fall=fall).returncode != 0


# element list

def elements(netlist=CASES / "kick_netlist.spice", deck=CASES / "kick_deck.sp"):
    return subprocess.run([KICK / "elements", netlist, deck], capture_output=True, text=True)


def test_elements_in_the_names_of_the_deck():
    done = elements()
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "device m.xtwin.x0.msky130_fd_pr__nfet_01v8 vdd vg outa",
        "device m.xtwin.x1.msky130_fd_pr__nfet_01v8 outb vg vdd",
        "device m.xtwin.x2.msky130_fd_pr__nfet_01v8 outa vg xtwin.a0_0",
        "capacitor outa vg 3.8e-15",
        "capacitor xtwin.a0_0 vg 1.2e-16",
        "device m.xbias.x0.msky130_fd_pr__nfet_01v8 vg vg xbias.n1",
        "device m.xbias.x1.msky130_fd_pr__nfet_01v8 xbias.n1 vg 0",
        "capacitor vg 0 4.6e-15",
        "capacitor outa kick 30e-15",
        "capacitor outb kick 30e-15",
    ]


@pytest.mark.parametrize("old, new", [
    ("C1 a0_0 vss 1e-16", "xcell outa a0_0 vg c[0] vss sca_unit"),
    ("C1 a0_0 vss 1e-16", "R1 a0_0 vss 100"),
    ("C2 a0_0 vg 1.2e-16", "C2 a0_0 vg 1.2e-1x"),
    ("X2 outa vg a0_0 vss", "X2 outa vg a0_0 vg"),
    (".subckt sca_bias vg vss", ".subckt sca_bias vg vss extra"),
    (".subckt sca_bias vg vss", ".subckt sca_replica vg vss"),
])
def test_netlist_that_the_hand_figure_cannot_read_fails(old, new, tmp_path):
    done = elements(netlist=edited(tmp_path, CASES / "kick_netlist.spice", old, new))
    assert done.returncode != 0
    assert done.stderr.startswith("elements:")


def test_missing_netlist_fails(tmp_path):
    assert elements(netlist=tmp_path / "absent.spice").returncode != 0


# the runner as signoff calls it

def environment(tmp_path, netlist, header):
    path = tmp_path / "header.spice"
    path.write_text(header)
    return dict(os.environ, SIGNOFF_HEADER=str(path), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"),
                SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_SEED="")


@pytest.mark.parametrize("log, status, reason", [
    ("Note: Transient op started\nNote: Transient op finished successfully\nkick: end\n", 0, "fell back"),
    ("Error: no such vector v(vg)\nkick: end\n", 0, "no such vector"),
    ("v(vg) = 4.0e-01\n", 0, "ends before"),
    ("kick: end\n", 1, "status 1"),
])
def test_failed_simulation_fails_the_run(log, status, reason, tmp_path):
    values = environment(tmp_path, CASES / "kick_netlist.spice", "* no models\n")
    (tmp_path / "fake.log").write_text(log)
    values.update(PATH=f"{FAKE}{os.pathsep}{os.environ['PATH']}", KICK_LOG=str(tmp_path / "fake.log"),
                  KICK_STATUS=str(status))
    done = subprocess.run([KICK / "run"], capture_output=True, text=True, env=values)
    assert done.returncode != 0
    assert reason in done.stderr
    assert done.stdout == ""


# one real run of the extracted cells at tt, about half a minute

def test_extracted_cells_at_tt(tmp_path):
    cells = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in ("sca_twin_array", "sca_bias")]
    for path in cells:
        assert path.is_file(), f"{path} is missing: run make netlists"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(path.read_text() for path in cells))
    header = subprocess.run([ROOT / "benches" / "header", "tt", "27", "1.8"], capture_output=True, text=True, check=True)
    done = subprocess.run([KICK / "run"], capture_output=True, text=True, env=environment(tmp_path, netlist, header.stdout))
    assert done.returncode == 0, done.stderr
    found = figures_of(done.stdout)

    # the design current and the first challenge come from their files
    current = [line for line in (ROOT / "benches" / "rival_reference.txt").read_text().splitlines()
               if line.strip() and not line.startswith("#")][0]
    first = [line for line in (ROOT / "benches" / "challenges.txt").read_text().splitlines() if not line.startswith("#")][0]
    deck = (tmp_path / "run" / "kick.sp").read_text()
    assert f"\niref 0 vg {current}\n" in deck
    assert [line.split()[3] == "{vdd}" for line in deck.splitlines() if re.match(r"vc\d+ ", line)] == \
        [bit == "1" for bit in first]

    assert 300 < found["kick_vg_mv"] < 600
    assert 20 < found["kick_rise_step_mv"] < 100
    assert found["kick_step_error_pct"] < 20
    assert 0 < found["kick_rise_recovery_us"] < 200
    assert 0 < found["kick_fall_recovery_us"] < 200
