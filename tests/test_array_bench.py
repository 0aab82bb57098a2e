import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ARRAY = ROOT / "benches" / "array"
DECK = ROOT / "benches" / "array.sp"
CASES = ROOT / "tests" / "cases"
FAKE = CASES / "array_fake_ngspice"
CELLS = [ROOT / "cells" / f"{name}.spice" for name in ("sca_unit", "sca_footer", "sca_load", "sca_twin_array",
                                                                  "sca_bias")]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
FIRST = "1001101111110011"
ONES = "1111111111111111"


def figures_of(text):
    found = {}
    for name, value in FIGURE.findall(text):
        assert name not in found, name
        found[name] = float(value)
    return found


def run(command, *arguments, environment=None):
    return subprocess.run([ARRAY / command, *map(str, arguments)], capture_output=True, text=True, env=environment)


# stand-ins for what benches/solve prints

def point(mode, kind, word, outa, outb, settle=None):
    lines = [f"point {mode} {kind} {word}", f"v(outa) = {outa:.10e}", f"v(outb) = {outb:.10e}"]
    return lines + ([f"settle_mv = {settle:.6f}"] if settle is not None else [])


def result(folder, name, points, closing="retried_points = 0"):
    path = folder / f"{name}.out"
    path.write_text("\n".join([line for one in points for line in one] + [closing]) + "\n")
    return path


def deck(folder, labels):
    path = folder / "deck.sp"
    path.write_text("* stand-in deck\n.control\n" + "".join(f'op\necho "point {label}"\n' for label in labels)
                    + ".endc\n.end\n")
    return path


def committed(count, mode="grounded"):
    return [(mode, "committed", format(k + 1, "016b")) for k in range(count)]


def test_results_of_each_mode_give_the_figures_of_one(tmp_path):
    points = [point(*label, 0.1, 0.12) for label in committed(2)]
    points += [point(*label, 0.2, 0.21 + 0.01 * k) for k, label in enumerate(committed(2, "rival"))]
    path = deck(tmp_path, [" ".join(one[0].split()[1:]) for one in points])
    whole = run("figures", path, result(tmp_path, "whole", points, "retried_points = 3"))
    split = run("figures", path, result(tmp_path, "grounded", points[:2], "retried_points = 1"),
                result(tmp_path, "rival", points[2:], "retried_points = 2"))
    assert whole.returncode == 0 and split.returncode == 0, split.stderr
    assert figures_of(split.stdout) == figures_of(whole.stdout)

    # the results in the other order differ from the deck's
    swapped = run("figures", path, tmp_path / "rival.out", tmp_path / "grounded.out")
    assert swapped.returncode != 0


def figures(folder, points, closing="retried_points = 0", schematic=None):
    path = deck(folder, [" ".join(one[0].split()[1:]) for one in points])
    options = ["-schematic", schematic] if schematic else []
    return run("figures", *options, path, result(folder, "main", points, closing))


# output range: the rows hold it within 0 to 500 mV

@pytest.mark.parametrize("outa, name, expected", [
    (-0.0001, "grounded_out_min_mv", -0.1), (0.0001, "grounded_out_min_mv", 0.1),
    (0.5001, "grounded_out_max_mv", 500.1), (0.4999, "grounded_out_max_mv", 499.9),
])
def test_range_either_side_of_the_rows(outa, name, expected, tmp_path):
    points = [point(*label, outa, 0.2) for label in committed(2)]
    done = figures(tmp_path, points)
    assert done.returncode == 0, done.stderr
    assert figures_of(done.stdout)[name] == pytest.approx(expected)


@pytest.mark.parametrize("values", [[(0.1, 0.3), (0.2, 0.25)], [(0.25, 0.2), (0.3, 0.1)]])
def test_range_over_points_and_outputs_in_both_orders(values, tmp_path):
    points = [point(*label, *pair) for label, pair in zip(committed(2), values)]
    found = figures_of(figures(tmp_path, points).stdout)
    assert found["grounded_out_min_mv"] == pytest.approx(100)
    assert found["grounded_out_max_mv"] == pytest.approx(300)
    assert found["grounded_solved_points"] == 2


@pytest.mark.parametrize("differences", [[0.001, 0.004, 0.002, 0.003], [0.004, 0.003, 0.002, 0.001]])
def test_median_of_the_committed_challenges_in_both_orders(differences, tmp_path):
    points = [point(*label, 0.1 + difference, 0.1) for label, difference in zip(committed(4), differences)]
    points.append(point("grounded", "directed", ONES, 0.4, 0.1))
    found = figures_of(figures(tmp_path, points).stdout)
    assert found["grounded_median_dv_mv"] == pytest.approx(2.5)
    assert found["grounded_out_max_mv"] == pytest.approx(400)
    assert "grounded_schematic_error_mv" not in found


