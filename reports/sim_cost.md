# Simulation cost and tolerances of the twin arrays

This report gives the tolerance rule of the project and the cost of one
ngspice operating point of the schematic twin 4x4 arrays at every locked
corner. The arrays use the kit's mismatch models with seed 1. Up to the
section on load size they have 64 load fingers and six-segment footers
(`twin.tcl 64 6`), and the cost figures of those sections come from
`benches/sim_cost/run`, which wrote the full table with every point's outputs
to the simulation cost table in this folder. It ran 3 ngspice processes at
once, one thread each, on a machine that other runs kept at a load average of
13 to 15, so its wall times are high. The runs were made while the tolerance
file still set gmin by `.option` alone. The script now sets gmin in the
deck's first control line, because the tolerance file sets it per
temperature in a control block of its own.

## Tolerance rule

ngspice adds gmin across every drain and source junction. A node at V with N
junction terminals therefore takes a false N gmin V. A current error x moves
an output by about n Ut x = S x / ln 10, and the convergence test allows 0.1
mV. The rule keeps the summed gmin current on `outa` and `outb` below 0.1 mV
ln 10 / S of the load current, at every challenge of 20 hand-model instances,
and takes the largest decade of gmin under that bound for the corners that
share a temperature. abstol is two decades below gmin times 1 V at 27 and
85 C. At -40 C it is 1e-16 A, because with a tighter abstol no cold point
converged in either gate mode (operating points report).
`python3 -m scapuf.tolerance` (`make tolerances`) computes it from the hand
model and writes `benches/tolerances.spice`, which every deck includes, both
in signoff and in `benches/run_deck`. The control block of that file picks
the value by the run's temperature.

| Corner | Bound on gmin (S) | Allowed share of the load current | gmin of the file (S) | abstol of the file (A) |
|---|---|---|---|---|
| tt | 4.4e-18 | 0.28 % | 1e-18 | 1e-20 |
| tt_low | 4.5e-18 | 0.28 % | 1e-18 | 1e-20 |
| ss_cold | 2.1e-22 | 0.41 % | 1e-22 | 1e-16 |
| ss_hot | 4.7e-15 | 0.27 % | 1e-15 | 1e-17 |
| ff_cold | 5.2e-22 | 0.35 % | 1e-22 | 1e-16 |
| ff_hot | 1.4e-15 | 0.22 % | 1e-15 | 1e-17 |
| lowv | 2.1e-22 | 0.41 % | 1e-22 | 1e-16 |

The allowed share is 0.1 mV / (n Ut) with the fitted slope of each corner.
The bounds were computed for grounded gates. The rival's load current is
larger, so its bound is looser and the same file serves it.

The file holds the values for 64 fingers. The bound tightens only slightly
with the load, because every finger adds its channel current to the output
as well as its junction, and 128 to 512 fingers keep the same decades (see
the section on load size).

`benches/convergence/run` tests the rule on two challenges of the twin arrays
with mismatch. It solves each challenge at the rule's gmin, at a tenfold
tighter gmin, and from a `.nodeset` at the hand model's solution without
mismatch, and it fails on a fallback or on a move of 0.1 mV or more. The
rows for tt_low, ss_hot and ff_hot come from the script's earlier form,
which tightened abstol with gmin. The tt rows come from
`benches/convergence/corners 64 3`, which the operating points report
gives in full with the cold corners.

| Corner | vg (V) | Rule's gmin | Move, tighter gmin (mV) | Move, second start (mV) | Verdict |
|---|---|---|---|---|---|
| tt | 0 | 1e-18 | 0.013 | 0.0045 | holds |
| tt | 0.3 | 1e-18 | 0.0000 | 0.0000 | holds |
| tt_low | 0 | 1e-18 | 0.022 | 0.0095 | holds |
| ss_hot | 0 | 1e-15 | 0.0048 | 0.0000 | holds |
| ff_hot | 0 | 1e-15 | 0.038 | 0.0001 | holds |

At the cold corners no method holds with grounded gates. The rival holds at
ff_cold and lowv by the transient method, and at ff_cold with a
single-segment switch and footer also by Newton, but at ss_cold by no method
(operating points report).

## Cost per operating point

