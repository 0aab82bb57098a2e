# Simulation cost and tolerances of the twin arrays

This report gives the tolerance rule of the project and the cost of one
ngspice operating point of the schematic twin 4x4 arrays at every locked
corner. The arrays have 64 load fingers and six-segment footers (`twin.tcl 64
6`) and use the kit's mismatch models with seed 1. The cost figures come from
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
share a temperature. abstol is two decades below gmin times 1 V.
`python3 -m scapuf.tolerance` (`make tolerances`) computes it from the hand
model and writes `benches/tolerances.spice`, which every deck includes, both
in signoff and in `benches/run_deck`. The control block of that file picks
the value by the run's temperature.

| Corner | Bound on gmin (S) | Allowed share of the load current | gmin of the file (S) |
|---|---|---|---|
| tt | 4.4e-18 | 0.28 % | 1e-18 |
| tt_low | 4.5e-18 | 0.28 % | 1e-18 |
| ss_cold | 2.1e-22 | 0.41 % | 1e-22 |
| ss_hot | 4.7e-15 | 0.27 % | 1e-15 |
| ff_cold | 5.2e-22 | 0.35 % | 1e-22 |
| ff_hot | 1.4e-15 | 0.22 % | 1e-15 |
| lowv | 2.1e-22 | 0.41 % | 1e-22 |

The bound grows tighter with the load, since every finger adds a junction to
the output. The file holds the values for 64 fingers.

`benches/convergence/run` tests the rule on two challenges of the twin arrays
with mismatch. It solves each challenge at the rule's gmin, at a tenfold
tighter gmin, and from a `.nodeset` at the hand model's solution without
mismatch, and it fails on a fallback or on a move of 0.1 mV or more.

| Corner | Rule's gmin | Move, tighter gmin (mV) | Move, second start (mV) | Verdict |
|---|---|---|---|---|
| tt | 1e-18 | 0.013 | 0.0045 | holds |
| tt_low | 1e-18 | 0.022 | 0.0095 | holds |
| ss_hot | 1e-15 | 0.0048 | 0.0000 | holds |
| ff_hot | 1e-15 | 0.038 | 0.0001 | holds |
| lowv | 1e-22 | | | every run falls back |

At lowv every one of the six runs falls back to ngspice's transient operating
point, from ngspice's own start as well as from the hand model's, at 1e-22
and 1e-23. The fallback outputs are 13 to 436 mV, where the hand model gives
52 mV. The convergence test at lowv is therefore a listed miss, and the cold
rows have no ngspice operating point yet (design review GR1).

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

## Projection

A `puf` run costs about 10 s of setup and 128 points, 64 at its corner and 64
at the reference. A `puf_pair` run costs 128 points at tt. The sign-off runs
are 240 `puf` and 40 `puf_pair` runs. The comparator's offset runs, the Vos
searches and the transients are left out.

| gmin everywhere | `puf` run, warm corners | `puf` run, cold corners | Sign-off, core-hours | 8 cores | 2 cores |
|---|---|---|---|---|---|
| 1e-16 | 46 to 47 s | 148 to 800 s | 14.8 | 1.8 h | 7.4 h |
| 1e-18 | 43 to 58 s | 529 to 906 s | 25.1 | 3.1 h | 12.5 h |
| 1e-20 | 974 to 1237 s | 3277 to 3453 s | 167 | 21 h | 83 h |

At 1e-18 the warm part alone (tt_low, ss_hot, ff_hot and `puf_pair`) takes
2.2 core-hours, 17 minutes on 8 cores and 67 minutes on 2, over the 60
minutes of CI on 2 cores. The three cold corners make up 91 % of the total,
and each of their points is a fallback.

## What shrinks it first

1. A cold-corner method that gives real operating points (architecture,
   Tolerances, rule 4), with its own cost measured. Until then the cold rows
   have neither a figure nor a cost.
2. The rule's gmin at the warm corners, which is 7 to 50 times cheaper than
   1e-20 or 1e-22 and removed every fallback seen there.
3. Fewer challenges per instance in CI. With about 10 s of setup, a warm
   `puf` run of 16 challenges takes about 19 s instead of 48 s.
4. `.nodeset` warm starts, for the points that fall back and at tight gmin.
5. Separate decks for arrays A and B, which pays the library load twice and
   helps only where it removes fallbacks.

Only 64 fingers were measured. The design review measured 8 times the cost
per point at 256 fingers and 20 times at 512 (GR3), and the finger count is
the largest multiplier still open. Not run: ss and ff at 1.8 V and 27 C,
1e-22 for the rival, `.nodeset` starts, `.option klu`, and the cost of a
warm-start transient.
