"""Hand-model settling time of the twin array outputs after a challenge change."""
import math
import os
import sys
from pathlib import Path

import numpy as np
import scipy.linalg

from scapuf.fit import FitError, read_parameters
from scapuf.model import ON_GATE, ConvergenceError, Network, read_netlist
from scapuf.study import CONDITIONS, TOP, rails

ROOT = Path(__file__).resolve().parent.parent
NETLIST = Path(os.environ.get("SCAPUF_TWIN", ROOT / "build" / "array_study" / "twin_64.spice"))
BAND = 1e-3

# search grid, 200 points a decade
GRID = np.logspace(-12, 6, 18 * 200 + 1)
BISECTIONS = 60

# Drain and source capacitance from the tt cards of sky130_fd_pr__nfet_01v8
# at zero bias, in F/um2 and F/um: cjs per area, cjsws per perimeter less the
# gate edge, and along the gate edge of W = 0.42 um its sidewall cjswgs and
# the overlap cgso.
WIDTH = 0.42
AREA_CAPACITANCE = 1.35e-15
PERIMETER_CAPACITANCE = 3.67e-17
EDGE_CAPACITANCE = 2.38e-16 + 2.45e-16


class SettlingError(RuntimeError):
    pass


def region_capacitance(devices):
    """{node: F} of the drain and source regions on each netlist node."""
    found = {}
    for device in devices:
        for node, area, perimeter in ((device.drain, device.drain_area, device.drain_perimeter),
                                      (device.source, device.source_area, device.source_perimeter)):
            found[node] = found.get(node, 0.0) + (AREA_CAPACITANCE * area
                                                  + PERIMETER_CAPACITANCE * (perimeter - WIDTH)
                                                  + EDGE_CAPACITANCE * WIDTH)
    return found


def member_capacitance(network, regions, outputs):
    """{node: F} of each netlist node on a free node: its own regions, but
    for an output the given total less the regions joined to it, so that the
    free node holding the output sums to that total."""
    found = {node: regions.get(node, 0.0) for node, root in network.root.items() if root in network.index}
    for name, total in outputs.items():
        joined = sum(found[node] for node, root in network.root.items()
                     if root == network.root[name] and node != name)
        if total <= joined:
            raise SettlingError(f"{name}: {total:.4g} F is no more than the {joined:.4g} F of the regions joined to it")
        found[name] = total - joined
    return found


def node_capacitance(network, members):
    capacitance = np.zeros(len(network.free))
    for node, value in members.items():
        capacitance[network.index[network.root[node]]] += value
    return capacitance


def starting_voltages(before, solution, after, members):
    """The operating point of one network carried onto the free nodes of the
    next. A free node that merges several netlist nodes takes the
    capacitance-weighted mean of their voltages, the charge sharing of a
    switch that closes; a node that a switch leaves alone keeps its voltage."""
    earlier = before.voltages(solution, list(members))
    charge = np.zeros(len(after.free))
    for node, value in members.items():
        charge[after.index[after.root[node]]] += value * earlier[node][0]
    return charge / node_capacitance(after, members)


