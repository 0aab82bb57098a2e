import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

import cores
from scapuf import fit
from scapuf.nodeset import nodeset_line
from scapuf.population import PopulationError, compare
from scapuf.model import (ConvergenceError, Network, SmallArray, bracketed_root, parallel_output, read_netlist, series_output,
                          square_output, worst_disagreement)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
UNIT = ROOT / "cells" / "sca_unit.spice"
AGREEMENT = 0.005
SETTLED = 1e-4
CORNERS = {"tt": ("tt", 27, 1.8), "ss_hot": ("ss", 85, 1.71), "ff_hot": ("ff", 85, 1.89),
           "ss_cold": ("ss", -40, 1.71), "ff_cold": ("ff", -40, 1.89), "lowv": ("ss", -40, 1.62)}
MODEL_CORNERS = {"lowv": "ss_cold"}
COLD = ["ss_cold", "ff_cold", "lowv"]
ARRAYS = sorted(path.stem for path in CASES.glob("array_*.sp") if path.stem != "array_2x1_hidden_shift")
PRINTED = re.compile(r"^v\((\w+)\) = (\S+)\s*$", re.MULTILINE)
SHIFT = re.compile(r"^let shifted = base ([+-]) (\S+)\nalter @m\.(\S+)\.msky130_fd_pr__nfet_01v8\[delvto\] = "
                   r"\$&shifted$", re.MULTILINE)
RAIL = re.compile(r"^v\w* (\w+) 0 (\S+)$", re.MULTILINE)

# ngspice falls back to its transient operating point on these cases, or
# its point moves under the tighter gmin or the second start, so they have
# no simulated figure to compare with (design review GR1, device fit report)
UNSETTLED = {
    "ss_cold": ["array_1x2_high", "array_1x2_load16", "array_2x1_high", "array_2x1_low", "array_2x1_split",
                "array_2x2_high", "array_2x2_low", "array_2x2_mixed", "array_4x1_rail300_load64",
                "array_4x4_rail250_load64", "array_cells_2x2"],
    "ff_cold": ["array_1x2_high", "array_2x1_high", "array_2x1_split", "array_2x2_high", "array_2x2_mixed",
                "array_cells_2x2"],
    "lowv": ["array_1x2_high", "array_1x2_load16", "array_2x1_high", "array_2x1_low", "array_2x1_split",
             "array_2x2_high", "array_2x2_low", "array_2x2_mixed", "array_4x1_rail300_load64",
             "array_4x4_rail250_load64", "array_cells_2x2"],
}


class SimulationError(RuntimeError):
    pass


def read_printed(log):
    found = {}
    for line in log.splitlines():
        if line.startswith("v("):
            match = PRINTED.fullmatch(line.strip())
            if not match:
                raise SimulationError(f"unreadable line {line!r}")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise SimulationError(f"unreadable value in {line!r}") from None
    if not found:
        raise SimulationError("no node voltage printed")
    return found


