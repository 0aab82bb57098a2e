# Array study of the load size

The load of each array is a block of N minimum nfet_01v8 fingers between
`vdd` and the output, gated by the rail `vg`. This study uses the hand model
(device fit report) to predict, for N from 16 to 2048, the output common
mode, the median |dV| between the twin outputs, the challenge-dependent
spread of dV and the fixed offset of each instance, at every locked corner.
It recommends 64 fingers. No load size meets the budgets of the
architecture's Budgets section at any corner, ss_cold included, because the
arrays' own mismatch and the junction leakage set both figures whatever the
load.

## Method

`benches/array_study/study` (`make array-study`) writes the schematic twin
arrays for each N with `twin.tcl`, six-segment switches and footers and the
drawn junctions of our layout, and runs `python3 -m scapuf.study`. The
figures below come from its run on the refitted model of the device fit
report, whose fit takes gate sweeps with the bulk below the source. It draws 100 instances with fixed seeds and
solves each at the 64 committed challenges and at the all-ones challenge and
a challenge with one zero per column, which set the ends of the output range.
An instance keeps its array devices and its first load fingers at every N,
so the columns compare the same instances.

Every device gets a threshold shift from the kit's mismatch, drawn with the
sigma that `benches/mismatch/run` measured on the kit's `delvto` at tt, 27 C:

| Geometry | Devices | Sigma of delvto (mV) | Sigma of log10 I at Vgs = 0 (decades) |
|---|---|---|---|
| W 0.42 L 0.15 | 500 | 55.9 | 0.68 |
| W 0.42 L 0.18 | 100 | 45.5 | 0.65 |

The same run gives 56.9 mV and 1.01 decades at ss, -40 C and 56.9 mV and
0.55 decades at ff, 85 C for the minimum device, so the shift itself does not
change with the corner and the current spread follows the slope S. The
instances keep their shifts across corners, as a kit mismatch sample does in
one ngspice run.

The fixed offset is the sigma over instances of each instance's mean dV over
the 64 challenges, and the challenge spread is the rms over instances of the
sigma of dV about that mean. Flips count the responses sign(dV) that differ
from the same instance at its own process at 1.8 V and 27 C. They leave out
the comparator, so they are a lower bound for the intra-class distance.

## Results with grounded gates

The full table is the array study table in this folder. These rows carry the
decision.

| Load | Corner | Common mode (mV) | Median \|dV\| (mV) | Spread (mV) | Fixed (mV) | Fixed / spread | Flips mean (worst) (%) |
|---|---|---|---|---|---|---|---|
| 16 | tt | 109 | 15.8 | 13.0 | 21.3 | 1.64 | |
| 64 | tt | 142 | 10.9 | 11.4 | 13.9 | 1.22 | |
| 256 | tt | 163 | 6.4 | 7.4 | 7.9 | 1.06 | |
| 2048 | tt | 174 | 2.1 | 2.1 | 2.5 | 1.20 | |
| 16 | ss_cold | 70 | 16.2 | 8.0 | 23.4 | 2.94 | 5.8 (39.1) |
| 64 | ss_cold | 95 | 12.1 | 6.9 | 17.8 | 2.56 | 8.0 (62.5) |
| 256 | ss_cold | 110 | 8.6 | 4.5 | 11.6 | 2.59 | 7.8 (84.4) |
| 2048 | ss_cold | 117 | 3.4 | 1.4 | 5.0 | 3.64 | 8.0 (98.4) |
| 16 | ss_hot | 7 | 2.9 | 1.7 | 5.0 | 2.92 | 0.5 (20.3) |
| 64 | ss_hot | 15 | 2.7 | 0.7 | 5.1 | 6.88 | 4.8 (100) |
| 2048 | ss_hot | 26 | 0.9 | 0.01 | 1.1 | 117 | 5.9 (100) |
| 16 | ff_hot | 121 | 14.4 | 10.0 | 19.5 | 1.94 | 17.6 (57.8) |
| 64 | ff_hot | 160 | 8.7 | 8.3 | 11.5 | 1.38 | 16.1 (56.2) |
| 2048 | ff_hot | 197 | 1.4 | 1.1 | 1.8 | 1.61 | 23.1 (67.2) |

