# Operating points at every corner

This report gives the methods that solve the operating points of the schematic
twin 4x4 arrays, how each one is judged, and where each one holds. It follows
the four rules of the architecture's Tolerances section and findings GR1, GR3
and GR4 of the design review. The arrays have 64 load fingers (`twin.tcl 64`)
and the kit's mismatch models with seed 1.

## Reproduced cases

The exploration scripts of the design review were run as they are before
anything was changed.

| Script | Figure | Architecture | This run |
|---|---|---|---|
| `false_op.py` | outputs at gmin 1e-22, vg 0.2 V, fresh and after three challenges | 509 and 471 mV, fallback | 508.85 and 471.45 mV both times, fallback |
| `false_op.py` | outputs at gmin 1e-20 and 1e-18 | 186 and 138 mV | 186.35 and 137.78 mV |
| `gate_bias.py` | flips at ss, 85 C, mean (worst), instances | 15.0 % (25 %), 5 | 15.0 % (25.0 %), 5 |
| `gate_bias.py` | flips at ff, 85 C | 18.8 % (31.2 %), 2 | 18.8 % (31.2 %), 2 |
| `gate_bias.py` | inter-class distance at tt | 52.1 %, 4 instances | 52.1 %, 4 instances |

`gate_bias.py` also printed outputs down to 0.0 mV at tt, 27 C, on points that
showed no fallback note. A false point without a note is therefore possible,
and detecting the fallback does not catch it.

## Fallback handling

`benches/solve` is the one runner for decks of operating points. Every `op` of
the deck's control block is one point. It runs all points in one ngspice run,
with markers around each `op`, and reads the log for ngspice's note "Transient
op started" between the markers of each point. A point that fell back is
solved again in a run of its own, from a `.nodeset` at the nearest point that
converged or, where none did, at the start file's line for that point. The run
fails if that falls back too, and it prints `retried_points`, the number of
points that needed the second try. A garbled log, an ngspice error or a
missing marker fails the run.

`benches/run_deck` now fails on any fallback, and signoff's deck benches
(today only `leakage`) run `benches/no_fallback` as their post script, which
voids the run's figures when its log shows a fallback.

The tests hold the runner to these cases, all in `tests/test_solve.py`.

| Case | Expected | Result |
|---|---|---|
| twin arrays at tt, gmin 1e-22, challenge 7, no start file | fails | fails |
| the same with the hand model's solution as start file | passes, one retried point | passes, 132.6 and 149.2 mV |
| a point that falls back, then converges from the point before it | passes, output of the retry | passes |
| a point that falls back twice | fails | fails |
| logs with a missing, misplaced or repeated marker | fail | fail |
| `benches/run_deck` on a log with a fallback, then without | fails, then passes | fails, then passes |

## Tolerance rule

The rule of the simulation cost report sets gmin per temperature. It was
derived from the convergence test (GR4). The summed gmin current on `outa` and
`outb` stays below 0.1 mV / (n Ut) of their load current, so that it moves an
output by less than the 0.1 mV that the test allows. Below 0 C the rule's
abstol of gmin/100 let no point converge in either gate mode. With abstol at
1e-16 A the rival's single-segment arrays converged at some challenges, so the
tolerance file now sets abstol to 1e-16 A at -40 C. Node voltages then decide
when Newton has converged.

## Cold-corner methods

Three methods were tried at each cold corner, on two challenges, in three
designs: the specified grounded gates with the six-segment switch and footer,
the rival with `vg` at 0.3 V and the same switch, and the rival with a
single-segment switch and footer.

1. An operating point at the rule's gmin, 1e-22, with the rule's abstol.
   This was the state before this work (simulation cost report).
2. An operating point at gmin 1e-22 with abstol 1e-16 A, retried from the
   hand model's solution.
3. The end of a 10,000 s transient from `.ic` at the hand model's solution,
   accepted only when |dV/dt| of each output times its remaining time
   constant is under 0.1 mV. The time constant comes from three samples at a
   third, two thirds and the whole of the transient.

The settling check's tests in `tests/test_solve.py` plant a node with 0.2 mV
still to come, which fails, and one with 0.05 mV, which passes, each
approaching from above and from below. ngspice solves each time step only to
reltol |V| + vntol, so a change within that between samples counts as
settled. A ramp of 49 uV per third at 0.5 V passes and one of 53 uV fails.

