"""Array study: the hand model over load sizes, corners and mismatch.

Usage: python3 -m scapuf.study NETLIST_FOLDER JOBS GATE
NETLIST_FOLDER holds twin_N.spice for each load size, written by
benches/array_study/study. GATE is the rail vg in V, 0 in the specified
operation. Prints the study table in markdown.
"""
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from scapuf.fit import read_parameters
from scapuf.model import Network, read_netlist

ROOT = Path(__file__).resolve().parent.parent
CHALLENGES = ROOT / "benches" / "challenges.txt"
SPREAD = ROOT / "benches" / "mismatch" / "spread.txt"
LOADS = [16, 32, 64, 128, 256, 512, 1024, 2048]
INSTANCES = 100

# locked corners, and the 1.8 V, 27 C reference of each process
CONDITIONS = {
    "tt": ("tt", 1.80), "tt_low": ("tt", 1.71), "ss_cold": ("ss_cold", 1.71), "ss_hot": ("ss_hot", 1.71),
    "ff_cold": ("ff_cold", 1.89), "ff_hot": ("ff_hot", 1.89), "lowv": ("ss_cold", 1.62),
    "ss_reference": ("ss_reference", 1.80), "ff_reference": ("ff_reference", 1.80),
}
REFERENCE = {"tt": "tt", "tt_low": "tt", "ss_cold": "ss_reference", "ss_hot": "ss_reference", "lowv": "ss_reference",
             "ff_cold": "ff_reference", "ff_hot": "ff_reference"}

# directed challenges for the output range: all ones, and one zero per column
DIRECTED = ["1111111111111111", "0111011101110111"]
TOP = ("xtwin vdd vg outa outb " + " ".join(f"c{bit}" for bit in range(16)) + " f0 f1 f2 f3 0 sca_twin_study\n")


class StudyError(RuntimeError):
    pass


def read_challenges(path=CHALLENGES):
    words = [line.strip() for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(words) != 64 or any(len(word) != 16 or set(word) - {"0", "1"} for word in words):
        raise StudyError(f"{path}: expected 64 words of 16 bits")
    return words


def read_spread(path=SPREAD):
    """Sigma of delvto in V by drawn length, from the typical mismatch run."""
    sigma = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] == "tt_mm":
            sigma[float(words[2])] = float(words[4]) / 1000
    if set(sigma) != {0.15, 0.18}:
        raise StudyError(f"{path}: no typical sigma for both lengths")
    return sigma


def rails(word, vdd, gate=0.0):
    found = {"0": 0.0, "vdd": vdd, "vg": gate}
    for bit in range(16):
        found[f"c{bit}"] = vdd * int(word[bit])
    for column in range(4):
        found[f"f{column}"] = 0.0 if word[4 * column:4 * column + 4] == "1111" else vdd
    return found


def instance_shifts(devices, instances, seed=1):
    """Threshold shifts of every device, drawn so that an instance keeps its
    array devices and its first load fingers whatever the load size."""
    sigma = read_spread()
    loads = {side: np.random.default_rng([seed, index]).standard_normal((instances, max(LOADS)))
             for index, side in enumerate("ab")}
    others = sorted(device.name for device in devices if ".xload" not in device.name)
    drawn = np.random.default_rng([seed, 2]).standard_normal((instances, len(others)))
    column = {name: k for k, name in enumerate(others)}
    shifts = np.empty((instances, len(devices)))
    for k, device in enumerate(devices):
        if ".xload" in device.name:
            side, finger = device.name.split(".xload")[1][0], int(device.name.split(".xload")[1][1:])
            shifts[:, k] = loads[side][:, finger - 1] * sigma[device.length]
        else:
            shifts[:, k] = drawn[:, column[device.name]] * sigma[device.length]
    return shifts


def evaluate(job):
    """Outputs [instances, challenges] of both arrays at one load and condition."""
    fingers, condition, folder, gate = job
    corner_name, vdd = CONDITIONS[condition]
    corner = read_parameters()[corner_name]
    devices = read_netlist(Path(folder, f"twin_{fingers}.spice").read_text(), TOP)
    shifts = instance_shifts(devices, INSTANCES)
    words = read_challenges() + DIRECTED
    outputs = np.empty((2, INSTANCES, len(words)))
    for index, word in enumerate(words):
        network = Network(devices, rails(word, vdd, gate))
        solution = network.solve(corner, shifts)
        voltages = network.voltages(solution, ["outa", "outb"])
        outputs[0, :, index] = voltages["outa"]
        outputs[1, :, index] = voltages["outb"]
    return job[:2], outputs


def figures(outputs, reference=None):
    random = outputs[:, :, :64]
    difference = random[0] - random[1]
    fixed = difference.mean(axis=1)
    spread = math.sqrt(np.mean(difference.var(axis=1)))
    found = {
        "common_mode_mv": 1000 * np.median((random[0] + random[1]) / 2),
        "lowest_mv": 1000 * outputs.min(),
        "highest_mv": 1000 * outputs.max(),
        "median_dv_mv": 1000 * np.median(np.abs(difference)),
        "spread_mv": 1000 * spread,
        "fixed_mv": 1000 * fixed.std(),
        "ratio": fixed.std() / spread,
    }
    if reference is not None:
        flips = (np.sign(difference) != np.sign(reference[0, :, :64] - reference[1, :, :64])).mean(axis=1)
        found["flips_pct"] = 100 * flips.mean()
        found["worst_flips_pct"] = 100 * flips.max()
    return found


def main(arguments):
    if len(arguments) != 3:
        raise StudyError("usage: python3 -m scapuf.study NETLIST_FOLDER JOBS GATE")
    folder, jobs, gate = arguments[0], int(arguments[1]), float(arguments[2])
    tasks = [(fingers, condition, folder, gate) for fingers in LOADS for condition in CONDITIONS]
    with ProcessPoolExecutor(jobs) as pool:
        results = dict(pool.map(evaluate, tasks))

    print(f"{INSTANCES} instances of the twin arrays, the 64 committed challenges, vg = {gate:g} V, "
          "six-segment switch and footer.")
    print()
    print("| Load | Corner | Common mode (mV) | Range (mV) | Median \\|dV\\| (mV) | Challenge spread (mV) "
          "| Fixed offset (mV) | Fixed / spread | Flips mean (worst) (%) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for fingers in LOADS:
        for condition in CONDITIONS:
            if condition.endswith("_reference"):
                continue
            reference = None if condition == "tt" else results[fingers, REFERENCE[condition]]
            found = figures(results[fingers, condition], reference)
            flips = f"{found['flips_pct']:.1f} ({found['worst_flips_pct']:.1f})" if reference is not None else ""
            print(f"| {fingers} | {condition} | {found['common_mode_mv']:.1f} | {found['lowest_mv']:.1f} to "
                  f"{found['highest_mv']:.1f} | {found['median_dv_mv']:.2f} | {found['spread_mv']:.2f} | "
                  f"{found['fixed_mv']:.2f} | {found['ratio']:.2f} | {flips} |")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except StudyError as error:
        sys.exit(f"study: {error}")