def test_each_mode_has_its_own_figures(tmp_path):
    points = [point(*label, 0.1, 0.12) for label in committed(3)]
    points += [point(*label, 0.2, 0.21) for label in committed(2, "rival")]
    found = figures_of(figures(tmp_path, points).stdout)
    assert found["grounded_median_dv_mv"] == pytest.approx(20)
    assert found["rival_median_dv_mv"] == pytest.approx(10)
    assert (found["grounded_solved_points"], found["rival_solved_points"]) == (3, 2)
    assert found["retried_points"] == 0


# second simulation: the rows hold it within 5 mV

@pytest.mark.parametrize("error", [0.00501, 0.00499])
def test_schematic_error_either_side_of_the_rows(error, tmp_path):
    points = [point(*label, 0.1, 0.2) for label in committed(2)]
    schematic = result(tmp_path, "schematic", [point(*committed(1)[0], 0.1, 0.2 - error)])
    done = figures(tmp_path, points, schematic=schematic)
    assert done.returncode == 0, done.stderr
    found = figures_of(done.stdout)
    assert found["grounded_schematic_error_mv"] == pytest.approx(1000 * error)
    assert "grounded_median_dv_mv" not in found


@pytest.mark.parametrize("shifts", [(0.003, -0.001), (-0.001, 0.003)])
def test_schematic_error_is_the_largest_in_both_orders(shifts, tmp_path):
    points = [point(*label, 0.1, 0.2) for label in committed(1)]
    schematic = result(tmp_path, "schematic", [point(*committed(1)[0], 0.1 + shifts[0], 0.2 + shifts[1])],
                       "retried_points = 1")
    found = figures_of(figures(tmp_path, points, "retried_points = 2", schematic).stdout)
    assert found["grounded_schematic_error_mv"] == pytest.approx(3)
    assert found["retried_points"] == 3


@pytest.mark.parametrize("settles", [(0.02, 0.05), (0.05, 0.02)])
def test_worst_settling_of_both_runs(settles, tmp_path):
    points = [point(*committed(1, "rival")[0], 0.1, 0.2, settle=0.01)]
    schematic = result(tmp_path, "schematic", points, f"worst_settle_mv = {settles[1]}")
    found = figures_of(figures(tmp_path, points, f"worst_settle_mv = {settles[0]}", schematic).stdout)
    assert found["worst_settle_mv"] == pytest.approx(0.05)


def garbled_results():
    good = [point(*label, 0.1, 0.2) for label in committed(2)]
    return {
        "unparsed line": (good + [["Warning: something"]], "retried_points = 0"),
        "value that is no number": ([good[0], [*good[1][:2], "v(outb) = 2.0x-01"]], "retried_points = 0"),
        "missing output": ([good[0], good[1][:2]], "retried_points = 0"),
        "repeated output": ([good[0], good[1] + [good[1][2]]], "retried_points = 0"),
        "missing point": (good[:1], "retried_points = 0"),
        "point out of order": (good[::-1], "retried_points = 0"),
        "no closing figure": (good, ""),
        "point after the closing figure": ([good[0]], "retried_points = 0\n" + "\n".join(good[1])),
    }


@pytest.mark.parametrize("case", garbled_results())
def test_garbled_result_fails(case, tmp_path):
    points, closing = garbled_results()[case]
    path = deck(tmp_path, [" ".join(label) for label in committed(2)])
    done = run("figures", path, result(tmp_path, "main", points, closing))
    assert done.returncode != 0
    assert "_mv" not in done.stdout


def test_missing_files_fail(tmp_path):
    points = [point(*label, 0.1, 0.2) for label in committed(1)]
    path = deck(tmp_path, [" ".join(label) for label in committed(1)])
    main = result(tmp_path, "main", points)
    assert run("figures", path, tmp_path / "absent.out").returncode != 0
    assert run("figures", tmp_path / "absent.sp", main).returncode != 0
    assert run("figures", "-schematic", tmp_path / "absent.out", path, main).returncode != 0


@pytest.mark.parametrize("schematic_points, closing", [
    ([point("grounded", "committed", ONES, 0.1, 0.2)], "retried_points = 0"),
    ([point(*committed(1)[0], 0.1, 0.2)], "worst_settle_mv = 0.01"),
])
def test_schematic_that_does_not_match_fails(schematic_points, closing, tmp_path):
    points = [point(*label, 0.1, 0.2) for label in committed(1)]
    schematic = result(tmp_path, "schematic", schematic_points, closing)
    assert figures(tmp_path, points, schematic=schematic).returncode != 0