Method 1 gave no cold point (simulation cost report). The table gives methods
2 and 3 from the run of `benches/convergence/corners 64 3` on the hand model
refitted for the cold corners (device fit report), whose solution starts
every case, on challenges 0 and 1 of `benches/challenges.txt`. A case runs
both challenges before it stops at a failure, so each cell covers both.

| Corner | Gates | Operating point | Transient of 10,000 s |
|---|---|---|---|
| ss_cold | grounded, six segments | falls back, also from the hand model | 0.10 and 0.84 mV still to come |
| ss_cold | `vg` 0.3 V, six segments | falls back, also from the hand model | holds |
| ss_cold | `vg` 0.3 V, one segment | converges on challenge 0, falls back on challenge 1, also from the hand model | 0.16 mV still to come on challenge 0, drifts without decay on challenge 1 |
| ff_cold | grounded, six segments | falls back, also from the hand model | 0.34 and 0.59 mV still to come |
| ff_cold | `vg` 0.3 V, six segments | falls back, also from the hand model | holds |
| ff_cold | `vg` 0.3 V, one segment | holds | holds |
| lowv | grounded, six segments | falls back, also from the hand model | drifts without decay on challenge 0, 0.85 mV still to come on challenge 1 |
| lowv | `vg` 0.3 V, six segments | falls back, also from the hand model | settles in 10,000 s, but in the transient twice as long `outa` drifts by 0.05 mV without decay on challenge 0 |
| lowv | `vg` 0.3 V, one segment | holds | drifts without decay on both challenges |

"Still to come" is the settling check's estimate for challenges 0 and 1, and a
transient is accepted at under 0.1 mV. "Drifts without decay" means that the
output moved as far or farther in the last third of the transient as in the
second, so no time constant could be fitted.

The run before the refit, on the same decks, differed in three cases. The
six-segment rival's transient at ss_cold drifted without decay on challenge 0,
the one at lowv held, and the single-segment rival's operating point at lowv
moved `outb` by 0.15 mV from the hand model's start on challenge 1. With
grounded gates its transients left 0.96 and 0.27 mV still to come at ss_cold,
0.37 mV and a drift at ff_cold, and 2.07 and 1.53 mV at lowv. The verdicts at
the cold corners therefore depend on where each case starts, and a case that
holds now may fail from another start.

The same decks with grounded gates were also run outside the scripts with
abstol from 1e-12 to 1e-24 A, with a larger iteration limit for the operating
point and with other pivot tolerances, and every cold point still fell back.
Those runs kept no script. Neither did a last try at ss_cold, challenge 0,
which wrote every node voltage at the end of the 10,000 s transient to an
ASCII raw file and solved the operating point from a `.nodeset` at all of
them. It fell back as well, and the fallback printed 472 and 468 mV against
the transient's 40 and 50 mV. Newton therefore fails at these points even from
a start whose outputs move by only 0.6 and 2.1 mV in a further 90,000 s. For
the rival at ss, -40 C, gmin of 1e-18, 1e-19 and 1e-20 S converged at some of
these points and not at others, and 1e-18 S moved the outputs by 0.39 mV, more
than the test allows.

With grounded gates the inner nodes of the off stacks carry some 1e-21 A at
-40 C (design review, GR1). Their time constants are then far longer than the
transient, and the outputs still move by tenths of a millivolt after 10,000 s.
Transients of 100,000 s at ss_cold (`benches/convergence/run ss_mm -40 1.71
ss_cold 64 VG SEGMENTS 1e5 DIR`) did not settle either. With grounded gates
they left 1.83 and 0.40 mV still to come, after 22 and 84 minutes. Between
10,000 and 100,000 s the outputs, 39 to 57 mV, fell by another 0.4 to 2.1 mV,
more than the settling check had estimated at 10,000 s, so the slow nodes have
more than one time constant. The single-segment rival drifted without decay on
challenge 0 and left 0.77 mV on challenge 1, after 29 to 37 minutes per point.

## Cost of the methods

