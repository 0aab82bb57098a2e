"""Hand model of the subthreshold current arrays.

Each nfet_01v8 follows equation 1 of "Highly Secure Strong PUF based on
Nonlinearity of MOSFET Subthreshold Operation" (section 3), with the body
term kept, and each drawn drain and source region adds a junction to the
substrate. Currents are in A, voltages in V, areas in um2, lengths in um.
"""
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

LN10 = math.log(10)
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
KIT_DEVICE = "sky130_fd_pr__nfet_01v8"

# a gate at or above this is a conducting switch, treated as a short
ON_GATE = 0.9


class ConvergenceError(RuntimeError):
    pass


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


@dataclass(frozen=True)
class Channel:
    """Equation 1 for one geometry, in its first form with Vth(Vds, Vbs).
    The barrier lowering saturates as lambda Vds / (1 + Vds / V_lambda), and
    lambda grows with reverse body bias as BSIM4's etab term makes it. The
    body effect follows gamma (sqrt(phi - Vbs) - sqrt(phi)), and the slope S
    grows linearly with Vds and Vbs as the kit's BSIM4 swing does. I_S is
    the constant-current convention of 100 nA x W / L."""
    specific: float
    threshold: float
    slope: float
    slope_drain: float
    slope_body: float
    dibl: float
    dibl_voltage: float
    dibl_body: float
    body: float
    surface: float
    ideality: float


@dataclass(frozen=True)
class Junction:
    """Saturation current per area and per perimeter. The perimeter of each
    drain or source is taken less a gate edge, which in the kit's cards
    carries no sidewall current."""
    area: float
    perimeter: float
    gate_edge: float
    emission: float


@dataclass(frozen=True)
class Corner:
    name: str
    temperature: float
    minimum: Channel
    segment: Channel
    junction: Junction

    def channel(self, length):
        if math.isclose(length, 0.15):
            return self.minimum
        if math.isclose(length, 0.18):
            return self.segment
        raise ValueError(f"no fitted channel for L {length} um")


def channel_current(channel, gate, drain, source, bulk, shift=0.0):
    """Current from drain to source, and its derivatives by gate, drain,
    source and bulk voltage. The device is symmetric, so a negative Vds
    swaps the roles of drain and source."""
    gate, drain, source, bulk, shift = np.broadcast_arrays(
        *(np.asarray(value, dtype=float) for value in (gate, drain, source, bulk, shift)))
    forward = drain >= source
    high = np.where(forward, drain, source)
    low = np.where(forward, source, drain)
    vds = high - low
    vbs = np.minimum(bulk - low, channel.surface / 2)

    slope = channel.slope * (1 + channel.slope_drain * vds + channel.slope_body * vbs)
    lowering = 1 + vds / channel.dibl_voltage
    depletion = np.sqrt(channel.surface - vbs)
    barrier = channel.dibl * (1 - channel.dibl_body * vbs)
    overdrive = (gate - low - channel.threshold - shift + barrier * vds / lowering
                 - channel.body * (depletion - math.sqrt(channel.surface)))
    # expm1 keeps the current exact at the microvolt Vds of inner stack nodes
    decay = -channel.ideality * vds / channel.slope * LN10
    saturation = np.exp(decay)
    growth = channel.specific * 10.0 ** (overdrive / slope)
    current = growth * -np.expm1(decay)

    by_gate = current * LN10 / slope
    by_bulk = np.where(bulk - low < channel.surface / 2, current * LN10 * (
        (channel.body / (2 * depletion) - channel.dibl * channel.dibl_body * vds / lowering) / slope
        - overdrive * channel.slope * channel.slope_body / slope ** 2), 0.0)
    by_high = (current * LN10 * (barrier / lowering ** 2 / slope
                                 - overdrive * channel.slope * channel.slope_drain / slope ** 2)
               + growth * saturation * channel.ideality * LN10 / channel.slope)
    by_low = -(by_gate + by_bulk + by_high)

    sign = np.where(forward, 1.0, -1.0)
    by_drain = np.where(forward, by_high, by_low)
    by_source = np.where(forward, by_low, by_high)
    return sign * current, sign * by_gate, sign * by_drain, sign * by_source, sign * by_bulk


