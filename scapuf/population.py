"""The hand model against an ngspice population of the twin arrays, instance
by instance, from the delvto that ngspice drew for every device.

Usage: python3 -m scapuf.population CORNER VDD GMIN NETLIST OUTPUTS DELVTO
       python3 -m scapuf.population rival NETLIST BIAS_NETLIST OUTPUTS DELVTO
The second takes the rival's population, whose vg comes from a reference
current into sca_bias, and prints a table of ngspice's figures per reference
current and condition beside the hand model's on the same instances.
"""
import sys
from pathlib import Path

import numpy as np

from scapuf import replica
from scapuf.fit import read_parameters
from scapuf.model import Network, read_netlist
from scapuf.study import CONDITIONS, REFERENCE, TOP, rails, read_challenges

# delvto of a device without mismatch, which the process corner sets (V)
NOMINAL = {"tt": {0.15: 0.0, 0.18: 0.0},
           "ss": {0.15: 0.062203169985, 0.18: 0.054448627302},
           "ff": {0.15: -0.062203169985, 0.18: -0.054448627302}}


class PopulationError(RuntimeError):
    pass


def read_table(path, columns, header="seed"):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or line.startswith("#") or words[0] == header:
            continue
        if len(words) != columns:
            raise PopulationError(f"{path}:{number}: {len(words)} fields, not {columns}")
        rows.append(words)
    if not rows:
        raise PopulationError(f"{path}: no data")
    return rows


def compare(corner_name, vdd, gmin, netlist, outputs, delvto):
    corner = read_parameters()[corner_name]
    process = corner_name.split("_")[0]
    devices = read_netlist(Path(netlist).read_text(), TOP)
    names = {device.name: k for k, device in enumerate(devices)}

    shifts = {}
    for seed, name, value in read_table(delvto, 3):
        if name not in names:
            raise PopulationError(f"{delvto}: unknown device {name}")
        row = shifts.setdefault(int(seed), np.full(len(devices), np.nan))
        row[names[name]] = float(value) - NOMINAL[process][devices[names[name]].length]
    seeds = sorted(shifts)
    if any(np.isnan(shifts[seed]).any() for seed in seeds):
        raise PopulationError(f"{delvto}: a device has no delvto")

    simulated = {}
    for seed, challenge, run_gmin, outa, outb, fallback in read_table(outputs, 6):
        if float(run_gmin) != gmin:
            continue

        # a point that fell back, failed or never ran is not compared
        unsolved = fallback != "0" or "nan" in (outa, outb)
        simulated[int(seed), int(challenge)] = (np.nan, np.nan, True) if unsolved else (float(outa), float(outb), False)
    challenges = sorted({challenge for _, challenge in simulated})
    words = read_challenges()

    matrix = np.array([shifts[seed] for seed in seeds])
    rows = []
    for challenge in challenges:
        network = Network(devices, rails(words[challenge], vdd))
        voltages = network.voltages(network.solve(corner, matrix), ["outa", "outb"])
        for index, seed in enumerate(seeds):
            if (seed, challenge) not in simulated:
                raise PopulationError(f"{outputs}: no point for seed {seed}, challenge {challenge}")
            outa, outb, fallback = simulated[seed, challenge]
            rows.append((fallback, outa, outb, voltages["outa"][index], voltages["outb"][index]))
    return np.array(rows, dtype=float)


# Agreement that the rival's comparison asks of every instance: the share
# of its points whose dV has the hand model's sign, and its vg. The
# population of the bias cell issue met 0.88 and 10.5 mV at worst.
SIGN_AGREEMENT = 0.75
GATE_TOLERANCE = 0.02

RIVAL_CONDITIONS = ["tt", "tt_low", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "lowv", "ss_reference", "ff_reference"]
BIAS_TOP = "xbias vg 0 sca_bias\n"


def read_rival(path):
    """{(condition, reference): (outa, outb, vg)} as (seeds, challenges)
    arrays, nan where a point fell back or has no figure, and the seeds."""
    points = {}
    for condition, reference, seed, challenge, outa, outb, gate, fallback in read_table(path, 8, "condition"):
        if condition not in RIVAL_CONDITIONS:
            raise PopulationError(f"{path}: unknown condition {condition}")
        if fallback not in ("0", "1"):
            raise PopulationError(f"{path}: fallback {fallback} is neither 0 nor 1")
        values = (np.nan,) * 3 if fallback == "1" else tuple(float(value) for value in (outa, outb, gate))
        key = (condition, float(reference), int(seed), int(challenge))
        if key in points:
            raise PopulationError(f"{path}: a second point for {key}")
        points[key] = values
    seeds = sorted({key[2] for key in points})
    challenges = sorted({key[3] for key in points})
    table = {}
    for condition, reference in sorted({key[:2] for key in points}):
        found = np.full((3, len(seeds), len(challenges)), np.nan)
        for i, seed in enumerate(seeds):
            for j, challenge in enumerate(challenges):
                if (condition, reference, seed, challenge) not in points:
                    raise PopulationError(f"{path}: no point for {condition} {reference} seed {seed} challenge {challenge}")
                found[:, i, j] = points[condition, reference, seed, challenge]
        table[condition, reference] = found
    return table, seeds, challenges