def run_case(deck, corner, folder):
    process, temperature, vdd = CORNERS[corner]
    run = subprocess.run([ROOT / "benches" / "run_deck", deck, UNIT, process, str(temperature), str(vdd), folder],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise SimulationError(run.stdout + run.stderr)
    if "Transient op started" in run.stdout:
        raise SimulationError("ngspice fell back to its transient operating point")
    return read_printed(run.stdout)


def variants(text, nodeset):
    """The case with a tenfold tighter gmin, and with a .nodeset start."""
    if text.count("\nop\n") != 1 or text.count("\n.control\n") != 1:
        raise SimulationError("a case needs one op line and one .control line")
    tight = text.replace("\nop\n", "\nlet tight = $gmin / 10\noption gmin = $&tight\nop\n")
    start = text.replace("\n.control\n", f"\n{nodeset}\n.control\n")
    return {"a tenfold tighter gmin": tight, "a start at the hand model's solution": start}


def simulate(case, corner, folder):
    """At the cold corners the point must also hold, within 0.1 mV, under a
    tenfold tighter gmin and from a second start (architecture, Tolerances,
    rule 3)."""
    printed = run_case(CASES / f"{case}.sp", corner, folder / "rule")
    if corner not in COLD:
        return printed
    for number, (what, text) in enumerate(variants((CASES / f"{case}.sp").read_text(), nodeset(case, corner)).items()):
        deck = folder / f"variant_{number}.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(text)
        node, move = worst_disagreement(run_case(deck, corner, folder / f"variant_{number}"), printed)
        if move >= SETTLED:
            raise SimulationError(f"{what} moves {node} by {1000 * move:.3f} mV")
    return printed


def read_case(case, vdd):
    text = (CASES / f"{case}.sp").read_text()
    netlist = text.split(".control")[0]
    devices = read_netlist(UNIT.read_text() + netlist)
    shifts = {name: float(value) * (1 if sign == "+" else -1) for sign, value, name in SHIFT.findall(text)}
    unknown = set(shifts) - {device.name for device in devices}
    if unknown:
        raise ValueError(f"shifts of unknown devices {sorted(unknown)}")
    rails = {"0": 0.0}
    for node, value in RAIL.findall(netlist):
        rails[node] = vdd if value == "{vdd}" else float(value)
    return devices, shifts, rails


def solve_case(case, corner):
    parameters = fit.read_parameters()[MODEL_CORNERS.get(corner, corner)]
    devices, shifts, rails = read_case(case, CORNERS[corner][2])
    network = Network(devices, rails)
    return network, network.solve(parameters, [[shifts.get(device.name, 0.0) for device in devices]])


def model(case, corner, printed):
    network, solution = solve_case(case, corner)
    return {node: values[0] for node, values in network.voltages(solution, printed).items()}


def nodeset(case, corner):
    return nodeset_line(*solve_case(case, corner))


# Its tests keep to one worker, so that the simulations run once.
@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("arrays")
    jobs = [(case, corner) for case in ARRAYS for corner in CORNERS] + [("array_2x1_hidden_shift", "tt")]

    def attempt(job):
        try:
            return simulate(*job, folder / f"{job[0]}_{job[1]}")
        except SimulationError as error:
            return error

    with ThreadPoolExecutor(cores.own_share()) as pool:
        return dict(zip(jobs, pool.map(attempt, jobs)))


def agreement_cases():
    for corner in CORNERS:
        for case in ARRAYS:
            marks = []
            if case in UNSETTLED.get(corner, []):
                marks = [pytest.mark.xfail(strict=True, raises=SimulationError, reason="no settled ngspice point")]
            yield pytest.param(case, corner, marks=marks, id=f"{case}-{corner}")


@pytest.mark.xdist_group("hand_model_simulated")
@pytest.mark.parametrize("case, corner", list(agreement_cases()))
def test_model_agrees_with_ngspice(case, corner, simulated):
    result = simulated[case, corner]
    if isinstance(result, Exception):
        raise result
    node, difference = worst_disagreement(model(case, corner, result), result)
    assert difference <= AGREEMENT, f"{node} differs by {1000 * difference:.2f} mV"


@pytest.mark.xdist_group("hand_model_simulated")
def test_hidden_shift_just_past_agreement(simulated):
    # the case carries a load shift written as an absolute delvto, which the
    # model's reading of shifts does not take
    result = simulated["array_2x1_hidden_shift", "tt"]
    if isinstance(result, Exception):
        raise result
    node, difference = worst_disagreement(model("array_2x1_hidden_shift", "tt", result), result)
    assert node == "out"
    assert AGREEMENT < difference < 1.3 * AGREEMENT


@pytest.mark.parametrize("modelled, simulated, node, volts", [
    ({"out": 0.100, "x": 0.050}, {"out": 0.101, "x": 0.054}, "x", 0.004),
    ({"out": 0.100, "x": 0.050}, {"out": 0.104, "x": 0.051}, "out", 0.004),
])
def test_worst_disagreement_in_both_orders(modelled, simulated, node, volts):
    found, difference = worst_disagreement(modelled, simulated)
    assert found == node
    assert difference == pytest.approx(volts)


@pytest.mark.parametrize("simulated_out, agrees", [(0.10501, False), (0.10499, True)])
def test_agreement_limit(simulated_out, agrees):
    _, difference = worst_disagreement({"out": 0.100}, {"out": simulated_out})
    assert (difference <= AGREEMENT) == agrees


@pytest.mark.parametrize("modelled, simulated", [
    ({"out": 0.1}, {"out": 0.1, "x": 0.05}),
    ({"out": 0.1}, {}),
    ({"out": float("nan")}, {"out": 0.1}),
])
def test_disagreement_needs_both_solutions(modelled, simulated):
    with pytest.raises(ValueError):
        worst_disagreement(modelled, simulated)


def fake_runs(monkeypatch, outputs):
    """Stands in for ngspice: the rule's run and the two variants print the
    given outputs, in that order."""
    def run(deck, corner, folder):
        return {"out": outputs[folder.name]}
    monkeypatch.setattr(sys.modules[__name__], "run_case", run)


@pytest.mark.parametrize("tight, start, settled", [
    (0.10011, 0.1, False),
    (0.1, 0.10011, False),
    (0.09989, 0.1, False),
    (0.10009, 0.09991, True),
])
def test_cold_point_must_hold_under_both_variants(tight, start, settled, monkeypatch, tmp_path):
    fake_runs(monkeypatch, {"rule": 0.1, "variant_0": tight, "variant_1": start})
    if settled:
        assert simulate("array_1x2_low", "lowv", tmp_path) == {"out": 0.1}
    else:
        with pytest.raises(SimulationError, match="moves out by 0.11"):
            simulate("array_1x2_low", "lowv", tmp_path)


def test_warm_point_needs_no_variants(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {"rule": 0.1})
    assert simulate("array_1x2_low", "tt", tmp_path) == {"out": 0.1}


def test_variants_change_only_gmin_and_start():
    text = (CASES / "array_2x1_high.sp").read_text()
    found = variants(text, ".nodeset v(out)=0.1 v(x)=0.001")
    tight, start = found.values()
    assert tight.replace("let tight = $gmin / 10\noption gmin = $&tight\n", "") == text
    assert start.replace(".nodeset v(out)=0.1 v(x)=0.001\n", "") == text
    assert start.index(".nodeset") < start.index(".control")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(".endc", "op\n.endc"),
    lambda text: text.replace("\nop\n", "\n"),
    lambda text: text.replace("\n.control\n", "\n"),
])
def test_case_without_one_op_fails(edit):
    with pytest.raises(SimulationError):
        variants(edit((CASES / "array_2x1_high.sp").read_text()), ".nodeset v(out)=0.1")