def junction_current(junction, temperature, voltage, area, perimeter, terminals=1):
    """Current from drain or source regions at the given voltage into the
    grounded substrate, for the summed area and perimeter of some terminals."""
    saturation = junction.area * area + junction.perimeter * (perimeter - terminals * junction.gate_edge)
    scale = junction.emission * thermal_voltage(temperature)
    exponent = -np.asarray(voltage, dtype=float) / scale
    return saturation * -np.expm1(exponent), saturation * np.exp(exponent) / scale


# Paper's small arrays, solved by bracketed root finding

def _load_current(corner, vdd, output, shifts, loads):
    channel = corner.minimum
    total = 0.0
    for shift, (ad, pd, area, perimeter) in zip(shifts, loads):
        total += channel_current(channel, 0.0, vdd, output, 0.0, shift)[0]
        total -= junction_current(corner.junction, corner.temperature, output, area, perimeter)[0]
    return float(total)


def _sink(corner, drain, source, shift):
    return float(channel_current(corner.minimum, 0.0, drain, source, 0.0, shift)[0])


def _junctions(corner, voltage, regions):
    return float(sum(junction_current(corner.junction, corner.temperature, voltage, area, perimeter)[0]
                     for area, perimeter in regions))


def bracketed_root(function, low, high, what):
    try:
        return brentq(function, low, high, xtol=1e-12, rtol=1e-12, maxiter=200)
    except ValueError as error:
        raise ConvergenceError(f"{what}: no sign change between {low} and {high} V") from error
    except RuntimeError as error:
        raise ConvergenceError(f"{what}: {error}") from error


@dataclass(frozen=True)
class SmallArray:
    """Loads and stochastic devices of a paper's small array, each with its
    threshold shift and drawn (ad, pd, as, ps). Stochastic devices are
    named by column and row as in the paper: m11 and m21 are the top row."""
    load_shifts: tuple
    load_regions: tuple
    shifts: dict
    regions: dict


def parallel_output(corner, vdd, array):
    """1x2 array, equation 4: m11 and m21 from the output to ground."""
    def balance(output):
        sunk = sum(_sink(corner, output, 0.0, array.shifts[name])
                   + _junctions(corner, output, [array.regions[name][:2]]) for name in ("m11", "m21"))
        return _load_current(corner, vdd, output, array.load_shifts, array.load_regions) - sunk
    return bracketed_root(balance, 0.0, vdd, "parallel array output")


def _column_middle(corner, output, top, bottom, array):
    """The node between two series devices, equations 6 and 7."""
    def balance(middle):
        above = _sink(corner, output, middle, array.shifts[top])
        below = _sink(corner, middle, 0.0, array.shifts[bottom])
        regions = [array.regions[top][2:], array.regions[bottom][:2]]
        return above - below - _junctions(corner, middle, regions)
    return bracketed_root(balance, 0.0, output, "series array middle node")


def _column_current(corner, output, top, bottom, array):
    middle = _column_middle(corner, output, top, bottom, array)
    return (_sink(corner, output, middle, array.shifts[top])
            + _junctions(corner, output, [array.regions[top][:2]]))


def series_output(corner, vdd, array):
    """2x1 array, equations 5 to 7: m11 above m12."""
    def balance(output):
        return (_load_current(corner, vdd, output, array.load_shifts, array.load_regions)
                - _column_current(corner, output, "m11", "m12", array))
    return bracketed_root(balance, 1e-9, vdd, "series array output")


def square_output(corner, vdd, array):
    """2x2 array, equations 8 to 12: columns m11 over m12 and m21 over m22."""
    def balance(output):
        return (_load_current(corner, vdd, output, array.load_shifts, array.load_regions)
                - _column_current(corner, output, "m11", "m12", array)
                - _column_current(corner, output, "m21", "m22", array))
    return bracketed_root(balance, 1e-9, vdd, "2x2 array output")


# General arrays, solved by damped Newton iteration on every free node

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    length: float
    drain_area: float
    drain_perimeter: float
    source_area: float
    source_perimeter: float