def read_rival_shifts(path, devices, seeds):
    """{process: (seeds, devices)} threshold shifts against the process's
    mismatch-free device."""
    index = {device.name: k for k, device in enumerate(devices)}
    shifts = {}
    for process, seed, name, value in read_table(path, 4, "process"):
        if process not in NOMINAL:
            raise PopulationError(f"{path}: unknown process {process}")
        if name not in index:
            raise PopulationError(f"{path}: unknown device {name}")
        row = shifts.setdefault(process, {}).setdefault(int(seed), np.full(len(devices), np.nan))
        row[index[name]] = float(value) - NOMINAL[process][devices[index[name]].length]
    found = {}
    for process, rows in shifts.items():
        if sorted(rows) != seeds or any(np.isnan(row).any() for row in rows.values()):
            raise PopulationError(f"{path}: a device or instance of {process} has no delvto")
        found[process] = np.array([rows[seed] for seed in seeds])
    return found


def modelled(condition, reference, devices, bias, shifts, challenges, currents):
    """The hand model's outa, outb and vg of the same instances, as
    (3, seeds, challenges). currents keeps the replica's current over the
    grid of vg per corner, which every reference reads."""
    corner_name, vdd = CONDITIONS[condition]
    corner = read_parameters()[corner_name]
    process = shifts[corner_name.split("_")[0]]
    array_shifts, bias_shifts = process[:, :len(devices)], process[:, len(devices):]
    if corner_name not in currents:
        currents[corner_name] = np.array([replica.network_current(bias, corner, gate, bias_shifts)
                                          for gate in replica.GRID])
    gates = replica.gates_at(currents[corner_name], reference)

    # each instance's vg as a common shift of the vg-gated devices
    gate = float(np.median(gates))
    gated = np.array([device.gate == "vg" for device in devices])
    array_shifts = array_shifts - np.outer(gates - gate, gated)
    words = read_challenges()
    found = np.empty((3, len(gates), len(challenges)))
    for j, challenge in enumerate(challenges):
        network = Network(devices, rails(words[challenge], vdd, gate))
        voltages = network.voltages(network.solve(corner, array_shifts), ["outa", "outb"])
        found[:, :, j] = voltages["outa"], voltages["outb"], gates
    return found


def rival_figures(values, reference_values):
    """vg, median |dV|, flips against the reference and output range of one
    condition; points without a figure are left out of each."""
    outa, outb, gate = values
    dv = outa - outb
    reference_dv = reference_values[0] - reference_values[1]
    kept = ~np.isnan(dv) & ~np.isnan(reference_dv)
    flips = [100 * np.mean(np.sign(dv[i, kept[i]]) != np.sign(reference_dv[i, kept[i]])) for i in range(len(dv))
             if kept[i].any()]
    outputs = np.concatenate([outa[~np.isnan(outa)], outb[~np.isnan(outb)]])
    instance_gates = np.array([np.median(row[~np.isnan(row)]) for row in gate if (~np.isnan(row)).any()])
    return {"vg": (np.median(instance_gates), instance_gates.min(), instance_gates.max()) if len(instance_gates)
            else (np.nan,) * 3,
            "median_dv": 1000 * np.nanmedian(np.abs(dv)),
            "flips": (np.mean(flips), np.max(flips)) if flips else (np.nan, np.nan),
            "range": (1000 * outputs.min(), 1000 * outputs.max()) if len(outputs) else (np.nan, np.nan),
            "missing": int((~kept).sum())}