The cost is ngspice's own analysis time per point over 8 challenges in one
run, with the number of the 8 points that fell back. Loading the model
library takes 5.5 to 6.0 s per run before any analysis.

| Corner, vg | 1e-16 | 1e-18 | 1e-20 | 1e-22 | 1e-24 |
|---|---|---|---|---|---|
| tt, 0 | 0.29 s, 0 | 0.29 s, 0 | 12.3 s, 1 | 8.4 s, 1 | |
| tt_low, 0 | 0.29 s, 0 | 0.47 s, 0 | 3.7 s, 0 | 23.6 s, 2 | |
| ss_hot, 0 | 0.27 s, 0 | 0.40 s, 0 | 2.7 s, 0 | 9.4 s, 1 | |
| ff_hot, 0 | 0.29 s, 0 | 0.23 s, 0 | 6.9 s, 0 | 12.7 s, 0 | |
| ss_cold, 0 | 2.6 s, 3 | 9.2 s, 8 | 38.7 s, 8 | 43.4 s, 8 | 55.0 s, 8 |
| ff_cold, 0 | 12.1 s, 8 | 13.7 s, 8 | 41.5 s, 8 | 41.6 s, 8 | 63.7 s, 8 |
| lowv, 0 | 1.9 s, 4 | 7.8 s, 8 | 41.4 s, 8 | over 15 min | over 15 min |
| tt, 0.3 | | 0.38 s, 0 | 6.3 s, 1 | | |
| ff_hot, 0.3 | | 0.33 s, 0 | 1.4 s, 0 | | |
| ss_cold, 0.3 | | 6.6 s, 7 | 42.3 s, 8 | | |

At the rule's tolerances a point costs 0.29 s at tt and about 43 s at
ss_cold, where it is a fallback and so of no use.

At ss_hot and ff_hot the outputs agree within 0.005 mV from 1e-16 to 1e-20.
At tt they agree within 0.02 mV from 1e-18 to 1e-22, and 1e-16 reads 0.5 to
1.4 mV low. At tt_low one point moves by 0.22 mV between 1e-18 and 1e-20, while the
convergence test holds tt_low within 0.022 mV on its two challenges. Some points that
did not fall back still disagree with every looser gmin, for example ss_hot
at 1e-22 by 2.4 mV, so a tighter gmin alone is not a safe reference. At
ff_cold every point falls back at every gmin, and the false outputs agree
within 0.05 mV between 1e-20 and 1e-24. A convergence test that compared
outputs without reading the log for fallbacks would pass ff_cold.

Successive `op` commands in one run gave the same outputs and about the same
cost as one run per challenge (tt, 1e-22: 8.4 against 6.7 s per point), so
ngspice starts each `op` from its own guess and a warm start needs an
explicit `.nodeset`.

## Gmin stepping from zero

Every operating point of the array bench went through `benches/solve`
with `option itl1=400`, and at most points Newton's first try from
ngspice's own guess failed after its 400 iterations. ngspice then went on to
its dynamic gmin stepping, which starts from zero node voltages and found
the point in 65 to 105 iterations. Where the first try failed, it took up to
four fifths of a point's CPU time. `benches/solve` now sends each point straight to
gmin stepping (`option noopiter`), and keeps Newton's first try in every
second try from a `.nodeset` and behind its `-newton` option. The
convergence test solves its rule's and its tighter gmin's runs the new way
and its second start by Newton's iteration from the hand model's solution,
so it now compares the two methods.

`studies/point_cost/run` runs the decks that `benches/solve` wrote in a
signoff run of the array bench again, once without and once with the
option, and writes the point cost table in this folder. The table below is
its run on the decks of the 2-core CI run of commit 326c0fe, with the
unmismatched run and samples 1 and 2 of each corner, two ngspice at once on
two cores that nothing else used. A point's cost is the CPU time of the run
after its set-up, divided by its 18 points, and the set-up is the CPU time
of the same deck up to its control block.