class Network:
    """Devices between free nodes and fixed rails. Devices whose gate is on
    short their drain to their source and keep only their junctions."""

    def __init__(self, devices, rails):
        self.devices = list(devices)
        self.rails = dict(rails)
        for device in self.devices:
            if device.gate not in self.rails:
                raise ValueError(f"{device.name}: gate {device.gate} is on no rail")

        parent = {}

        def find(node):
            parent.setdefault(node, node)
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        def join(first, second):
            first, second = find(first), find(second)
            if first == second:
                return
            if first in self.rails and second in self.rails:
                raise ValueError(f"an on device shorts rails {first} and {second}")
            if first in self.rails:
                first, second = second, first
            parent[first] = second

        for device in self.devices:
            find(device.drain)
            find(device.source)
            if self.rails[device.gate] >= ON_GATE:
                join(device.drain, device.source)
        self.root = {node: find(node) for node in parent}
        self.free = sorted({root for root in self.root.values() if root not in self.rails})
        self.index = {node: k for k, node in enumerate(self.free)}

    def voltages(self, solution, names):
        """{name: voltages over the batch} for named nodes of a solution."""
        found = {}
        for name in names:
            if name not in self.root:
                raise ValueError(f"no node {name}")
            root = self.root[name]
            found[name] = np.full(solution.shape[0], self.rails[root]) if root in self.rails \
                else solution[:, self.index[root]]
        return found

    def _terminal(self, name):
        root = self.root[name]
        if root in self.rails:
            return -1, self.rails[root]
        return self.index[root], 0.0

    def solve(self, corner, shifts=None, iterations=200):
        """Free-node voltages for a batch of instances. shifts has one row
        of threshold shifts per instance in the order of the devices."""
        count = len(self.devices)
        shifts = np.zeros((1, count)) if shifts is None else np.atleast_2d(np.asarray(shifts, dtype=float))
        if shifts.shape[1] != count:
            raise ValueError(f"{shifts.shape[1]} shifts for {count} devices")
        batch = shifts.shape[0]
        size = len(self.free)
        voltage = np.full((batch, size), 0.05)
        if size == 0:
            return voltage

        channels, junctions = self._stamps(corner)
        limit = 2 * thermal_voltage(corner.temperature)
        for _ in range(iterations):
            residual, magnitude, jacobian = self._currents(corner, channels, junctions, shifts, voltage)
            # each row relative to the node's own current, which spans twenty decades
            residual, jacobian = residual / magnitude, jacobian / magnitude[..., None]
            step = np.clip(np.linalg.solve(jacobian, -residual[..., None])[..., 0], -limit, limit)
            voltage = voltage + step
            # the residual floor is set by rounding where junctions carry most of a node's current
            error = np.abs(residual)
            if np.max(np.abs(step)) < 1e-9 and np.max(error) < 1e-5:
                return voltage
        raise ConvergenceError(f"Newton iteration did not settle in {iterations} steps "
                               f"(last step {np.max(np.abs(step)):.3g} V, residual {np.max(error):.3g})")

    def _stamps(self, corner):
        """Channels grouped by terminals, so that the fingers of a load are
        one element, and the junction regions summed on each free node."""
        groups = {}
        for k, device in enumerate(self.devices):
            if self.rails[device.gate] >= ON_GATE:
                continue
            key = (self.root[device.drain], device.gate, self.root[device.source], device.length)
            if key[0] != key[2]:
                groups.setdefault(key, []).append(k)
        channels = []
        for (drain_root, gate, source_root, length), members in groups.items():
            drain, drain_fixed = self._terminal(drain_root)
            source, source_fixed = self._terminal(source_root)
            if drain < 0 and source < 0:
                continue
            channels.append((np.array(members), corner.channel(length), self.rails[gate],
                             drain, drain_fixed, source, source_fixed))
        junctions = {}
        for device in self.devices:
            for node, area, perimeter in ((device.drain, device.drain_area, device.drain_perimeter),
                                          (device.source, device.source_area, device.source_perimeter)):
                index, _ = self._terminal(node)
                if index >= 0:
                    total = junctions.setdefault(index, [0.0, 0.0, 0])
                    total[0] += area
                    total[1] += perimeter
                    total[2] += 1
        return channels, junctions

    def linearise(self, corner, voltage, shifts=None):
        """Currents leaving each free node, in A, and their Jacobian in A/V,
        at free-node voltages of a batch of instances."""
        voltage = np.atleast_2d(np.asarray(voltage, dtype=float))
        batch, size = voltage.shape
        if size != len(self.free):
            raise ValueError(f"{size} voltages for {len(self.free)} free nodes")
        shifts = np.zeros((batch, len(self.devices))) if shifts is None else np.atleast_2d(shifts)
        channels, junctions = self._stamps(corner)
        residual, _, jacobian = self._currents(corner, channels, junctions, shifts, voltage)
        return residual, jacobian

    def _currents(self, corner, channels, junctions, shifts, voltage):
        """Currents leaving each free node, their summed magnitude and
        their Jacobian, unscaled."""
        batch, size = voltage.shape
        residual = np.zeros((batch, size))
        magnitude = np.full((batch, size), 1e-300)
        jacobian = np.zeros((batch, size, size))
        for members, channel, gate, drain, drain_fixed, source, source_fixed in channels:
            vd = voltage[:, drain, None] if drain >= 0 else drain_fixed
            vs = voltage[:, source, None] if source >= 0 else source_fixed
            terms = channel_current(channel, gate, vd, vs, 0.0, shifts[:, members])
            current, _, by_drain, by_source, _ = (term.sum(axis=1) for term in terms)
            if drain >= 0:
                residual[:, drain] += current
                magnitude[:, drain] += np.abs(current)
                jacobian[:, drain, drain] += by_drain
                if source >= 0:
                    jacobian[:, drain, source] += by_source
            if source >= 0:
                residual[:, source] -= current
                magnitude[:, source] += np.abs(current)
                jacobian[:, source, source] -= by_source
                if drain >= 0:
                    jacobian[:, source, drain] -= by_drain
        for index, (area, perimeter, terminals) in junctions.items():
            current, slope = junction_current(corner.junction, corner.temperature, voltage[:, index],
                                              area, perimeter, terminals)
            residual[:, index] += current
            magnitude[:, index] += np.abs(current)
            jacobian[:, index, index] += slope
        return residual, magnitude, jacobian