Against the budgets:

- The median |dV| budget is 25 mV, five times the comparator's 5 mV design
  offset. The best load reaches 16 mV at tt and ss_cold, 14 mV at ff_hot and
  3 mV at ss_hot. Only ff_cold comes close, at 23 to 28 mV for every load.
- The fixed offset budget is 0.3 times the challenge spread. The ratio is 1.0
  or more at tt for every load and 2.4 or more at ss_cold. A larger load
  removes its own mismatch, but the arrays' own mean dV over the challenges
  stays, and it is as large as the spread. The architecture's estimate of
  hundreds to 1,400 fingers counted only the load.
- The median |dV| falls as N grows, from 16 to 2 mV at tt, together with
  the challenge spread. This study has not yet traced why.
- At ss_hot the junctions carry most of the current, the outputs sit at 7 to
  26 mV and the challenge spread is below 2 mV for every load.
- Flips against the own reference average 6 to 13 % at ss_cold and 16 to 24
  % at ff_hot for every load, against the 8 % limit of the intra-class row
  before any comparator offset. At ff_hot this agrees with the exploration's
  18.8 % in the architecture's Gate rail section. At ss_hot the model gives
  0.5 to 7.2 %, where the exploration gave 15 % on five instances.
- The outputs stay between 0.7 and 340 mV at every load and corner, inside
  the comparator's planned input range of 0 to 0.5 V.

## Recommendation

We recommend 64 fingers. No load meets the budgets, so the choice weighs
what the load can still change. From 16 to 64 fingers the fixed-offset ratio
at tt falls from 1.64 to 1.22, close to the floor of about 1.06 that the
arrays themselves set, while the median |dV| keeps 70 % of its best value.
Beyond 64 fingers the ratio hardly improves and the median |dV| keeps
falling. The cost per operating point grows with the load as well (design
review GR3: 8 times at 256 fingers and 20 times at 512), and the tolerance
rule tightens gmin with every finger on the output. 64 fingers were measured
at 0.29 s per point at tt (simulation cost report).

The grounded-gate arrays therefore miss the median |dV| and fixed-offset
budgets at any load, and are expected to miss the intra-class row at ss_cold
and ff_hot. The biased rival's section below gives the same figures with `vg`
at 0.3 V.

## The biased rival

The same run solves the arrays with `vg` at 0.3 V, still with six-segment
switches and footers, and writes the rival's table in this folder.

| Load | Corner | Common mode (mV) | Median \|dV\| (mV) | Spread (mV) | Fixed / spread | Flips mean (worst) (%) |
|---|---|---|---|---|---|---|
| 16 | tt | 142 | 27.7 | 33.7 | 0.76 | |
| 64 | tt | 184 | 27.4 | 34.4 | 0.65 | |
| 2048 | tt | 282 | 25.1 | 34.6 | 0.50 | |
| 16 | ss_cold | 118 | 30.1 | 35.2 | 0.81 | 2.5 (9.4) |
| 64 | ss_cold | 151 | 29.9 | 36.3 | 0.73 | 3.2 (14.1) |
| 16 | ss_hot | 131 | 22.4 | 26.4 | 0.88 | 5.5 (21.9) |
| 64 | ss_hot | 171 | 19.8 | 25.9 | 0.70 | 4.2 (18.8) |
| 2048 | ss_hot | 232 | 4.4 | 10.8 | 0.45 | 10.8 (53.1) |
| 64 | ff_hot | 221 | 25.4 | 33.0 | 0.62 | 1.9 (7.8) |