| Corner | Gate mode | Decks | Newton first (s) | Gmin stepping (s) | Iterations, Newton first | Iterations, gmin stepping | Set-up (s) | Largest change (mV) | Fallbacks |
|---|---|---|---|---|---|---|---|---|---|
| tt | grounded | 3 | 0.403 | 0.114 | 491 | 90 | 0.83 | 0.0109 | 0 |
| ss_hot | grounded | 3 | 0.253 | 0.067 | 445 | 65 | 0.65 | 0.0000 | 0 |
| ff_hot | grounded | 3 | 0.132 | 0.065 | 196 | 67 | 0.75 | 0.0004 | 0 |
| tt | rival | 3 | 0.253 | 0.099 | 295 | 83 | 1.02 | 0.0172 | 0 |
| tt_low | rival | 3 | 0.201 | 0.113 | 278 | 84 | 0.88 | 0.0000 | 0 |
| ss_cold | rival | 3 | 0.083 | 0.086 | 100 | 105 | 0.78 | 0.0452 | 0 |
| ss_hot | rival | 3 | 0.336 | 0.078 | 477 | 76 | 0.79 | 0.0001 | 0 |
| ff_cold | rival | 3 | 0.151 | 0.093 | 181 | 88 | 0.80 | 0.0000 | 0 |
| ff_hot | rival | 3 | 0.331 | 0.078 | 449 | 71 | 0.85 | 0.0005 | 0 |
| lowv | rival | 3 | 0.108 | 0.117 | 76 | 104 | 1.03 | 0.0411 | 0 |

The outputs moved by 0.045 mV at most, well inside the convergence test's
0.1 mV. The largest moves are at ss_cold and lowv, where Newton's first try
had converged at most points of the rival's runs, so that gmin stepping
reached another point of the same tolerances, and those corners gain
nothing. No point fell back either way. On the twin arrays of
`tests/test_solve.py`, at gmin 1e-22 and tt, Newton's first try falls back
and needs the hand model's `.nodeset`, while gmin stepping solves the point
at once, 0.0013 mV from the warm start.

Of the 542 figures of the sign-off run, 475 came out to every printed digit
in the 2-core CI run of commit 5e53308 as in that of commit 326c0fe before
the change. The 67 others are the array bench's outputs and
`settling_rival_ones`, each taken from an operating point, and they moved by
0.0185 mV at most. The convergence test holds with the new method as it did
with the old, with moves of 0.0136 and
0.0024 mV at tt with grounded gates, 0.0005 and 0.0014 mV for the rival at
tt, and 0.0002 mV at most for the rival at ss_cold and lowv, under the
tighter gmin and from the second start. At ff_cold the tighter gmin still
falls back on the second challenge, while the rule's run and the second
start agree within 0.0001 mV (`benches/convergence/run` with `bias:1e-9`,
run on this change).

The settling bench solves its operating points the same way. A settling
transient computes an operating point of its own at its start, and that
one keeps Newton's first try: without it the grounded gates' transient at tt
took other time steps, and its worst settling moved from 692.9 to 699.9 ms
(`signoff sim` of the settling bench at tt). With it every settling figure
but `settling_rival_ones` came out as before, and the bench's runs took 11.8
CPU-minutes on 2 cores in place of 20.0.

## Other attempts of the cost repair

Each was measured on the array bench's decks of the 2-core CI run of
commit 326c0fe, one ngspice on one core, and compared with the deck as
signoff ran it.

| Attempt | Measured | Kept |
|---|---|---|
| `option noopiter`, gmin stepping from zero | tt_low sample 7, rival: 8.1 s for 18 points and 8746 iterations as run, 3.7 s and 1528 iterations with the option; the table above for every corner | yes |
| DC sweep of a source that steps the challenge through B sources, a continuation that ngspice runs itself | the same deck: 12.2 s and 8763 iterations for the 18 points. ngspice's warm Newton iteration from the previous point did not converge, even at one challenge repeated, and each step fell back to a cold operating point | no |
| one `.nodeset` at the first point's solution for all 18 points | tt sample 1, rival: 6.9 s and 1916 iterations, against 3.5 s and 1514 with gmin stepping; the points took 7 to 226 iterations each | no |
| `.nodeset` at the previous challenge's solution | tt sample 1, rival: the next point took 45 iterations, but a `.nodeset` holds for a whole run, so each point would need a run of its own with a set-up of 0.8 to 1.0 s, ten times a point | no |
| `gminfactor` of 30, 100 and 1000 with gmin stepping | tt sample 1, rival: 2878, 1133 and 2204 iterations against 1514, and outputs up to 0.0085 mV away. The cost does not fall steadily with the factor, so the default of 10 stays | no |
| KLU in place of Sparse 1.3 | tt sample 1, rival: 4.2 s against 3.5 s, and outputs 0.009 mV away | no |
| both gate modes of the array bench in one run, `vg` tied through 1 mohm in the grounded mode and the rival's tolerances set by `option` between the modes | saves a set-up of 0.8 to 1.0 s in each of the 51 runs at tt, ss_hot and ff_hot, about 0.8 CPU-minutes. The shared circuit puts `sca_bias` before the arrays in the grounded mode's mismatch draw too, so every sample becomes another instance: the lowest grounded output at tt sample 3 moved from 77.96 to 119.04 mV (`signoff sim` at tt) | no |

