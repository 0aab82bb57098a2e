"""The hand model against an ngspice population of the twin arrays, instance
by instance, from the delvto that ngspice drew for every device.

Usage: python3 -m scapuf.population CORNER VDD GMIN NETLIST OUTPUTS DELVTO
"""
import sys
from pathlib import Path

import numpy as np

from scapuf.fit import read_parameters
from scapuf.model import Network, read_netlist
from scapuf.study import TOP, rails, read_challenges

# delvto of a device without mismatch, which the process corner sets (V)
NOMINAL = {"tt": {0.15: 0.0, 0.18: 0.0},
           "ss": {0.15: 0.062203169985, 0.18: 0.054448627302},
           "ff": {0.15: -0.062203169985, 0.18: -0.054448627302}}


class PopulationError(RuntimeError):
    pass


def read_table(path, columns):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or line.startswith("#") or words[0] == "seed":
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


def main(arguments):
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