def test_schematic_without_a_mode_fails(tmp_path):
    points = [point(*committed(1)[0], 0.1, 0.2), point(*committed(1, "rival")[0], 0.1, 0.2)]
    schematic = result(tmp_path, "schematic", points[:1])
    assert figures(tmp_path, points, schematic=schematic).returncode != 0


# the committed deck and its selections

def test_deck_is_what_its_generator_writes():
    written = subprocess.run(["tclsh", ARRAY / "deck.tcl"], capture_output=True, text=True, check=True).stdout
    assert DECK.read_text() == written


def test_deck_holds_the_committed_and_directed_challenges():
    challenges = re.findall(r"^[01]{16}$", (ROOT / "benches" / "challenges.txt").read_text(), re.MULTILINE)[:16]
    labels = re.findall(r'^echo "point (\S+) (\S+) ([01]{16})"$', DECK.read_text(), re.MULTILINE)
    for mode in ("grounded", "rival"):
        assert [word for each, kind, word in labels if each == mode and kind == "committed"] == challenges
        assert [word for each, kind, word in labels if each == mode and kind == "directed"] == \
            [ONES, "0111011101110111"]


@pytest.mark.parametrize("count, modes, points", [("1", ["grounded", "rival"], 2), ("all", ["rival"], 18),
                                                  ("18", ["grounded"], 18)])