def rival(netlist, bias_netlist, outputs, delvto):
    devices = read_netlist(Path(netlist).read_text(), TOP)
    bias = read_netlist(Path(bias_netlist).read_text(), BIAS_TOP)
    table, seeds, challenges = read_rival(outputs)
    shifts = read_rival_shifts(delvto, devices + bias, seeds)
    for process in {CONDITIONS[condition][0].split("_")[0] for condition, _ in table}:
        if process not in shifts:
            raise PopulationError(f"{delvto}: no delvto of the {process} process")

    lines = ["| Reference | Condition | vg median (range), ngspice | Hand model | Median \\|dV\\| (mV), ngspice | "
             "Hand model | Flips mean (worst), ngspice | Hand model | Outputs (mV), ngspice | Hand model | "
             "Points left out |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    currents = {}
    hand = {key: modelled(*key, devices, bias, shifts, challenges, currents) for key in table}
    worst_sign, worst_gate, failures = 1.0, 0.0, []
    for key, values in table.items():
        sign, gate = agreement(values, hand[key])
        for index in np.flatnonzero(sign < SIGN_AGREEMENT):
            failures.append(f"{key[0]} {key[1]:.3g} A seed {seeds[index]}: dV has the hand model's sign at "
                            f"{100 * sign[index]:.0f} % of the points")
        for index in np.flatnonzero(gate > GATE_TOLERANCE):
            failures.append(f"{key[0]} {key[1]:.3g} A seed {seeds[index]}: vg {1000 * gate[index]:.1f} mV from the "
                            "hand model's")
        worst_sign, worst_gate = min(worst_sign, np.nanmin(sign)), max(worst_gate, np.nanmax(gate))
    order = sorted(table, key=lambda key: (key[1], RIVAL_CONDITIONS.index(key[0])))
    for condition, reference in order:
        values = table[condition, reference]
        if condition not in REFERENCE:
            continue
        against = (REFERENCE[condition], reference)
        if against not in table:
            raise PopulationError(f"{outputs}: no reference {against[0]} at {reference:.3g} A")
        simulated = rival_figures(values, table[against])
        model = rival_figures(hand[condition, reference], hand[against])
        lines.append(
            f"| {reference * 1e9:g} nA | {condition} | {simulated['vg'][0]:.3f} ({simulated['vg'][1]:.3f} to "
            f"{simulated['vg'][2]:.3f}) V | {model['vg'][0]:.3f} ({model['vg'][1]:.3f} to {model['vg'][2]:.3f}) V | "
            f"{simulated['median_dv']:.1f} | {model['median_dv']:.1f} | "
            f"{simulated['flips'][0]:.1f} % ({simulated['flips'][1]:.1f} %) | "
            f"{model['flips'][0]:.1f} % ({model['flips'][1]:.1f} %) | "
            f"{simulated['range'][0]:.0f} to {simulated['range'][1]:.0f} | {model['range'][0]:.0f} to "
            f"{model['range'][1]:.0f} | {simulated['missing']} |")
    lines += ["", f"Worst instance: dV has the hand model's sign at {100 * worst_sign:.0f} % of its points, and vg "
              f"is {1000 * worst_gate:.1f} mV from the hand model's."]
    if failures:
        raise PopulationError("the hand model disagrees with ngspice:\n" + "\n".join(failures))
    return lines


def agreement(simulated, modelled):
    """Per instance, the share of its points where ngspice's dV has the hand
    model's sign, and the distance of its median vg from the hand model's;
    nan for an instance without points."""
    dv, hand_dv = simulated[0] - simulated[1], modelled[0] - modelled[1]
    kept = ~np.isnan(dv)
    sign = np.array([np.mean(np.sign(dv[i, kept[i]]) == np.sign(hand_dv[i, kept[i]])) if kept[i].any() else np.nan
                     for i in range(len(dv))])
    gate = np.array([abs(np.median(simulated[2][i, kept[i]]) - modelled[2][i, 0]) if kept[i].any() else np.nan
                     for i in range(len(dv))])
    return sign, gate


def main(arguments):
    if arguments and arguments[0] == "rival":
        if len(arguments) != 5:
            raise PopulationError("usage: python3 -m scapuf.population rival NETLIST BIAS_NETLIST OUTPUTS DELVTO")
        print("\n".join(rival(*arguments[1:])))
        return
    if len(arguments) != 6:
        raise PopulationError("usage: python3 -m scapuf.population CORNER VDD GMIN NETLIST OUTPUTS DELVTO")
    rows = compare(arguments[0], float(arguments[1]), float(arguments[2]), *arguments[3:])
    kept = rows[rows[:, 0] == 0]
    print(f"points = {len(rows)}")
    print(f"fallbacks = {len(rows) - len(kept)}")
    if len(kept) == 0:
        return
    simulated = kept[:, 1] - kept[:, 2]
    modelled = kept[:, 3] - kept[:, 4]
    output_error = np.abs(kept[:, 1:3] - kept[:, 3:5])
    print(f"output_error_median_mv = {1000 * np.median(output_error):.3f}")
    print(f"output_error_worst_mv = {1000 * np.max(output_error):.3f}")
    print(f"dv_error_median_mv = {1000 * np.median(np.abs(simulated - modelled)):.3f}")
    print(f"dv_error_worst_mv = {1000 * np.max(np.abs(simulated - modelled)):.3f}")
    print(f"sign_agreement_pct = {100 * np.mean(np.sign(simulated) == np.sign(modelled)):.1f}")
    print(f"median_dv_ngspice_mv = {1000 * np.median(np.abs(simulated)):.3f}")
    print(f"median_dv_model_mv = {1000 * np.median(np.abs(modelled)):.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PopulationError as error:
        sys.exit(f"population: {error}")