The bias lifts the channel currents above the junctions, so the rival keeps a
median |dV| of 23 to 30 mV at tt, the cold corners and ff_hot for every
load, close to the 25 mV budget, and its flips fall to 1 to 3 % there. ss_hot
is its weak corner. Its median |dV| falls from 22 mV at 16 fingers to 4 mV at
2048, and the flips rise from 5 to 11 %. The fixed-offset ratio falls from
0.88 to 0.45 with the load, still above 0.3. The outputs reach 535 to 575 mV
at ff_cold, above the comparator's planned 0 to 0.5 V, for every load.

For the rival, too, 64 fingers keep most of the median |dV| at ss_hot (19.8
mV, against 22.4 mV at 16 fingers) and lower the ratio. A single-segment
switch and footer, which the architecture allows the rival, were not
studied.

## Second simulation

`benches/array_study/population` drew 12 instances of the twin arrays with
64 fingers from the kit's mismatch models in ngspice (seeds 1 to 12), solved
the first 16 committed challenges, and printed every device's `delvto`. The
data files `population_tt.txt` and `population_ss_cold.txt` in
`benches/array_study/` hold the outputs, and the files ending in `_delvto`
hold the shifts.
`python3 -m scapuf.population` solves the very same instances with the hand
model, after taking off the `delvto` that the process corner gives a device
without mismatch (62.2 mV at ss for the minimum device).

At tt, 27 C, with gmin 1e-20, 5 of the 192 points fell back to the transient
operating point. Three more printed an output near 0 V without any fallback
note. Solved again at the rule's gmin of 1e-18, those three agree with the
model within 0.9 mV, so they were false ngspice points. On the other 184,
with the refitted model:

| Figure | ngspice | Hand model |
|---|---|---|
| Median \|dV\| (mV) | 11.5 | 11.3 |
| Sigma of dV (mV) | 15.8 | 15.6 |
| Output difference, median (worst) (mV) | 0.45 (2.4) | |
| dV difference, median, 95th percentile, worst (mV) | 0.19, 0.55, 2.8 | |
| Sign of dV in agreement | 184 of 184 | |

The model before the refit gave 11.2 mV and 15.6 mV, output differences of
0.52 (3.5) mV and dV differences of 0.27, 0.82 and 2.7 mV on the same points.

At ss, -40 C the ngspice population gives nothing to compare. At gmin
1e-24, 177 points fell back, 13 did not finish within 20 minutes and the two
that converged print dV = 0. At 1e-16, 155 points converge, but at outputs
about 91 mV below the model's and with a median |dV| of 3.6 mV against the
model's 14.2 mV, which is the gmin current of the architecture's Tolerances
section rather than the circuit. The check at the cold corner is therefore a
listed miss, and the cold rows of this study rest on the model alone, backed
by the small-array cases at ss, -40 C and at lowv that hold in ngspice under
a tighter gmin and a second start (device fit report). With grounded gates
those are two parallel cases only. The others carry a gate rail at 0.25 to
0.35 V.


## The rival on ngspice

The rival's `vg` comes from a reference current into the gate-bias cell
`sca_bias`, 16 diode-connected stacks of four minimum devices (README, Bias
cell). `benches/array_study/rival_population` solves the study's twin arrays
of 64 fingers and six-segment switches with the extracted `sca_bias` on
`vg`, for the 12 instances and 16 challenges of the grounded population
above, at every locked corner and at the 1.8 V, 27 C reference of each
process, with the reference at 0.1, 1 and 3 nA. Each run carries the gmin
that `scapuf.tolerance` gives the rival at its reference, 1e-15 S at every
temperature at 1 nA, 1e-16 S below 85 C at 0.1 nA, and 1e-14 S at 85 C at
3 nA, with 1e-15 S at the other corners. The data files
`rival_population.txt` and `rival_population_delvto.txt` in
`benches/array_study/` hold the outputs, `vg` and every device's `delvto`,
and `python3 -m scapuf.population rival` solves the same instances with the
hand model, the replica's `vg` included. `make rival-population` runs both
and writes the table `array_study_rival_ngspice_table.md` in this folder.
The three references put the median device near 0.1, 1 and 3 nA at
ss, -40 C, since a replica of 16 stacks carries about what one device
carries at the same `vg` there (hand model, `scapuf.replica`).