def settling_time(jacobian, capacitance, displacement, outputs):
    """Time after which outputs a and b, given as free-node indices, and their
    difference stay within the band of their final values, for C dv/dt = -J v
    from the displacement v(0)."""
    jacobian = np.asarray(jacobian, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    displacement = np.asarray(displacement, dtype=float)
    size = len(capacitance)
    if jacobian.shape != (size, size) or displacement.shape != (size,):
        raise SettlingError(f"a Jacobian of {jacobian.shape} and a displacement of {displacement.shape} "
                            f"for {size} nodes")
    if not np.all(capacitance > 0):
        raise SettlingError("a node has no positive capacitance")

    # u = sqrt(C) v keeps the nearly symmetric network nearly symmetric
    scale = 1 / np.sqrt(capacitance)
    rates, vectors = scipy.linalg.eig(scale[:, None] * jacobian * scale[None, :])
    if np.any(rates.real <= 0):
        raise SettlingError(f"the linearised network does not decay (slowest rate {rates.real.min():.3g} 1/s)")
    coefficients = np.linalg.solve(vectors, displacement / scale)
    observed = np.zeros((3, size))
    observed[0, outputs[0]] = 1
    observed[1, outputs[1]] = 1
    observed[2] = observed[0] - observed[1]
    weights = (observed * scale[None, :]) @ vectors * coefficients[None, :]

    def waves(times):
        return (weights @ np.exp(-np.outer(rates, np.atleast_1d(times)))).real

    def distance(times):
        return np.max(np.abs(waves(times)), axis=0)

    # start rebuilt from the eigenvectors
    start = observed @ displacement
    error = np.max(np.abs(waves(0.0)[:, 0] - start))
    if error > BAND / 100:
        raise SettlingError(f"the eigenvectors rebuild the start to {1000 * error:.3g} mV only")
    if np.max(np.abs(start)) <= BAND:
        raise SettlingError(f"the outputs move by {1000 * np.max(np.abs(start)):.3g} mV, "
                            f"within the {1000 * BAND:g} mV band")

    # last exit from the band on the grid
    outside = np.flatnonzero(distance(GRID) > BAND)
    if outside.size and outside[-1] == len(GRID) - 1:
        raise SettlingError(f"the outputs are still outside the band at {GRID[-1]:g} s")
    low = GRID[outside[-1]] if outside.size else 0.0
    high = GRID[outside[-1] + 1] if outside.size else GRID[0]

    # bisection to the exit
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high) if low > 0 else high / 2
        if distance(middle)[0] > BAND:
            low = middle
        else:
            high = middle
    return high


def hand_settling(devices, corner, vdd, gate, before, after, capacitances):
    """Settling time of the twin arrays from word before to word after;
    capacitances gives the total of outa and outb in F."""
    first = Network(devices, rails(before, vdd, gate))
    second = Network(devices, rails(after, vdd, gate))
    for network in (first, second):
        for name in capacitances:
            if network.root[name] in network.rails:
                raise SettlingError(f"{name} is joined to the rail {network.root[name]}")
    initial = first.solve(corner)
    final = second.solve(corner)

    members = member_capacitance(second, region_capacitance(devices), capacitances)
    capacitance = node_capacitance(second, members)
    start = starting_voltages(first, initial, second, members)
    _, jacobian = second.linearise(corner, final)
    outputs = [second.index[second.root[name]] for name in ("outa", "outb")]
    return settling_time(jacobian[0], capacitance, start - final[0], outputs)


def word(text):
    if len(text) != 16 or set(text) - {"0", "1"}:
        raise SettlingError(f"{text!r} is no challenge word of 16 bits")
    return text


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SettlingError(f"{what} {text!r} is no number") from None
    if not math.isfinite(value):
        raise SettlingError(f"{what} {text!r} is not finite")
    return value


def main(arguments):
    if len(arguments) != 6:
        raise SettlingError("usage: python3 -m scapuf.settling CONDITION GATE FROM TO CA CB")
    condition, gate, before, after, outa, outb = arguments
    if condition not in CONDITIONS:
        raise SettlingError(f"unknown condition {condition}; one of {', '.join(CONDITIONS)}")
    gate = number(gate, "GATE")
    if not 0 <= gate < ON_GATE:
        raise SettlingError(f"GATE {gate} V lies outside 0 to {ON_GATE} V, where the hand model keeps the loads off")
    before, after = word(before), word(after)
    capacitances = {"outa": number(outa, "CA"), "outb": number(outb, "CB")}
    for name, value in capacitances.items():
        if value <= 0:
            raise SettlingError(f"the capacitance of {name}, {value} F, is not positive")

    if not NETLIST.is_file():
        raise SettlingError(f"no netlist {NETLIST}; make tolerances writes it")
    corner_name, vdd = CONDITIONS[condition]
    corner = read_parameters()[corner_name]
    devices = read_netlist(NETLIST.read_text(), TOP)
    seconds = hand_settling(devices, corner, vdd, gate, before, after, capacitances)
    print(f"hand_settle_s = {seconds:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SettlingError, ConvergenceError, FitError) as error:
        sys.exit(f"settling: {error}")