The wall time of one point, library load and netlist included, was read from
the run folders of `benches/convergence/corners 64 3` and of the runs at 256
fingers. These runs kept 6 to 14 ngspice processes busy on 8 cores, with a
load average of 4 to 10.

| Corner | Gates | Method | 64 fingers | 256 fingers |
|---|---|---|---|---|
| tt | grounded | operating point | 6 to 15 s, holds | 15 to 25 s, holds |
| tt | `vg` 0.3 V | operating point | 6 to 8 s, holds | 6 to 10 s, holds |
| ff_cold | `vg` 0.3 V, one segment | operating point | 5 to 8 s, holds | 10 to 18 s, holds |
| ff_cold | `vg` 0.3 V, one segment | transient of 10,000 s | 7 to 11 s, holds | 46 to 49 s, challenge 0 still drifts |
| ff_cold | `vg` 0.3 V, six segments | transient of 10,000 s | 11 to 19 minutes, holds | not run |
| lowv | `vg` 0.3 V, six segments | transient of 10,000 s | 18 to 34 s, held before the refit | 18 to 20 minutes, drifts without decay on challenge 0 and 0.24 mV still to come on challenge 1 |

Each case at 256 fingers is one `benches/convergence/run` with 256 as its
finger count, for example `benches/convergence/run ss_mm -40 1.62 ss_cold 256
0.3 6 1e4 DIR` for lowv. At 256 fingers the transient method no longer holds
at ff_cold or lowv, so more load makes the cold corners harder for the rival
as well.

A transient that did not settle cost 20 s to 24 minutes per point. The ngspice
CPU time per point without the setup of a run is in the simulation cost
report, 0.35 s at tt and 64 fingers and 1.05 s at 256 fingers, and for the
single-segment rival at ff_cold 0.04 to 0.05 s at 64 fingers and 0.42 to 0.71
s at 256 fingers.

## Convergence test

`benches/convergence/run` solves each of two challenges three ways and
requires the outputs to move by less than 0.1 mV between them. For an
operating point, the other two ways are a tenfold tighter gmin and a start
from the hand model's solution. For the transient method, they are a transient
twice as long and a start from the hand model's solution at the process's 27 C
reference. `benches/convergence/corners 64 3` ran every case below on the
refitted hand model and wrote its summary, in 83 minutes on 8 cores.

The summary gives the largest move over both challenges, for the tighter gmin
or the longer transient and for the second start, and the largest estimate
still to come of the transient runs. A dash is a figure that the case did not
reach, and an empty cell one that the method does not give.

| Corner | Gates | Method | Verdict | Tighter or longer (mV) | Second start (mV) | Still to come (mV) |
|---|---|---|---|---|---|---|
| tt | grounded | operating point | holds | 0.0126 | 0.0024 | |
| tt | `vg` 0.3 V | operating point | holds | 0.0000 | 0.0000 | |
| ss_cold | grounded | operating point | fails, falls back | - | - | |
| ss_cold | grounded | transient | fails, not settled | - | - | 0.84 |
| ss_cold | `vg` 0.3 V | operating point | fails, falls back | - | - | |
| ss_cold | `vg` 0.3 V | transient | holds | 0.0095 | 0.0080 | 0.059 |
| ss_cold | `vg` 0.3 V, one segment | operating point | fails, falls back | - | - | |
| ss_cold | `vg` 0.3 V, one segment | transient | fails, drifts | - | - | no decay |
| ff_cold | grounded | operating point | fails, falls back | - | - | |
| ff_cold | grounded | transient | fails, not settled | - | - | 0.59 |
| ff_cold | `vg` 0.3 V | operating point | fails, falls back | - | - | |
| ff_cold | `vg` 0.3 V | transient | holds | 0.0001 | 0.0001 | 0.0001 |
| ff_cold | `vg` 0.3 V, one segment | operating point | holds | 0.0000 | 0.0025 | |
| ff_cold | `vg` 0.3 V, one segment | transient | holds | 0.0025 | 0.0004 | 0.0024 |
| lowv | grounded | operating point | fails, falls back | - | - | |
| lowv | grounded | transient | fails, drifts | - | - | no decay |
| lowv | `vg` 0.3 V | operating point | fails, falls back | - | - | |
| lowv | `vg` 0.3 V | transient | fails, drifts in the longer run | - | - | no decay |
| lowv | `vg` 0.3 V, one segment | operating point | holds | 0.0000 | 0.0000 | |
| lowv | `vg` 0.3 V, one segment | transient | fails, drifts | - | - | no decay |