def test_nodeset_names_every_free_node():
    line = nodeset("array_4x4_rail350_load4", "lowv")
    nodes = [word.split("=")[0] for word in line.split()[1:]]
    assert nodes == sorted(["v(out)"] + [f"v(n{column}_{row})" for column in range(1, 5) for row in range(1, 4)])


def test_generated_cases_match_their_generator():
    for path in sorted(CASES.glob("array_*.sp")):
        text = path.read_text()
        if "generated by tests/array_case.tcl" not in text:
            continue
        arguments = text.splitlines()[1].split("tests/array_case.tcl ")[1].split()
        written = subprocess.run(["tclsh", ROOT / "tests" / "array_case.tcl", *arguments], capture_output=True,
                                 text=True, check=True).stdout
        assert written == text, path.name


@pytest.mark.parametrize("arguments", [["2", "2", "4", "0.25", "11"], ["0", "2", "4", "0.25", "11", "40"],
                                       ["2", "2", "4", "high", "11", "40"]])
def test_case_generator_refuses_bad_arguments(arguments):
    run = subprocess.run(["tclsh", ROOT / "tests" / "array_case.tcl", *arguments], capture_output=True, text=True)
    assert run.returncode != 0 and not run.stdout


@pytest.mark.parametrize("log", ["v(out) = 1.2e-01x", "v(out) = \n", "nothing printed here"])
def test_garbled_log_fails(log):
    with pytest.raises(SimulationError):
        read_printed(log)


def small_array(case, vdd):
    devices, shifts, _ = read_case(case, vdd)
    loads = [device for device in devices if device.name.startswith("xload")]
    stochastic = {device.name[1:]: device for device in devices if not device.name.startswith("xload")}
    region = lambda device: (device.drain_area, device.drain_perimeter, device.source_area, device.source_perimeter)
    return SmallArray(tuple(shifts.get(device.name, 0.0) for device in loads), tuple(region(device) for device in loads),
                      {name: shifts.get("x" + name, 0.0) for name in stochastic},
                      {name: region(device) for name, device in stochastic.items()})


@pytest.mark.parametrize("corner", ["tt", "ff_hot", "ss_cold"])
@pytest.mark.parametrize("case, solver", [
    ("array_1x2_split", parallel_output),
    ("array_2x1_low", series_output),
    ("array_2x1_split", series_output),
    ("array_2x2_mixed", square_output),
])
def test_bracketed_solvers_match_newton(case, solver, corner):
    parameters = fit.read_parameters()[corner]
    vdd = CORNERS[corner][2]
    devices, shifts, rails = read_case(case, vdd)
    network = Network(devices, rails)
    solution = network.solve(parameters, [[shifts.get(device.name, 0.0) for device in devices]])
    newton = network.voltages(solution, ["out"])["out"][0]
    assert solver(parameters, vdd, small_array(case, vdd)) == pytest.approx(newton, abs=1e-6)