Both gate modes stay in runs of their own in the array bench for that
reason, since the issue of the repair keeps every figure. The `puf` bench,
which draws both modes and the reference on one instance by design, can
take them into one run from the start. `benches/solve` already carries
`option` lines between points to a second try and takes a second try's
start only from a point under the same options. The settling bench runs
both modes only without mismatch, at tt, tt_low, ss_hot and ff_hot, and
one run for both would save four set-ups of about 1 s in a bench of 12
CPU-minutes, so it was not built. Its time steps were not coarsened, since
any other time step moves its printed settling times. The kick bench is one
operating point and a transient of 8,000 steps, 2.3 CPU-minutes in all, and
was left as it is.

## Cost against load size

`benches/sim_cost/load` measures the cost of each corner's method against the
load's finger count and writes the load cost table in this folder, with both
time measures of every case, the setup of the runs, the agreement between the
methods and the projections below. It solves challenges 0 to 3 of the twin
arrays with 64, 128, 256 and 512 load fingers and six-segment switches and
footers at tt, tt_low, ss_hot and ff_hot, with grounded gates and with the
rival's `vg` of 0.3 V. Every point is an `op` at the tolerance rule's gmin for
that load and goes through `benches/solve`. Each case is solved four ways,
with both arrays in one deck or each array in a deck of its own, and from
ngspice's own start or from a `.nodeset` at the hand model's solution. A
`.nodeset` holds for a whole run, so a warm start takes one run per challenge,
while a start of ngspice's own solves the four challenges in one run.

The cost of a point is the CPU time of the ngspice process across its `op`,
read from the process's counters before and after each point, so that the
library load and the netlist stay out of it. ngspice's own analysis time is in
the table too and ran up to 45 % above the CPU time. The setup of a run is its
CPU time before the first `op`. The study ran 4 ngspice processes at once, one
thread each, for 27 minutes. Meanwhile the machine's 1-minute load average
stayed between 11.3 and 13.2 on 8 cores, with 8 to 13 ngspice processes
running in all, so every figure is that of a machine loaded past its cores.

`python3 -m scapuf.tolerance` on the netlists of 128, 256 and 512 fingers,
about 3.5 minutes each with its output kept under `build/`, gives the same
decades of gmin as for 64 fingers, 1e-18 S at 27 C, 1e-15 S at 85 C and 1e-22
S at -40 C. The bound at tt falls from 4.4e-18 S at 64 fingers to 4.0e-18,
3.8e-18 and 3.7e-18 S.

The table gives CPU seconds per point of both arrays, for `vg` at 0 and at
0.3 V. "One" is one deck, "two" a deck per array, "own" ngspice's own start
and "warm" the hand model's `.nodeset`.

