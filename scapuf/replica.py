"""The gate-bias replica sca_bias in the hand model: the vg that a reference
current sets through K diode-connected elements, single minimum fingers or
stacks of four, each with its own threshold shifts.

Usage: python3 -m scapuf.replica [INSTANCES]
       python3 -m scapuf.replica compare CORNER COUNT HEIGHT REFERENCE NOMINAL GATES
The first prints, per replica and corner, the shift of vg against a
mismatch-free replica and the current of a median array device against the
ideal one. The second prints a table row of the same figures from an ngspice
Monte Carlo (NOMINAL, the mismatch-free vg, and GATES, a file of one vg per
line) beside the hand model's.
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

from scapuf.fit import read_parameters
from scapuf.model import Device, Network, bracketed_root, channel_current
from scapuf.study import read_spread

HEIGHTS = (1, 4)
GENERATOR = Path(__file__).resolve().parent.parent / "layout" / "primitives" / "sca_bias.tcl"

# The hand model takes a gate above 0.9 V for an on switch, so the grid of vg
# stops short of it.
GRID = np.linspace(0.05, 0.85, 161)

# drawn regions of a replica element, as a unit cell's stochastic device
AREA = 0.0588
PERIMETER = 0.7

# instances of the hand model beside an ngspice Monte Carlo
HAND_INSTANCES = 1000


class ReplicaError(RuntimeError):
    pass


def drawn(generator=GENERATOR):
    """Element count and height of the drawn sca_bias, from its generator."""
    text = Path(generator).read_text()
    found = {}
    for name in ("stack_count", "stack_height"):
        match = re.search(rf"^set {name} (\d+)\s*$", text, re.MULTILINE)
        if match is None:
            raise ReplicaError(f"{generator}: no {name}")
        found[name] = int(match[1])
    if found["stack_height"] not in HEIGHTS or found["stack_count"] < 1:
        raise ReplicaError(f"{generator}: no replica of {found['stack_count']} x {found['stack_height']}")
    return found["stack_count"], found["stack_height"]


def element_current(corner, gate, shifts):
    """Current of each element at vg; shifts is (elements, height)."""
    shifts = np.atleast_2d(np.asarray(shifts, dtype=float))
    height = shifts.shape[1]
    if height not in HEIGHTS:
        raise ReplicaError(f"no replica of height {height}")
    if height == 1:
        return channel_current(corner.minimum, gate, gate, 0.0, 0.0, shifts[:, 0])[0]
    nodes = ["vg"] + [f"n{k}" for k in range(1, height)] + ["0"]
    devices = [Device(f"d{k}", nodes[k], "vg", nodes[k + 1], 0.15, AREA, PERIMETER, AREA, PERIMETER)
               for k in range(height)]
    network = Network(devices, {"vg": gate, "0": 0.0})
    lowest = network.voltages(network.solve(corner, shifts), [nodes[-2]])[nodes[-2]]
    return channel_current(corner.minimum, gate, lowest, 0.0, 0.0, shifts[:, -1])[0]


def device_current(corner, gate):
    """Current of a mismatch-free minimum device with its gate and drain at vg,
    the measure of the arrays' current that the design current names."""
    return float(channel_current(corner.minimum, gate, gate, 0.0, 0.0)[0])


def ideal_gate(corner, current):
    """vg at which a mismatch-free minimum device carries a current."""
    return bracketed_root(lambda gate: device_current(corner, gate) - current, 0.0, 1.5, "ideal vg")


def nominal_gate(corner, reference, count, height):
    """vg of a mismatch-free replica of count elements at the reference."""
    def excess(gate):
        return math.log(count * element_current(corner, gate, np.zeros((1, height)))[0] / reference)
    return bracketed_root(excess, GRID[0], GRID[-1], "replica vg")


def instance_currents(corner, shifts):
    """Summed replica current of each instance over the grid of vg, as
    (grid, instances); shifts is (instances, count, height)."""
    instances, count, height = shifts.shape
    flat = shifts.reshape(instances * count, height)
    return np.array([element_current(corner, gate, flat).reshape(instances, count).sum(axis=1) for gate in GRID])


def gates_at(currents, reference):
    """vg of each instance where its current over the grid meets the
    reference; currents is (grid, instances)."""
    if np.any(currents[0] >= reference) or np.any(currents[-1] <= reference):
        raise ReplicaError(f"the reference {reference:.3g} A lies outside vg {GRID[0]} to {GRID[-1]} V")
    return np.array([np.interp(np.log(reference), np.log(currents[:, k]), GRID) for k in range(currents.shape[1])])


def instance_gates(corner, reference, shifts):
    """vg of each instance where its replica carries the reference current."""
    return gates_at(instance_currents(corner, shifts), reference)