def test_newton_raises_when_it_cannot_settle():
    parameters = fit.read_parameters()["tt"]
    devices, shifts, rails = read_case("array_2x2_mixed", 1.8)
    with pytest.raises(ConvergenceError):
        Network(devices, rails).solve(parameters, iterations=2)


def test_bracketed_solver_raises_without_a_root():
    with pytest.raises(ConvergenceError):
        bracketed_root(lambda voltage: 1e-15, 0.0, 1.8, "a current that never balances")


@pytest.mark.parametrize("text, message", [
    ("x1 a 0 b 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 pd=1 as=0.1\n", "no ps"),
    ("x1 a 0 b 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.1 pd=1 as=0.1 ps=1\n", "W 1.0"),
    ("x1 a 0 b 0 nokit_nfet w=0.42 l=0.15\n", "unknown subcircuit"),
    (".subckt half a b\nx1 a 0 b 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 pd=1 as=0.1 ps=1\n", "no .ends"),
])
def test_bad_netlist_fails(text, message):
    with pytest.raises(ValueError, match=message):
        read_netlist(text)


def test_unfitted_length_fails():
    parameters = fit.read_parameters()["tt"]
    devices = read_netlist("x1 vdd 0 out 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1 pd=1 as=0.1 ps=1\n"
                           "x2 out 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 pd=1 as=0.1 ps=1\n")
    with pytest.raises(ValueError, match="L 0.5"):
        Network(devices, {"0": 0.0, "vdd": 1.8}).solve(parameters)


def test_case_names_match_the_netlist():
    for case in ARRAYS:
        devices, shifts, _ = read_case(case, 1.8)
        assert shifts and set(shifts) <= {device.name for device in devices}


def twin_netlist(folder):
    netlist = folder / "twin.spice"
    twin = subprocess.run(["tclsh", ROOT / "benches" / "array_study" / "twin.tcl", "64", "6"],
                          capture_output=True, text=True, check=True).stdout
    netlist.write_text(UNIT.read_text() + twin)
    return netlist


def population(corner, vdd, gmin, tmp_path):
    netlist = twin_netlist(tmp_path)
    data = ROOT / "benches" / "array_study"
    rows = compare(corner, vdd, gmin, netlist, data / f"population_{corner}.txt",
                   data / f"population_{corner}_delvto.txt")
    kept = rows[rows[:, 0] == 0]
    assert len(kept) >= 100, f"only {len(kept)} ngspice points to compare"
    return kept[:, 1] - kept[:, 2], kept[:, 3] - kept[:, 4]


def test_model_population_agrees_with_ngspice_at_tt(tmp_path):
    # medians, since three points at gmin 1e-20 are false ngspice solutions
    simulated, modelled = population("tt", 1.8, 1e-20, tmp_path)
    assert np.median(np.abs(simulated - modelled)) < 0.001
    assert np.mean(np.sign(simulated) == np.sign(modelled)) > 0.95
    assert np.median(np.abs(modelled)) == pytest.approx(np.median(np.abs(simulated)), rel=0.1)


# Known miss (design review GR1): at ss, -40 C ngspice falls back or is held
# by gmin at every point, so there is no population to compare with.
@pytest.mark.xfail(strict=True, reason="no settled ngspice point at ss, -40 C")
def test_model_population_agrees_with_ngspice_at_ss_cold(tmp_path):
    simulated, modelled = population("ss_cold", 1.71, 1e-16, tmp_path)
    assert np.median(np.abs(simulated - modelled)) < 0.001


@pytest.mark.parametrize("file, edit", [
    ("outputs", lambda text: text.replace("\n1 3 ", "\n1 3 extra ", 1)),
    ("outputs", lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("2 5 "))),
    ("delvto", lambda text: text.replace("xtwin.xloada1 ", "xtwin.xloadz1 ", 1)),
    ("delvto", lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("3 xtwin.xloadb7 "))),
    ("delvto", lambda text: ""),
])
def test_garbled_population_fails(file, edit, tmp_path):
    data = ROOT / "benches" / "array_study"
    paths = {"outputs": data / "population_tt.txt", "delvto": data / "population_tt_delvto.txt"}
    changed = tmp_path / f"{file}.txt"
    changed.write_text(edit(paths[file].read_text()))
    paths[file] = changed
    with pytest.raises(PopulationError):
        compare("tt", 1.8, 1e-20, twin_netlist(tmp_path), paths["outputs"], paths["delvto"])