| Load | Corner | 0 V, one, own | 0 V, one, warm | 0 V, two, own | 0 V, two, warm | 0.3 V, one, own | 0.3 V, one, warm | 0.3 V, two, own | 0.3 V, two, warm |
|---|---|---|---|---|---|---|---|---|---|
| 64 | tt | 0.35 | 0.17 | 0.20 | 0.09 | 0.37 | 0.14 | 0.20 | 0.07 |
| 64 | tt_low | 0.41 | 0.20 | 0.32 | 0.10 | 0.35 | 0.16 | 0.20 | 0.09 |
| 64 | ss_hot | 0.32 | 0.15 | 0.17 | 0.08 | 0.38 | 0.15 | 0.21 | 0.07 |
| 64 | ff_hot | 0.30 | 0.17 | 0.15 | 0.08 | 0.34 | 0.16 | 0.19 | 0.10 |
| 128 | tt | 0.78 | 0.30 | 0.42 | 0.13 | 0.51 | 0.30 | 0.37 | 0.13 |
| 128 | tt_low | 0.60 | 0.30 | 0.52 | 0.19 | 0.54 | 0.28 | 0.41 | 0.12 |
| 128 | ss_hot | 0.75 | 0.25 | 0.37 | 0.13 | 0.70 | 0.41 | 0.48 | 0.13 |
| 128 | ff_hot | 0.44 | 0.25 | 0.36 | 0.12 | 0.52 | 0.22 | 0.34 | 0.11 |
| 256 | tt | 1.05 | 0.52 | 0.94 | 0.24 | 1.31 | 0.49 | 0.74 | 0.23 |
| 256 | tt_low | 1.13 | 0.57 | 0.89 | 0.26 | 1.06 | 0.47 | 0.83 | 0.23 |
| 256 | ss_hot | 0.88 | 0.41 | 0.73 | 0.25 | 1.18 | 0.74 | 0.86 | 0.24 |
| 256 | ff_hot | 0.98 | 0.52 | 0.82 | 0.25 | 1.19 | 0.57 | 1.01 | 0.24 |
| 512 | tt | 3.16 | 2.83 | 1.49 | 0.51 | 2.27 | 1.77 | 1.44 | 0.47 |
| 512 | tt_low | 3.31 | 2.78 | 1.90 | 0.58 | 2.93 | 2.14 | 1.42 | 0.66 |
| 512 | ss_hot | 2.21 | 2.08 | 1.36 | 0.40 | 2.76 | 2.22 | 1.52 | 0.44 |
| 512 | ff_hot | 2.67 | 1.76 | 1.30 | 0.58 | 2.60 | 2.46 | 1.67 | 0.52 |

| Load | Setup of a run, both arrays (s) | Setup of a run, one array (s) |
|---|---|---|
| 64 | 8.9 (7.4 to 15.1) | 8.1 (7.0 to 12.1) |
| 128 | 9.1 (7.7 to 15.3) | 8.9 (7.0 to 13.0) |
| 256 | 12.6 (8.5 to 15.9) | 10.8 (7.6 to 13.7) |
| 512 | 14.0 (10.2 to 17.4) | 10.2 (7.9 to 15.4) |

The setups are the medians and ranges over the warm-start runs of every
corner and gate mode.

None of the 768 points fell back, so no figure above includes a second try.
With both arrays in one deck and ngspice's own start, a point costs 1.4 to 2.4
times as much at 128 fingers as at 64, 2.7 to 3.6 times at 256 and 6.2 to 8.9
times at 512, in either gate mode. The design review measured about 8 times at
256 and 20 times at 512 (GR3), at a gmin it does not state. A run's setup
grows too, from 9 to 14 s, and at 64 fingers one setup costs as much as 25
points.

A warm start halves a point at 64 to 256 fingers and saves 5 to 34 % at 512.
Each challenge then needs a run of its own, and that run's setup costs 15 to
100 times what the start saves. At the warm corners, where nothing fell back,
a warm start is therefore worth its run only as the second try of
`benches/solve`.

Each array in a deck of its own costs 10 to 53 % less per point than both in
one deck, and at 512 fingers 1.30 to 1.90 s against 2.21 to 3.31 s with
grounded gates. Array A alone gives the twin's `outa` within 0.041 mV, and
every method agrees with the one-deck run within 0.048 mV. Array B alone,
however, takes the mismatch that array A takes in the twin, because the kit's
mismatch draws follow the order of the devices under one seed, and its `outb`
repeats the twin's `outa` within 0.033 mV. Two decks per instance would
therefore compare array A with a copy of itself. They hold only once the deck
of array B draws a mismatch of its own, for example from a second fixed seed
per instance, which the architecture's definition of an instance (Simulation,
Instances, seeds and references) does not provide today. Until then the
one-deck figures are the ones that hold.