The main figures at the design current of 1 nA, from that table:

| Corner | `vg` median (range), ngspice (V) | Hand model (V) | Median \|dV\|, ngspice (mV) | Hand model (mV) | Flips mean (worst), ngspice | Hand model |
|---|---|---|---|---|---|---|
| tt | 0.415 (0.401 to 0.438) | 0.414 | 29.2 | 29.6 | 0 % (0 %) | 0 % (0 %) |
| tt_low | 0.415 (0.401 to 0.438) | 0.414 | 29.1 | 29.4 | 0 % (0 %) | 0 % (0 %) |
| ss_cold | 0.595 (0.573 to 0.618) | 0.591 | 28.9 | 29.7 | 3.1 % (12.5 %) | 4.7 % (12.5 %) |
| ss_hot | 0.418 (0.406 to 0.441) | 0.417 | 27.3 | 27.3 | 1.6 % (12.5 %) | 1.6 % (12.5 %) |
| ff_cold | 0.466 (0.447 to 0.488) | 0.464 | 30.3 | 31.0 | 2.6 % (12.5 %) | 2.6 % (12.5 %) |
| ff_hot | 0.258 (0.249 to 0.281) | 0.258 | 26.8 | 26.7 | 1.0 % (6.2 %) | 1.6 % (6.2 %) |
| lowv | 0.595 (0.573 to 0.618) | 0.591 | 28.8 | 29.6 | 3.1 % (12.5 %) | 4.7 % (12.5 %) |

The sigma of `vg` over the 12 instances is 8.8 to 10.7 mV in ngspice at
1 nA. The hand model follows ngspice closely: on every instance and
condition `vg` agrees within 10.5 mV (6.3 mV at 1 nA), and dV has the
model's sign at 88 % of an instance's points at worst. The comparison fails
below 75 % or beyond 20 mV, and a test swaps one instance's outputs to show
that it does. One instance of the 12 flips 2 of its 16 bits (12.5 %) at
ss_cold, lowv, ss_hot and ff_cold, so at 16 challenges the low-voltage row
would lose it, as the exploration's 47 of 50 before any comparator offset
suggested.

The three references compare as follows.

| Figure | 0.1 nA | 1 nA | 3 nA |
|---|---|---|---|
| Median \|dV\| over the corners (mV) | 22.6 to 29.6 | 26.8 to 30.3 | 27.1 to 29.9 |
| Flips, mean at worst corner | 3.6 % | 3.1 % | 3.6 % |
| Operating points | 186 of the 192 at ff_cold fall back at the rule's gmin of 1e-16 S | all solved | all solved |
| Reference over 200 us at 1.8 V | 0.04 pJ | 0.36 pJ | 1.1 pJ |

The design current is 1 nA, the value in `benches/rival_reference.txt`. At
0.1 nA the median |dV| drops below the budget of 25 mV at ss_hot and ff_hot,
the cold operating points fall back at ff_cold, and in exploration the
worst instance needed 5.5 ms to settle at ss, -40 C, far over the rival's
planned evaluation time of 200 us. At 3 nA the flips and the median |dV| are
no better than at 1 nA, while the reference and the arrays' own current, which
scales with it, triple the energy that the energy row will pay over the
evaluation time. At 1 nA the kick on `vg` recovers within 9 to 19 us after
the comparator's falling edge at every corner, inside the 20 us that the
`kick_recovery` row allows (signoff run of this change). The rail's time
constant is its capacitance times n Ut over the reference, so by hand 0.1 nA
would take ten times as long, and it was not run. The low-voltage condition
is the same at all three references.

At 0.1 nA and ff_cold the few points that ngspice solved hold too little of
the population for their flips and median |dV| to mean anything, and the
table prints them only with the count of points left out.