def network_current(devices, corner, gate, shifts):
    """Channel current that a replica netlist draws from vg, per instance;
    shifts is (instances, devices)."""
    network = Network(devices, {"vg": gate, "0": 0.0})
    solution = network.solve(corner, shifts)
    total = np.zeros(len(shifts))
    for k, device in enumerate(devices):
        if (device.drain == "vg") == (device.source == "vg"):
            continue
        other = device.source if device.drain == "vg" else device.drain
        voltage = network.voltages(solution, [other])[other]
        total += channel_current(corner.channel(device.length), gate, gate, voltage, 0.0, shifts[:, k])[0]
    if not np.all(total > 0):
        raise ReplicaError("the replica netlist draws no current from vg")
    return total


def network_gates(devices, corner, reference, shifts):
    """vg of each instance where a replica netlist carries the reference."""
    shifts = np.atleast_2d(shifts)
    return gates_at(np.array([network_current(devices, corner, gate, shifts) for gate in GRID]), reference)


def draw(instances, count, height, seed=7):
    """Threshold shifts of every replica device, (instances, count, height)."""
    sigma = read_spread()[0.15]
    return np.random.default_rng([seed, count, height]).standard_normal((instances, count, height)) * sigma


def reference_for(corner, count, height, device, instances=40):
    """Reference current that puts the median instance's device current at
    the named value, with the replica's own mismatch."""
    target = ideal_gate(corner, device)
    currents = instance_currents(corner, draw(instances, count, height))
    needed = [np.exp(np.interp(target, GRID, np.log(currents[:, k]))) for k in range(instances)]
    return float(np.median(needed))


def read_gates(path):
    gates = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        try:
            gates.append(float(line))
        except ValueError:
            raise ReplicaError(f"{path}:{number}: unparsed line: {line}") from None
    if len(gates) < 40:
        raise ReplicaError(f"{path}: {len(gates)} values of vg, fewer than 40")
    return np.array(gates)


def figures(shift, slope):
    """Mean, median and sigma of the vg shift, and the median and worst of
    40 of the device current against a mismatch-free replica."""
    ratio = 10 ** (shift / slope)
    return shift.mean(), shift.std(), np.median(ratio), np.quantile(ratio, 1 / 40)


def compare(corner_name, count, height, reference, nominal, gates):
    corner = read_parameters()[corner_name]
    simulated = figures(gates - nominal, corner.minimum.slope)
    shifts = draw(HAND_INSTANCES, count, height)
    hand_nominal = instance_gates(corner, reference, np.zeros((1, count, height)))[0]
    hand = figures(instance_gates(corner, reference, shifts) - hand_nominal, corner.minimum.slope)
    kind = f"{count} x {'finger' if height == 1 else 'stack of 4'}"
    return (f"| {kind} | {corner_name} | {nominal:.4f} | {1000 * simulated[0]:.1f} | {1000 * hand[0]:.1f} | "
            f"{1000 * simulated[1]:.1f} | {1000 * hand[1]:.1f} | {simulated[2]:.3f} | {simulated[3]:.3f} | "
            f"{hand[2]:.3f} | {hand[3]:.3f} |")


def main(arguments):
    if arguments and arguments[0] == "compare":
        if len(arguments) != 7:
            raise ReplicaError("usage: python3 -m scapuf.replica compare CORNER COUNT HEIGHT REFERENCE NOMINAL GATES")
        corner, count, height, reference, nominal, path = arguments[1:]
        print(compare(corner, int(count), int(height), float(reference), float(nominal), read_gates(path)))
        return
    instances = int(arguments[0]) if arguments else 400
    parameters = read_parameters()
    print("replica            corner   vg shift mean  median  sigma  device current median  worst of 40")
    for height in HEIGHTS:
        for count in (4, 16):
            shifts = draw(instances, count, height)
            for name in ("ss_cold", "tt", "ff_hot"):
                corner = parameters[name]
                nominal = ideal_gate(corner, 1e-9)
                reference = count * element_current(corner, nominal, np.zeros((1, height)))[0]
                shift = instance_gates(corner, reference, shifts) - nominal
                ratio = 10 ** (shift / corner.minimum.slope)
                kind = f"{count} x {'finger' if height == 1 else 'stack of 4'}"
                print(f"{kind:17s}  {name:7s}  {1000 * shift.mean():7.1f} mV  {1000 * np.median(shift):6.1f}  "
                      f"{1000 * shift.std():5.1f}  {np.median(ratio):10.3f}  {np.quantile(ratio, 1 / 40):10.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ReplicaError as error:
        sys.exit(f"replica: {error}")