At the cold corners only the rival with a single-segment switch and footer
was run, at 64 and 256 fingers, with gmin 1e-22 and abstol 1e-16 and one run
per challenge. A point that fell back from ngspice's own start was solved
again from the hand model's `.nodeset`, and it failed if that fell back too.

| Load | ss_cold | ff_cold | lowv |
|---|---|---|---|
| 64 | 3 of 4 solved in 0.04 to 2.2 s, challenge 1 failed | 4 of 4 solved in 0.04 to 0.05 s | 4 of 4 solved in 0.06 to 4.5 s |
| 256 | all 4 failed | 4 of 4 solved in 0.42 to 0.71 s | all 4 failed |

Every point that was solved converged from ngspice's own start, and no warm
start rescued a point. A failed point cost 14 to 40 s of CPU per attempt at
256 fingers. The grounded gates were not run at the cold corners, since no
method is known for them there. The convergence test of the cold corners is
not part of this study.

## Projection

A `puf` run is one ngspice run per instance and corner, with its setup, 64
points at its corner and 64 at its 27 C reference. The projection takes for
each corner the cheaper start that solved every point, with the arrays in one
deck, and the measured setup of a run for that load, 9 to 14 s, in place of
the 10 s assumed so far. The reference is costed at tt, since ss and ff at 1.8
V and 27 C were not run. A `puf_pair` run is the same setup and 128 points at
tt. The warm part of sign-off is 40 `puf` runs at each of tt_low, ss_hot and
ff_hot and 40 `puf_pair` runs. The 120 `puf` runs of the cold corners have no
method for grounded gates, so the whole sign-off of the grounded gates is
given as a floor, with those runs costed by their setup alone and the 192
`offset` runs by the library load of one device (5.3 s of CPU in the
simulation cost table). Every other figure comes from the load cost table that
`benches/sim_cost/load` wrote.

| Load | `puf` run at tt_low, ss_hot, ff_hot (s) | `puf_pair` run (s) | Warm part (core-min) | Warm part, 8 cores (min) | Warm part, 2 cores (min) | All runs, floor, 8 cores (min) | All runs, floor, 2 cores (min) |
|---|---|---|---|---|---|---|---|
| 64 | 51 to 58 | 54 | 143 | 17.9 | 71.7 | 22.2 | 88.9 |
| 128 | 87 to 107 | 108 | 266 | 33.3 | 133 | 37.7 | 151 |
| 256 | 136 to 152 | 147 | 385 | 48.1 | 192 | 53.4 | 214 |
| 512 | 358 to 428 | 418 | 1060 | 133 | 530 | 138 | 553 |

Every start was ngspice's own, which was the cheaper one at every corner and
load. The rival's stretch rows at 40 instances would add 148, 208, 459 and 875
core-minutes at 64, 128, 256 and 512 fingers. Two decks per instance would cut
the warm part to 113, 191, 362 and 567 core-minutes, once array B draws a
mismatch of its own. The earlier projection of this report costed the cold
corners at 529 to 906 s per `puf` run at gmin 1e-18, but those points were
fallbacks and so are no cost of a method.

## Short form for CI

CI has 120 core-minutes on 2 cores. The specification sets the number of
runs, 40 instances of `puf` at each of six corners and of `puf_pair`, and 64
samples of `offset` at three corners, and every run pays its setup before its
first point. So the points shrink first, and then the runs that are ours to
size. The short form keeps every run that the specification's rows need,
with fewer challenges each, and runs the rival's rows of our own on fewer
instances.

| Bench | Before a release | In CI |
|---|---|---|
| `puf`, grounded gates | 40 instances by 64 challenges at each of six corners | 40 instances by 8 challenges |
| `puf_pair`, grounded gates | 40 runs by 64 challenges | 40 runs by 8 challenges |
| `puf` and `puf_pair`, rival | 40 instances by 64 challenges | 8 instances by 8 challenges |
| `offset` | 64 samples at three corners | 64 samples at three corners |

The load cost table costs that short form, and the same with 16 challenges.
Its known part is the points at the warm corners, the setup of every `puf` and
`puf_pair` run, the cold corners' included, and the library load of the
`offset` runs.