Only tt meets the convergence test in both gate modes, and with grounded
gates no cold case holds. The six-segment rival, which uses the drawn unit
cell, holds by the transient method at ss_cold and ff_cold. The
single-segment rival holds by the operating point at ff_cold and lowv, and by
the transient at ff_cold.

## Rows left unmeasured

With grounded gates no method gives an operating point at ss_cold, ff_cold or
lowv. The specification's rows that need the arrays at those corners therefore
stay unmeasured. They are `intra_hd` at ss_cold and ff_cold, `lowv_yield`, and
the stretch row `energy_per_bit` at ss_cold, whose evaluation starts from the
tile's operating point. `offset_sigma` at ss_cold measures the comparator
alone and does not depend on the arrays.

At ss_cold and ff_cold the six-segment rival, which is the drawn unit cell,
holds by the transient method at 64 fingers, and at lowv it holds by no
method in this run. At ss_cold a case of two challenges took one minute. At
ff_cold, however, one point took 11 to 19 minutes, so even the short form's 8
instances by 8 challenges do not fit CI, and its rows there stay unmeasured in
CI. At 256 fingers the transient
method held in neither case that was run, ff_cold with one segment and lowv
with six.

The tests keep these cases as listed misses in `tests/test_convergence.py`
(strict expected failures), together with the cases that hold at tt,
ss_cold, ff_cold and lowv.

## The drawn twin arrays at lowv

The study's netlist drives each footer's stack from a source. The drawn
block `sca_twin_array` has the footer's NAND inside it, and at lowv its inner
nodes slow the transient method so much that it gives no figure on the block.
One point, challenge 0 with seed 1 and the rival's `vg` of 0.3 V, took the
following in runs of `benches/array/run` at lowv by hand.

| Netlist | Time for the point | Still to come at 10,000 s |
|---|---|---|
| the study's netlist (`twin.tcl 64 6`) | 17 s | 0.011 mV, settled |
| the block's schematic | 148 s | 0.16 mV, outputs moving by about 0.2 mV between samples |
| the block's schematic with each NAND replaced by sources, for diagnosis only | 18 s | 0.031 mV, settled |
| the extracted block | stopped after 15 minutes, at 4,250 of the 10,000 s | not reached |

Leak resistors on the NAND's inner nodes did not help. The diagnosis runs,
with sources or resistors in place of the NAND, kept no script. The array bench
therefore measures the block at tt, ss_hot and ff_hot, where the operating
point holds in both gate modes, and lowv is a listed miss of the block in
both modes, as ss_cold is.

## The current-referenced rival

With `vg` fed by a reference current into `sca_bias`, the rival's devices
carry nanoamperes at every corner, and the tolerance rule gives it a gmin of
1e-15 S at every temperature at the design current of 1 nA (bounds of 1.6e-15
to 4.9e-15 S, `benches/tolerances_rival.spice`). Under that file the
operating points of the six-segment rival converge by Newton at every
corner, and the fixed 0.3 V rival's transient method and its hours at
ff_cold are no longer needed. `benches/convergence/run` with `bias:1e-9` on
the study's schematic with the schematic `sca_bias` gave, on its two
challenges:

| Corner | Tighter gmin, largest move (mV) | Second start, largest move (mV) | Verdict |
|---|---|---|---|
| tt | 0.0005 | 0.0014 | holds |
| ss_cold | 0.0002 | 0.0000 | holds |
| lowv | 0.0002 | 0.0000 | holds |
| ff_cold | 0.0003 on the first challenge, a fallback on the second | 0.0000 | fails |

At ff_cold the tenfold tighter gmin of 1e-16 S falls back on the second
challenge, from the hand model's start and with Newton's limit raised to 400
iterations (run by hand), while the rule's gmin and the second start agree
within 0.0001 mV. The test keeps it as a listed miss. On the extracted
block the array bench now measures the rival at every locked corner, and a
point of the rival took 0.4 s at ss_cold (benches/array/run by hand, 18
points in 6.6 s).