def test_select_takes_whole_points(count, modes, points):
    done = run("select", DECK, count, *modes)
    assert done.returncode == 0, done.stderr
    control = done.stdout.split(".control\n")[1]
    assert control.count("\nop\n") == points
    # the rival's points set the challenge bits only
    grounded = points // len(modes) if "grounded" in modes else 0
    assert control.count("alter ") == 17 * grounded + 16 * (points - grounded)
    assert all(line.strip() and line[0] != "*" for line in control.split(".endc")[0].splitlines())
    assert re.findall(r'^echo "point (\S+) ', control, re.MULTILINE) == \
        [mode for mode in modes for _ in range(points // len(modes))]


@pytest.mark.parametrize("arguments", [("19", "rival"), ("1", "biased"), ("x", "rival"), ("1",)])
def test_select_fails_on_what_the_deck_lacks(arguments):
    done = run("select", DECK, *arguments)
    assert done.returncode != 0
    assert done.stdout == ""


# The stand-in block turns each challenge bit into a current of its own
# weight, so outa reads the challenge back from the sources, and outb the
# gate rail, which the rival's points leave at the vg source's 0 V in a deck
# of both modes.
STAND_IN = ".subckt sca_twin_array outa outb vg " + " ".join(f"c[{bit}]" for bit in range(16)) + " vdd vss\n" + "".join(
    f"g{bit} vss outa c[{bit}] vss {2 ** bit}\n" for bit in range(16)) + "routa outa vss 1\neoutb outb vss vg vss 1\n.ends\n"


@pytest.mark.parametrize("vdd", [1.62, 1.89])
def test_challenge_sources_follow_the_supply(vdd, tmp_path):
    netlist, header, selected = tmp_path / "stand_in.spice", tmp_path / "header.spice", tmp_path / "array.sp"
    netlist.write_text(STAND_IN)
    header.write_text(f".param vdd={vdd}\n")
    selected.write_text(run("select", DECK, "all", "grounded", "rival").stdout)
    done = subprocess.run([ROOT / "benches" / "solve", header, netlist, selected, tmp_path / "run"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    labels = [line.split()[1:] for line in lines if line.startswith("point ")]
    outa = [float(value) for value in re.findall(r"^v\(outa\) = (\S+)$", done.stdout, re.MULTILINE)]
    outb = [float(value) for value in re.findall(r"^v\(outb\) = (\S+)$", done.stdout, re.MULTILINE)]
    assert len(labels) == len(outa) == len(outb) == 36
    for (mode, _kind, word), value, gate in zip(labels, outa, outb):
        assert value == pytest.approx(vdd * int(word[::-1], 2), rel=1e-9)
        assert gate == pytest.approx(0, abs=1e-12)


# starts: the hand model's solution under the netlist's names

def flat_netlist(path, leave_out=()):
    nets = []
    for side in "ab":
        for column in range(4):
            for row in range(4):
                nets += [f"{side}{column}_{row}"] + [f"xcell{side}{column}_{row}_n{k}" for k in range(1, 6)]
            nets += [f"xfooter{side}{column}_{net}" for net in ("s1", "s2", "s3", "s4", "s5", "nand", "n1", "n2", "n3")]
    ports = "outa outb vg " + " ".join(f"c[{bit}]" for bit in range(16)) + " vdd vss"
    lines = [f"R{k} {net} vss 1" for k, net in enumerate(nets) if net not in leave_out]
    path.write_text(f".subckt sca_twin_array {ports}\n" + "\n".join(lines) + "\n.ends\n")
    return path


def starts(tmp_path, netlist, mode="grounded", gate=()):
    selected = tmp_path / "one.sp"
    selected.write_text(run("select", DECK, "1", mode).stdout)
    return run("starts", *gate, selected, netlist, "tt", "1.8", tmp_path / "hand")


def start_values(text):
    assert text.count(".nodeset") == 1
    return dict(re.findall(r"v\(([^)]+)\)=(\S+)", text))


def test_starts_take_the_flat_names_of_an_extracted_block(tmp_path):
    done = starts(tmp_path, flat_netlist(tmp_path / "flat.spice"))
    assert done.returncode == 0, done.stderr
    values = start_values(done.stdout)
    assert len(values) == 2 + 2 * 4 * (4 * 6 + 9)
    assert 0.08 < float(values["outa"]) < 0.15
    assert float(values["xtwin.xcella0_1_n1"]) > 0

    # column 0 of the first challenge, 1001, gives the NAND's inputs c0 to c3
    # as 1, 0, 0, 1; column 2 is all ones
    assert [float(values[f"xtwin.xfootera0_{net}"]) for net in ("nand", "n1", "n2", "n3")] == [1.8, 0, 0.06, 1.8]
    assert [float(values[f"xtwin.xfooterb2_{net}"]) for net in ("nand", "n1", "n2", "n3")] == [0, 0, 0, 0]
    assert float(values["xtwin.xfootera2_s1"]) > 0


def test_starts_take_the_names_of_the_schematic(tmp_path):
    netlist = tmp_path / "schematic.spice"
    netlist.write_text("".join(path.read_text() for path in CELLS))
    done = starts(tmp_path, netlist, "rival", ("-gate", "bias:1e-9"))
    assert done.returncode == 0, done.stderr
    values = start_values(done.stdout)
    assert {"xtwin.xcella0_1.n1", "xtwin.xfooterb3.nand", "xtwin.a3_3"} <= set(values)
    assert not any("_n" in name for name in values)

    # the hand model's replica puts vg near 0.41 V at 1 nA, tt
    assert 0.38 < float(values["vg"]) < 0.44


@pytest.mark.parametrize("gate", [(), ("-gate", "bias:1nA")])
def test_rival_starts_without_a_readable_gate_fail(gate, tmp_path):
    netlist = tmp_path / "schematic.spice"
    netlist.write_text("".join(path.read_text() for path in CELLS))
    done = starts(tmp_path, netlist, "rival", gate)
    assert done.returncode != 0
    assert "vg is not set" in done.stderr


@pytest.mark.parametrize("missing", ["xfooterb3_n2", "xcella1_2_n5", "b0_3"])
def test_starts_fail_on_a_missing_net(missing, tmp_path):
    done = starts(tmp_path, flat_netlist(tmp_path / "flat.spice", leave_out=[missing]))
    assert done.returncode != 0
    assert missing in done.stderr
    assert done.stdout == ""


# the runner as signoff calls it

def environment(tmp_path, corner="tt", header="* no models\n.lib /kit/sky130.lib.spice tt\n", logs=None):
    path = tmp_path / "header.spice"
    path.write_text(header)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(path.read_text() for path in CELLS))
    values = dict(os.environ, SIGNOFF_HEADER=str(path), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"),
                  SIGNOFF_CORNER=corner, SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_SEED="")
    if logs is not None:
        for name, lines in logs.items():
            (tmp_path / f"{name}.log").write_text("\n".join(lines) + "\n")
        values.update(PATH=f"{FAKE}{os.pathsep}{os.environ['PATH']}", FAKE_LOGS=str(tmp_path))
    return values


def section(number, mode, kind, word, outa=0.12, outb=0.13, fallback=False):
    lines = [f"solve: op {number}", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += ["Note: Transient op started", "Note: Transient op finished successfully"] * fallback
    return lines + [f"solve: point {number}", f"point {mode} {kind} {word}", f"v(outa) = {outa:.10e}",
                    f"v(outb) = {outb:.10e}"]


def bench_labels():
    return re.findall(r'^echo "point (\S+) (\S+) ([01]{16})"$', DECK.read_text(), re.MULTILINE)


# one run per gate mode; outb grows by 1 mV a point over both
def main_log(mode, fallback_at=None):
    lines = []
    labels = bench_labels()
    for number, (each, kind, word) in enumerate(labels, 1):
        if each != mode:
            continue
        first = next(k for k, label in enumerate(labels, 1) if label[0] == mode)
        outb = 0.13 + 0.001 * number
        lines += section(number - first + 1, each, kind, word, outb=outb, fallback=number - first + 1 == fallback_at)
    return lines + ["solve: end"]


def main_logs(**changes):
    logs = {"main_grounded_run": main_log("grounded"), "main_rival_run": main_log("rival")}
    logs.update(changes)
    return logs


def schematic_log(mode, outa=0.12):
    outb = 0.131 if mode == "grounded" else 0.132 + 0.018
    return section(1, mode, "committed", FIRST, outa, outb) + ["solve: end"]


@pytest.mark.parametrize("corner", ["slow_hot", "ss_warm"])
def test_corner_without_a_method_fails(corner, tmp_path):
    done = run("run", environment=environment(tmp_path, corner))
    assert done.returncode != 0
    assert corner in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("header", ["* no models\n", ".lib /kit/sky130.lib.spice tt\n.param mc_mm_switch=1\n"])
def test_header_that_hides_the_mismatch_fails(header, tmp_path):
    done = run("run", environment=environment(tmp_path, header=header, logs={}))
    assert done.returncode != 0
    assert "mismatch" in done.stderr


def test_sampled_run_prints_the_median(tmp_path):
    header = "* models\n.param MC_MM_SWITCH=1\n"
    done = run("run", environment=environment(tmp_path, header=header, logs=main_logs()))
    assert done.returncode == 0, done.stderr
    found = figures_of(done.stdout)
    assert set(found) == {f"{mode}_{name}" for mode in ("grounded", "rival")
                          for name in ("out_min_mv", "out_max_mv", "solved_points", "median_dv_mv")} | {"retried_points"}
    assert found["grounded_out_max_mv"] == pytest.approx(148)
    assert found["rival_median_dv_mv"] == pytest.approx(1000 * (0.01 + 0.001 * 26.5))


def test_run_without_mismatch_compares_with_the_schematic(tmp_path):
    logs = main_logs(main_grounded_run=main_log("grounded", fallback_at=3),
                     main_grounded_retry_3=section(3, *bench_labels()[2]) + ["solve: end"],
                     schematic_grounded_run=schematic_log("grounded", 0.1242),
                     schematic_rival_run=schematic_log("rival", 0.1242))
    done = run("run", environment=environment(tmp_path, logs=logs))
    assert done.returncode == 0, done.stderr
    found = figures_of(done.stdout)
    assert found["grounded_schematic_error_mv"] == pytest.approx(4.2)
    assert found["rival_schematic_error_mv"] == pytest.approx(4.2)
    assert found["retried_points"] == 1
    assert "grounded_median_dv_mv" not in found
    assert ".nodeset v(outa)=1.0000000000e-01" in (tmp_path / "run" / "main_grounded" / "retry_3.sp").read_text()


@pytest.mark.parametrize("logs", [
    main_logs(main_rival_run=main_log("rival", fallback_at=3),
              main_rival_retry_3=section(3, *bench_labels()[20], fallback=True) + ["solve: end"]),
    main_logs(main_grounded_run=main_log("grounded")[:5] + ["Error: no such vector v(outa)"] + main_log("grounded")[5:]),
    main_logs(main_rival_run=main_log("rival")[:-9] + ["solve: end"]),
    main_logs(schematic_grounded_run=schematic_log("grounded"), schematic_rival_run=schematic_log("rival")[:-1]),
])
def test_failed_simulation_fails_the_run(logs, tmp_path):
    done = run("run", environment=environment(tmp_path, logs=logs))
    assert done.returncode != 0
    assert done.stdout == ""


# one real run of the schematic at tt, without mismatch

def test_schematic_at_tt(tmp_path):
    header = subprocess.run([ROOT / "benches" / "header", "tt", "27", "1.8"], capture_output=True, text=True, check=True)
    done = run("run", environment=environment(tmp_path, header=header.stdout))
    assert done.returncode == 0, done.stderr
    found = figures_of(done.stdout)
    for mode in ("grounded", "rival"):
        assert 50 < found[f"{mode}_out_min_mv"] < found[f"{mode}_out_max_mv"] < 500
        assert found[f"{mode}_solved_points"] == 18
        assert found[f"{mode}_schematic_error_mv"] == 0
    assert found["retried_points"] == 0
