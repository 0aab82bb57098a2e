import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

import cores
from scapuf import replica
from scapuf.fit import read_parameters
from scapuf.model import read_netlist

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "sca_bias.spice"
REFERENCE = float(next(line for line in (ROOT / "benches" / "rival_reference.txt").read_text().splitlines()
                       if not line.startswith("#")))
DECKS = 6
INSTANCES = 50


def monte_carlo_deck(path, instances, seed=None):
    lines = ["* sca_bias replicas, each fed the design current"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".include {ROOT / 'benches' / 'tolerances_rival.spice'}")
    for instance in range(1, instances + 1):
        lines += [f"xbias{instance} vg{instance} 0 sca_bias", f"iref{instance} 0 vg{instance} {REFERENCE}"]
    lines += [".control", "op"] + [f"print v(vg{instance})" for instance in range(1, instances + 1)]
    lines += [".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def simulate(folder, process, instances, seed=None):
    folder.mkdir()
    monte_carlo_deck(folder / "deck.sp", instances, seed)
    run = subprocess.run([ROOT / "benches" / "run_deck", folder / "deck.sp", SCHEMATIC, process, "-40", "1.71",
                          folder / "run"], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    log = (folder / "run" / "run.log").read_text()
    assert "Transient op" not in log
    gates = [float(line.split()[2]) for line in log.splitlines() if line.startswith("v(vg")]
    assert len(gates) == instances
    return np.array(gates)


# Hand check of design review RB1: the mean shift of vg against a
# mismatch-free replica, from the hand model of the drawn replica, against an
# ngspice Monte Carlo of the schematic alone at ss, -40 C. 300 instances keep
# the Monte Carlo's own error near 0.6 mV of a shift of about 9 mV.
def test_mean_shift_of_vg_agrees_with_the_hand_model(tmp_path):
    jobs = [(tmp_path / "nominal", "ss", 1, None)]
    jobs += [(tmp_path / f"seed{seed}", "ss_mm", INSTANCES, seed) for seed in range(1, DECKS + 1)]
    # One deck of 50 replicas peaks at about 2.8 GB in ngspice, so the decks
    # run no wider than this worker's share of the usable cores.
    with ThreadPoolExecutor(min(len(jobs), cores.own_share())) as pool:
        results = list(pool.map(lambda job: simulate(*job), jobs))
    nominal, gates = results[0][0], np.concatenate(results[1:])
    simulated = gates.mean() - nominal

    corner = read_parameters()["ss_cold"]
    count, height = replica.drawn()
    hand_nominal = replica.instance_gates(corner, REFERENCE, np.zeros((1, count, height)))[0]
    shifts = replica.draw(replica.HAND_INSTANCES, count, height)
    hand = replica.instance_gates(corner, REFERENCE, shifts).mean() - hand_nominal
    assert hand > 0.004
    assert abs(simulated - hand) <= 0.2 * abs(hand), f"ngspice {1000 * simulated:.2f} mV, hand {1000 * hand:.2f} mV"


def test_drawn_replica_is_read_from_the_generator():
    assert replica.drawn() == (16, 4)


@pytest.mark.parametrize("text", ["set stack_count 16\n", "set stack_count 16\nset stack_height 3\n",
                                  "set stack_count sixteen\nset stack_height 4\n"])
def test_garbled_generator_fails(text, tmp_path):
    generator = tmp_path / "sca_bias.tcl"
    generator.write_text(text)
    with pytest.raises(replica.ReplicaError):
        replica.drawn(generator)


def test_height_other_than_one_or_four_fails():
    with pytest.raises(replica.ReplicaError):
        replica.element_current(read_parameters()["tt"], 0.4, np.zeros((2, 3)))


@pytest.mark.parametrize("reference", [1e-18, 1e-3])
def test_reference_outside_the_grid_fails(reference):
    with pytest.raises(replica.ReplicaError):
        replica.instance_gates(read_parameters()["tt"], reference, np.zeros((1, 16, 4)))


def test_gates_follow_each_instance_in_both_orders():
    corner = read_parameters()["tt"]
    shifts = np.zeros((2, 4, 1))
    shifts[0] += 0.02
    gates = replica.instance_gates(corner, 1e-9, shifts)
    swapped = replica.instance_gates(corner, 1e-9, shifts[::-1])
    # drain-induced lowering takes a little of a diode's threshold shift
    assert gates[0] == pytest.approx(gates[1] + 0.02, abs=0.002)
    assert swapped == pytest.approx(gates[::-1])


# The drawn netlist and the generic replica of 16 stacks of four must give
# the same vg, since the hand model carries the same devices in both.
def test_drawn_netlist_gives_the_generic_replica():
    corner = read_parameters()["ss_cold"]
    devices = read_netlist(SCHEMATIC.read_text(), "xbias vg 0 sca_bias\n")
    drawn = replica.network_gates(devices, corner, REFERENCE, np.zeros((1, len(devices))))[0]
    generic = replica.instance_gates(corner, REFERENCE, np.zeros((1, 16, 4)))[0]
    assert drawn == pytest.approx(generic, abs=0.002)


def test_netlist_without_a_replica_fails(tmp_path):
    netlist = ".subckt sca_bias vg vss\nx1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 pd=1 as=0.1 ps=1\n.ends\n"
    devices = read_netlist(netlist, "xbias vg 0 sca_bias\n")
    with pytest.raises(replica.ReplicaError):
        replica.network_gates(devices, read_parameters()["tt"], 1e-9, np.zeros((1, 1)))


@pytest.mark.parametrize("content", ["0.58\n" * 39, "0.58\n" * 39 + "0.5x8\n", ""])
def test_short_or_garbled_gate_file_fails(content, tmp_path):
    path = tmp_path / "gates.txt"
    path.write_text(content)
    with pytest.raises(replica.ReplicaError):
        replica.read_gates(path)
