"""A second starting point for ngspice: the hand model's solution of the
twin arrays without mismatch, as a .nodeset line.

Usage: python3 -m scapuf.nodeset NETLIST CORNER VDD CHALLENGE [VG]
VG is a voltage, or bias:AMPERES for the rival, whose vg the drawn sca_bias
sets from that reference current without mismatch; the line then holds vg.
"""
import sys
from pathlib import Path

from scapuf import replica
from scapuf.fit import read_parameters
from scapuf.model import Network, read_netlist
from scapuf.study import TOP, rails


def main(arguments):
    if len(arguments) not in (4, 5) or len(arguments[3]) != 16 or set(arguments[3]) - {"0", "1"}:
        sys.exit("usage: python3 -m scapuf.nodeset NETLIST CORNER VDD CHALLENGE [VG]")
    netlist, corner, vdd, word = Path(arguments[0]), read_parameters()[arguments[1]], float(arguments[2]), arguments[3]
    gate = arguments[4] if len(arguments) == 5 else "0"
    rail = gate.startswith("bias:")
    if rail:
        count, height = replica.drawn()
        gate = replica.nominal_gate(corner, float(gate[5:]), count, height)
    devices = read_netlist(netlist.read_text(), TOP)
    network = Network(devices, rails(word, vdd, float(gate)))
    line = nodeset_line(network, network.solve(corner))
    print(f"{line} v(vg)={gate:.6g}" if rail else line)


def nodeset_line(network, solution):
    """A .nodeset line at every free node of the first instance of a solution."""
    names = sorted(name for name, root in network.root.items() if root not in network.rails)
    voltages = network.voltages(solution, names)
    return ".nodeset " + " ".join(f"v({name})={voltages[name][0]:.6g}" for name in names)


if __name__ == "__main__":
    main(sys.argv[1:])