def worst_disagreement(modelled, simulated):
    """(node, volts) of the largest difference between two {node: volts}
    solutions, which must name the same nodes."""
    if not simulated or set(modelled) != set(simulated):
        raise ValueError(f"nodes differ: {sorted(modelled)} against {sorted(simulated)}")
    differences = {node: abs(float(modelled[node]) - float(simulated[node])) for node in simulated}
    if not all(math.isfinite(value) for value in differences.values()):
        raise ValueError(f"a solution is not finite: {differences}")
    node = max(differences, key=differences.get)
    return node, differences[node]


# Netlists

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlist(text, top_lines=None):
    """Flattens a SPICE netlist of kit nfets and subcircuits into Devices,
    named by their instance path as ngspice names them (xa.xb.xc)."""
    subcircuits = {}
    body = []
    current = None
    for line in _logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {words[1]}")
            current = words[1]
            subcircuits[current] = (words[2:], [])
        elif words[0] == ".ends":
            if current is None:
                raise ValueError(".ends outside a subcircuit")
            current = None
        elif words[0].startswith("."):
            continue
        elif current is not None:
            subcircuits[current][1].append(words)
        else:
            body.append(words)
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    if top_lines is not None:
        body = [line.lower().split() for line in _logical_lines(top_lines)]

    devices = []

    def expand(lines, prefix, mapping):
        for words in lines:
            if not words[0].startswith("x"):
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model = nodes.pop()
            path = prefix + words[0]
            nodes = [mapping.get(node, node if node == "0" or not prefix else prefix + node) for node in nodes]
            if model == KIT_DEVICE:
                if len(nodes) != 4:
                    raise ValueError(f"{path}: {len(nodes)} terminals")
                drain, gate, source, bulk = nodes
                if bulk not in ("0", "vss"):
                    raise ValueError(f"{path}: bulk on {bulk}, not the substrate")
                try:
                    width = float(parameters["w"])
                    sizes = [float(parameters[key]) for key in ("l", "ad", "pd", "as", "ps")]
                except KeyError as missing:
                    raise ValueError(f"{path}: no {missing.args[0]}") from None
                if not math.isclose(width, 0.42):
                    raise ValueError(f"{path}: W {width} um has no fitted channel")
                devices.append(Device(path, drain, gate, source, *sizes))
            elif model in subcircuits:
                ports, inner = subcircuits[model]
                if len(ports) != len(nodes):
                    raise ValueError(f"{path}: {len(nodes)} nodes for {len(ports)} ports of {model}")
                expand(inner, path + ".", dict(zip(ports, nodes)))
            else:
                raise ValueError(f"{path}: unknown subcircuit {model}")

    expand(body, "", {})
    for device in devices:
        for node in (device.drain, device.source):
            if node == "vss":
                raise ValueError(f"{device.name}: use 0 for ground")
    return devices