| Load | Challenges | Known part (core-min) | On 2 cores (min) | Left of 60 minutes (min) |
|---|---|---|---|---|
| 64 | 8 | 84.9 | 42.4 | 17.6 |
| 64 | 16 | 103 | 51.5 | 8.5 |
| 128 | 8 | 103 | 51.5 | 8.5 |
| 128 | 16 | 138 | 69.0 | none, 9.0 over |
| 256 | 8 | 142 | 71.2 | none, 11.2 over |
| 512 | 8 | 244 | 122 | none, 62.1 over |

At 64 fingers with 8 challenges the known part takes 42 minutes on 2 cores and
leaves 18 for the cold corners' points, the offset searches, the comparator's
transients, the layout checks and the tests, none of which this study
measured. At 128 fingers 8.5 minutes are left, and from 256 fingers on no
challenge count fits, since the setups alone take 44 minutes on 2 cores. Of
the 84.9 core-minutes at 64 fingers, 49.7 are setups of `puf` and `puf_pair`
runs, so a larger load needs a cheaper setup per run as well as fewer points.
The setups above were measured through the `.lib` line of `benches/header`,
which makes ngspice read every section of the kit's combined library.
signoff's own decks include the files of one section directly, as the
headers of a CI run's `build/signoff` show. A deck of one device takes
0.28 s that way against 4.5 s through `.lib` (farm-bench on one core, medians
of 5 runs in one call). About 4 s of each setup above therefore does not
occur in signoff's runs. The rest, the netlist's own setup, was not measured
again. The tests now load a library generated from the kit's files with
only the project's two devices, which takes 0.15 s for the same deck against
0.19 s for signoff's form (medians of 7 runs in one call). With 8 challenges
the `lowv_yield` figure (at most 10 % of bits flipped) allows no flip at all,
so CI's figure is stricter than the release's. The full 40 by 64 evaluation
at every corner runs outside CI before a release.

The cold corners' points have since been tried (operating points report).
With grounded gates they have no method, so those runs end at their first
point. The rival's 8 instances by 8 challenges would take 64 transient
points at each cold corner. At the wall times measured there, 18 to 34 s a
point at lowv, they are 10 to 18 minutes on 2 cores, so lowv could just fit
in the 18 minutes left. At ff_cold a point took 11 to 19 minutes, and at
ss_cold no method holds, so the rival's rows at those corners stay out of
the short form.

## What shrinks it first

1. A cold-corner method that gives real operating points with grounded
   gates (architecture, Tolerances, rule 4). None of the methods tried holds
   (operating points report), so those rows have neither a figure nor a
   cost. Where the rival holds by the transient method, a point took 7 s to
   19 minutes of wall time at 64 fingers, against 6 to 15 s for an operating
   point at tt.
2. The rule's gmin at the warm corners, which is 7 to 50 times cheaper than
   1e-20 or 1e-22 at 64 fingers and let no point fall back at any load from
   64 to 512 fingers.
3. Fewer challenges per instance in CI. By the load cost table, a `puf` run
   at tt_low with 64 fingers takes about 21 s with 16 challenges and 15 s
   with 8, instead of 58 s.
4. The load itself. A point costs about 3 times as much at 256 fingers and 6
   to 9 times as much at 512 as at 64, and the setup of a run grows from 9 to
   14 s.
5. A cheaper setup per run, which is most of a short `puf` run.
6. Separate decks for arrays A and B, which cut the CPU per point by 10 to 53
   %, once array B draws a mismatch of its own.
7. `.nodeset` warm starts, which halve a point but need a run per challenge,
   and so pay only for the points that fall back.

Not run: ss and ff at 1.8 V and 27 C (the references are costed at tt), the
grounded gates and the six-segment rival at the cold corners (the operating
points report ran them for convergence and wall time), the rival at the cold
corners at 128 and 512 fingers, gmin 1e-22 for the rival at the warm corners,
`.option klu`, a smaller model library, the CPU time of a transient point (the
operating points report gives its wall time), the `offset` bench and the
comparator's transients, and a machine with free cores. Each case rests on
four challenges, and at the cold corners one point of a case cost more than 50
times another.
