"""The tolerance rule: gmin and abstol per temperature from the hand model.

Usage: python3 -m scapuf.tolerance NETLIST > benches/tolerances.spice
       python3 -m scapuf.tolerance NETLIST REFERENCE > benches/tolerances_rival.spice
ngspice adds gmin across every drain and source junction, so a node at V
with N junction terminals takes N gmin V that the circuit does not carry.
A current error x moves an output by about n Ut x = S x / ln 10, and the
convergence test allows 0.1 mV, so on outa and outb the summed gmin current
must stay below 0.1 mV ln 10 / S of the load current, at every challenge and
instance. gmin is the largest decade under that bound, taken over the
corners that share a temperature, and abstol sits two decades below gmin
times one volt, so that no node of interest is within abstol of balance.
Below 0 C abstol is at least COLD_ABSTOL.

With a REFERENCE current in amperes the rule is applied to the rival, whose
vg comes from that current through the drawn sca_bias, with the replica's
own mismatch in each instance.
"""
import math
import sys
from pathlib import Path

import numpy as np

from scapuf.fit import read_parameters
from scapuf import replica
from scapuf.model import LN10, Network, channel_current, read_netlist
from scapuf.study import CONDITIONS, TOP, instance_shifts, rails, read_challenges

ALLOWED = 1e-4

# At -40 C every operating point of the twin arrays fell back to ngspice's
# transient operating point with abstol at 1e-17 A or below, even for the
# single-segment rival whose devices carry 1e-16 A or more. At 1e-16 A the
# rival converged, and its node voltages then set the convergence of Newton.
COLD_ABSTOL = 1e-16
INSTANCES = 20
LOCKED = ["tt", "tt_low", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "lowv"]


class ToleranceError(RuntimeError):
    pass


def terminals(network, node):
    root = network.root[node]
    return sum((network.root[device.drain] == root) + (network.root[device.source] == root)
               for device in network.devices)


def load_current(network, corner, shifts, output, node):
    """Channel current of the load fingers into an output node at the given
    voltages over the batch."""
    members = [k for k, device in enumerate(network.devices)
               if device.drain == "vdd" and network.root[device.source] == network.root[node]]
    if not members:
        raise ToleranceError(f"no load on {node}")
    current = channel_current(corner.minimum, network.rails["vg"], network.rails["vdd"], output[:, None], 0.0,
                              shifts[:, members])[0]
    return current.sum(axis=1)


def allowed_share(slope):
    """The current error that moves an output by the rule's 0.1 mV, as a share
    of the output's current."""
    return ALLOWED * LN10 / slope


def allowed_gmin(terminals, voltage, current, slope):
    """The largest gmin whose output error stays within the rule's 0.1 mV,
    taken over a batch of voltages and currents."""
    return np.min(allowed_share(slope) * current / (terminals * voltage))


def rival_shifts(devices, corner, shifts, reference):
    """vg of the rival's replica at the corner, and the instances' shifts
    with each instance's own vg taken as a common shift of every vg-gated
    device, which is exact in the hand model."""
    count, height = replica.drawn()
    gate = replica.nominal_gate(corner, reference, count, height)
    gates = replica.instance_gates(corner, reference, replica.draw(len(shifts), count, height))
    gated = np.array([device.gate == "vg" for device in devices])
    return gate, shifts - np.outer(gates - gate, gated)


def bound(devices, condition, reference=None):
    """The largest gmin that the rule allows at one condition, and the
    figures that set it."""
    corner_name, vdd = CONDITIONS[condition]
    corner = read_parameters()[corner_name]
    shifts = instance_shifts(devices, INSTANCES)
    gate = 0.0
    if reference is not None:
        gate, shifts = rival_shifts(devices, corner, shifts, reference)
    allowed = allowed_share(corner.minimum.slope)
    tightest = math.inf
    for word in read_challenges():
        network = Network(devices, rails(word, vdd, gate))
        solution = network.solve(corner, shifts)
        for node in ("outa", "outb"):
            voltage = network.voltages(solution, [node])[node]
            current = load_current(network, corner, shifts, voltage, node)
            if np.any(voltage <= 0) or np.any(current <= 0):
                raise ToleranceError(f"{condition}: {node} has no positive voltage and current")
            tightest = min(tightest, allowed_gmin(terminals(network, node), voltage, current, corner.minimum.slope))
    return tightest, allowed


def decade_below(value):
    return 10.0 ** math.floor(math.log10(value))


def abstol(gmin, temperature):
    value = gmin / 100
    return max(value, COLD_ABSTOL) if temperature < 0 else value


def main(arguments):
    if len(arguments) not in (1, 2):
        raise ToleranceError("usage: python3 -m scapuf.tolerance NETLIST [REFERENCE]")
    path = Path(arguments[0])
    reference = None
    if len(arguments) == 2:
        try:
            reference = float(arguments[1])
        except ValueError:
            raise ToleranceError(f"the reference current {arguments[1]} is no number") from None
        if not 0 < reference < 1e-6:
            raise ToleranceError(f"the reference current {arguments[1]} A is outside 0 to 1 uA")
    devices = read_netlist(path.read_text(), TOP)
    fingers = sum(".xloada" in device.name for device in devices)

    bounds = {condition: bound(devices, condition, reference) for condition in LOCKED}
    by_temperature = {}
    for condition, (limit, _) in bounds.items():
        temperature = read_parameters()[CONDITIONS[condition][0]].temperature
        by_temperature[temperature] = min(by_temperature.get(temperature, math.inf), limit)
    gmin = {temperature: decade_below(limit) for temperature, limit in by_temperature.items()}

    if reference is None:
        print("* Simulator tolerances for every deck of the project, generated by")
        print(f"* python3 -m scapuf.tolerance on the twin arrays with a load of {fingers} fingers.")
    else:
        count, height = replica.drawn()
        print("* Simulator tolerances of the rival, which a deck includes after the")
        print(f"* project's, generated by python3 -m scapuf.tolerance on the twin arrays with")
        print(f"* a load of {fingers} fingers and vg from sca_bias of {count} x {height} at {reference:.3g} A.")
    print("* gmin is the largest decade that keeps the summed gmin current on outa and")
    print("* outb under 0.1 mV ln 10 / S of the load current at every challenge of 20")
    print("* hand-model instances; abstol is two decades below gmin times 1 V, and at")
    print(f"* least {COLD_ABSTOL:.0e} A below 0 C, where a tighter abstol lets no grounded")
    print("* point converge.")
    print("*")
    print("* corner    bound on gmin (S)   allowed share")
    for condition, (limit, allowed) in bounds.items():
        print(f"* {condition:9s} {limit:.3e}           {100 * allowed:.3f} %")
    print(f".option gmin={gmin[27.0]:.0e} abstol={abstol(gmin[27.0], 27.0):.0e} reltol=1e-4")
    print(".control")
    if reference is not None:
        print(f"option gmin={gmin[27.0]:.0e} abstol={abstol(gmin[27.0], 27.0):.0e}")
    for temperature, test in ((-40.0, "$temp < 0"), (85.0, "$temp > 50")):
        print(f"if {test}")
        print(f"  option gmin={gmin[temperature]:.0e} abstol={abstol(gmin[temperature], temperature):.0e}")
        print("end")
    print(".endc")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ToleranceError as error:
        sys.exit(f"tolerance: {error}")
