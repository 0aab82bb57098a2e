# SCA PUF tile for sky130A

A strong physical unclonable function for SKY130 shuttles at 1.8 V. Two
nominally identical 4x4 arrays of minimum nfet_01v8 devices sink subthreshold
current from their loads, and a strong-arm comparator turns the difference of
the two outputs into the response bit for a 16-bit challenge. The plan is the
subthreshold current array of "Highly Secure Strong PUF based on Nonlinearity
of MOSFET Subthreshold Operation", section 4.

Every cell is drawn by our own Magic Tcl generators, simulated with ngspice
and matched with netgen. The unit cell `sca_unit`, the array primitives
(column footer, load, tap row, guard ring and tiler), the comparator's
common-centroid pairs, latch pairs and regenerative stage, its tail, reset
switches and inverters, the comparator block with its offset bench, the
twin arrays, the gate-bias cell of the rival, the settling bench with the
evaluation times, the guard ring and dummy gate checks, the pfet matching
run and the hand model that sizes the arrays are built so far.

## Commands

    make          # every GDS, extracted netlist and view, into build/
    make check    # the tests, then the whole sign-off run

`.ci/run` is what CI runs: it installs what is missing, then calls both
commands and prints the open items. `make check` prints the minutes of the
tests and their five longest items. The tests run in one pytest-xdist worker
for each core that the process may use (`tests/cores.py`), so under
`taskset -c 0,1` they run in two. A test that starts ngspice runs of its own
keeps them to its worker's share of the cores, and the tests of a costly
module fixture keep to one worker. Every ngspice run is one thread.

The times below were taken on clean clones with an empty HOME, on the 8
cores of the development machine and on two of them under `taskset -c 0,1`.
Commit 326c0fe is the last before the cost repair. The repair was run at
commit 5e53308 on 2 cores and at commit 6b59304 on 8, which differ only in
two comments. On the machine where the repair's issue measured commit
326c0fe, `.ci/run` took 54.0 min on 2 cores, so that machine runs about 1.6
times slower than this one.

| Step | 326c0fe, 8 cores (min) | 6b59304, 8 cores (min) | 326c0fe, 2 cores (min) | 5e53308, 2 cores (min) |
|---|---|---|---|---|
| install and `make` | 0.2 | 0.4 | 0.2 | 0.1 |
| tests | 10.3 | 5.3 | 11.7 | 7.9 |
| `signoff run` | 6.7 | 9.7 | 21.5 | 14.1 |
| `.ci/run` in all | 17.2 | 15.4 | 33.5 | 22.2 |

The 8-core runs of commit 6b59304 do not show the repair's `signoff run`.
Both came while the machine ran at about half its earlier speed. The kick
deck of the 8-core run of 326c0fe, which took 40 s there, took 80 s alone on
one core afterwards, and the kick bench, which the repair left as it was,
summed 12.8 and 23.5 min of run time in them against 4.2 min in the run of
326c0fe. A second 8-core run of 6b59304 took 18.0 min, with the tests in 4.2
and `signoff run` in 13.6. The 2-core runs came before that slow-down, and
the kick bench summed 3.1 and 2.3 min in them.

The sign-off benches took these CPU-minutes in the 2-core runs, each the
sum of its runs' wall times with two runs at once. The architecture's
Budgets section gives them 18 min on 2 cores, which is 36 CPU-minutes.

| Bench | Runs | 326c0fe (CPU-min) | 5e53308 (CPU-min) |
|---|---|---|---|
| `array` | 119 | 16.8 | 10.8 |
| `settling` | 35 | 20.0 | 11.8 |
| `kick` | 7 | 3.1 | 2.3 |
| `matching` | 192 | 2.0 | 2.0 |
| `leakage`, `footer_leakage` | 3 | 0.2 | 0.2 |
| in all, against 36 CPU-min (18 min on 2 cores) | 356 | 42.1 | 27.1 |

The comparator's issue added the `offset` bench and its input-pair fault.
Two clean clones of it were timed the same way under `taskset -c 0,1`.
Commit fd22540 ran each step of the search over a fixed window of 10 ns, and
commit 6336d00 ends each step at its decision. The second run came on a
machine that took 1.2 to 2 times as long for the unchanged benches.

| Step or bench | fd22540 | 6336d00 |
|---|---|---|
| install and `make` (min) | 0.2 | 0.2 |
| tests (min) | 6.9 | 10.0 |
| `signoff run` (min) | 20.7 | 29.1 |
| `.ci/run` in all (min) | 27.9 | 39.4 |
| `array` (CPU-min) | 7.6 | 12.6 |
| `settling` (CPU-min) | 11.8 | 17.5 |
| `kick` (CPU-min) | 1.9 | 3.8 |
| `matching` (CPU-min) | 2.2 | 2.6 |
| `leakage`, `footer_leakage` (CPU-min) | 0.1 | 0.1 |
| `offset`, 192 runs (CPU-min) | 7.0 | 5.5 |
| `offset` under the input-pair fault, 192 runs (CPU-min) | 9.9 | 9.1 |

In the run of 6336d00 the benches signed off before the comparator summed
36.6 CPU-minutes against their 36, and the comparator's two lines 14.6
against its 16 (8 min on 2 cores). Its DRC, LVS and extraction add seconds.

The benches still to come are projected below at the locked counts from
this machine's costs of the repair: a set-up of about 1 s for the twin
arrays with `sca_bias`, 0.07 to 0.12 s for an operating point by corner
(point cost table), 0.11 s for a reference point at 27 C, and about 1 s of
CPU for each 2 s window of the grounded gates' evaluation-time transient at
-40 C (the settling bench's 8 windows took 7 to 12 s with their reference
points). Each `puf` run solves both gate modes at its condition and at its
reference, over 16 committed challenges, or 64 at lowv, and the two directed
ones. A `puf_pair` run is costed as a circuit of twice the size at twice the
cost per point. The `offset` line is measured. The `decision` and
`kickback` benches, the tile's own devices and its layout checks are left
out, since none of them is built yet, so every other figure is a floor.

| Bench | Runs | Per run (s) | CPU-min | Split on 2 cores (CPU-min) |
|---|---|---|---|---|
| `offset` and its input-pair fault, as measured on 6336d00 | 384 | 1.7 and 2.8 | 14.6 | 16, with the comparator's checks, `decision` and `kickback` |
| `puf` at tt_low, ss_hot and ff_hot, 16 challenges | 120 | 7.5 to 8.9 | 15.9 | 40, with all of the tile |
| `puf` at ss_cold and ff_cold, 16 challenges | 80 | 22.6 | 30.1 | |
| `puf` at lowv, 64 challenges | 40 | 87.5 | 58.3 | |
| `puf_pair` | 40 | 31 | 20.7 | |
| the tile's benches in all | 280 | | 125 | 40 |

The tile's line thus needs about 62 min on 2 cores against its 20, before
its searches and transients, and 64 of its 125 CPU-minutes are the grounded
gates' evaluation-time transients at the cold corners (3,840 windows of 2
s). The simulation cost report gives the methods and the attempts of the
repair.

The tests load the kit's models from a library that `make` writes into
`build/models/` with `benches/models/generate`. It holds the kit's tt, ss
and ff sections with and without mismatch, every parameter statement that
each section reads, and only the two devices that the project draws. ngspice
reads every section of a library that a `.lib` line names, so a run through
the kit's combined library spends about 5 s before its first analysis, and
0.15 s through this one. `tests/test_models.py` holds it to the kit's library
to every printed digit at each locked corner. `benches/run_deck` and
`benches/header` use it when `SCAPUF_MODELS` names it, as in the tests, and
the kit's library otherwise. signoff gives its own benches the files of one
section of the kit's library.

Seven targets run outside CI and rewrite committed results.

| Target | Writes | Time on 8 cores |
|---|---|---|
| `make study` | the switch sizing table | about 7 minutes |
| `make fit` | the device sweeps and the hand model's parameters | under a minute |
| `make array-study` | the array study tables for both gate modes | about 40 minutes |
| `make tolerances` | `benches/tolerances.spice` for the chosen load, and `benches/tolerances_rival.spice` for the rival at its design current | about 3 minutes |
| `make rival-population` | the rival's ngspice population at three reference currents and its table beside the hand model | about 15 minutes on 5 jobs |
| `make bias-replica` | the bias replica table, ngspice against the hand model | about 5 minutes on 4 jobs |
| `make matching-study` | the pfet matching table with its Pelgrom fit | about 10 minutes on 4 jobs |

The scripts that the reports name, `benches/mismatch/run`,
`benches/array_study/population`, `benches/array_study/rival_population`,
`benches/sim_cost/run`, `benches/sim_cost/load`, `benches/convergence/run`,
`benches/convergence/corners`, `benches/footer_study/run` and
`studies/point_cost/run`, also run outside CI. The tests run the convergence script at tt in both gate modes
and at the cold corners, with `vg` at 0.3 V and with the rival's design
current into `sca_bias`. Its runs at the cold corners are among the suite's five
longest items, 87 to 108 s each in the 2-core run of commit 5e53308.

## Tools

| Tool | Used for |
|---|---|
| sky130A kit under `$PDK_ROOT` | models, Magic technology, DRC decks |
| Magic 8.3 | layout generators, extraction |
| netgen | LVS |
| ngspice 45 | benches |
| KLayout | the kit's DRC deck, run by `signoff` |
| Tcl, GNU make, patch | generators, build, fault copies |
| Python 3 with pytest, NumPy and SciPy | tests, hand model, fit |
| `signoff` | sign-off |

`signoff` is the sign-off command of this machine, and the project cannot be
signed off without it. `make check` runs `signoff run signoff/sca_puf.toml`,
and only a run whose last line is `SIGNOFF PASS` is signed off. While items
stay on `signoff/pending` the run ends `SIGNOFF OPEN`.

## Unit cell

`sca_unit` holds the stochastic device, nfet_01v8 W 0.42 um L 0.15 um, in
parallel with an off-leakage switch of six nfet_01v8 segments of L 0.18 um
in series on the same diffusion strip. The strip shares its top region
between the stochastic drain and the first switch segment. The cell carries
its own substrate tap, so it is signed off alone, without a test ring.
Its abutment box, which Magic keeps in the GDS as the boundary layer, reaches
0.135 um beyond the drawn extent on every side, half the diffusion spacing,
so that unit cells abut in any mirroring.

| Port | Function |
|---|---|
| `top`, `bot` | the cell's two terminals in its column |
| `g` | stochastic gate, tied to `vss` in the array |
| `c` | challenge bit, high shorts the stochastic device |
| `vss` | body and substrate tap |

The cell passes DRC, LVS and extraction. Its switch misses the 2 % limit of
the specification at ff, 85 C, and the `switch_leakage` row stays open; the
switch sizing report in `reports/` gives the figures and why.

## Column footer

`sca_footer` closes a column to `vss` through a stack of six nfet_01v8
segments of W 0.42 um and L 0.18 um, drawn like the unit cell's switch. The
NAND of the column's four bits drives the stack's gate, from four series
nfets and four parallel pfets of W 0.42 um and L 0.15 um drawn inside the
cell, so an all-ones column turns its footer off. Each input is one straight
gate through both NAND strips. The cell carries a substrate tap and the
n-tap of its NAND's well, and its area is 12.4 um2.

| Port | Function |
|---|---|
| `col` | bottom of the column |
| `c0` to `c3` | the column's four challenge bits |
| `vdd`, `vss` | NAND supply, stack source and substrate |

The `footer_leakage` bench sweeps `col` from 1 mV to 0.5 V with all four
bits high. With the stack off, the footer takes 45.3 % of one stochastic
device's channel current at ff, 85 C and 33.4 % at tt, 27 C, at the worst
point of the sweep (signoff run of this change). About 27 % and 21 % of that
is the junction of the stack's own drain region, which no stack depth
changes, so the footer is held to half a stochastic device by a row of our
own. With one bit low the footer is 15.7 kohm at most. The footer leakage
report gives the figures against stack depth and segment length.

## Load

`sca_load` is 64 nfet_01v8 fingers of W 0.42 um and L 0.15 um in parallel,
the load that the array study recommends. They are drawn as four strips of 16
fingers with a contact between every pair, and every strip begins and ends on
a `vdd` drain, so each source region on `out` is shared by two fingers. The
output carries 3.76 um2 of junction, the least that the rules allow, and
`vdd` 4.25 um2. The gates run straight through all four strips. The cell
carries its own substrate tap and its area is 31.4 um2. The extracted
netlist keeps every finger as its own W 0.42 um device, since a merged device
of the total width would select another model bin.

| Port | Function |
|---|---|
| `vdd` | drains |
| `out` | sources, the array output |
| `g` | gates, on the gate rail `vg` in the array |
| `vss` | substrate tap |

## Tap row and guard ring

`sca::taprow` in `layout/lib/tap.tcl` draws a straight contacted p-tap row
under a metal1 rail, and `sca_taprow` is one of 10 um with its port `vss`.
The kit's latch-up rule wants every n-diffusion within 15 um of a contacted
p-tap, so blocks place tap rows at most 30 um apart. `sca::ring` draws a
closed contacted tap ring around a box, p-type at 0.27 um from it or n-type
in its own n-well, and `sca_ring` is a p ring around a 10 by 6 um box with
its port `vss`. Neither cell holds a device, and signoff's LVS refuses a
schematic with no device, so both are signed off inside the blocks that use
them.

## Array tiler

`sca::tile CELL ROWS COLUMNS` in `layout/lib/tile.tcl` places instances of
a loaded cell in rows and columns that abut on the cell's abutment box, or on
its extent where it has none. `-mirror {rows columns}` mirrors every other
row about x and every other column about y, and `-origin` and `-name` set the
first corner and the instances' names (`sca_unit_row0_column1`).

`sca_unit_grid` in `layout/blocks/` is the tiler's own test, a plain 4x4
array of unit cells whose ports are labelled by row and column (`top_0_0`,
`c_3_3`) with one `vss` for the substrate. Signoff's DRC and LVS of the grid
show that the array is clean and that no two instances share a net. A column
one grid step too close is a fault that DRC must catch, and a goal holds the
grid's area to the sum of its instances' abutment boxes, which catches a row
one step too close. The grid's area is 95.04 um2.

## Common-centroid pair

`sca::pair` in `layout/lib/pair.tcl` draws a matched pair of devices A and B
of one type from a finger width and length, a pattern of rows of A and B
units, a source mode and the nets of each terminal. A unit is two fingers
around their own drain region, neighbouring units share their source, and in
split mode an off isolation gate at the same pitch, on the body, parts an A
unit from a B unit. Every strip begins and ends with a dummy gate at the
active gates' length and pitch, gate on the body, its outer region on the
neighbouring source. Every region carries the same contact column and
metal1 stripe to four metal2 buses, and every unit's gate the same local
interconnect to three metal1 lines; each row has a near device, A and B by
turns, so that over two rows A and B see the same wiring. Tap columns beside
the strip ends carry the body, and the nets' joining columns stand outside
them, each as long as the column in its place on the other side, so that
the columns are mirror images of each other. The procedure refuses an empty pattern, a letter other than A and B and
a pattern whose A and B units do not share a centroid in x and y.
`sca::pair_cell` draws a cell that holds one pair, with a port on the first
joining column of each net and on the body line, and writes its GDS and its
junction report, so that the generator of such a cell holds only its
parameters and one call.

Three cells hold one pair with a common source. `sca_ccpair` is the
comparator's input pair, `sca_ccpair_half` the second area of the pfet
matching run, and `sca_ccpair_n` a small nfet pair. The pfet pairs lie in
their own n-well with its n-tap, and the nfet pair has its own p-tap. Every
region between two gates is 0.28 um long, the least that a contact and its
spacing to the gates allow. The sizes and drawn junctions are from make gds
of this change.

| Cell | Device | W, L | Rows | Fingers a device | Dummies | Size | Area |
|---|---|---|---|---|---|---|---|
| `sca_ccpair` | pfet_01v8 | 2 um, 0.5 um | ABBA, BAAB | 8 | 4 | 11.67 by 9.75 um | 113.78 um2 |
| `sca_ccpair_half` | pfet_01v8 | 2 um, 0.5 um | AB, BA | 4 | 4 | 8.55 by 9.75 um | 83.36 um2 |
| `sca_ccpair_n` | nfet_01v8 | 1 um, 0.15 um | AB, BA | 4 | 4 | 6.45 by 7.79 um | 50.25 um2 |

The extracted wiring is from make all of this change.

| Cell | Junction of `da`, `db` | Junction of `s` | Wiring of `da`, `db` | Wiring of `ga`, `gb` |
|---|---|---|---|---|
| `sca_ccpair` | 2.24 um2 each | 7.88 um2 | 11.49 fF each | 7.55 fF each |
| `sca_ccpair_half` | 1.12 um2 each | 5.64 um2 | 8.12 fF each | 4.77 fF each |
| `sca_ccpair_n` | 0.56 um2 each | 2.82 um2 | 6.75 fF each | 3.26 fF each |

The pair tests hold each pair of mirrored nets within 1 % of each other. A
single row is unbalanced, since the near device's gate line runs next to the
strip and picks up more wiring than the far one's. Drawn in the one row ABBA
by the change that added it, `sca_ccpair_n` measured 31.62 um2 and carried
2.14 fF on `ga` against 1.75 fF on `gb` in that change's make all. It is
signed off in the rows AB and BA at 59 % more area.

Magic gives a dummy, whose drain and source are one node, a single
terminal. The extracted netlist of every pair cell then carries the junction
of a net that a dummy joins a second time on that net's first dummy, 14.06
um2 on `s` in `sca_ccpair` against the 7.88 um2 drawn. The other nets carry
what is drawn. The pair tests list this as an expected failure.

The three cells have the same ports.

| Port | Function |
|---|---|
| `da`, `db` | drains of A and B |
| `ga`, `gb` | gates of A and B |
| `s` | common source |
| `body` | gates of the dummies, and the n-well and its tap in the pfet pairs or the p-tap in `sca_ccpair_n` |

## Latch pair

`sca_latchpair` is a cross-coupled pair of one type, drawn by
`sca::pair_cell` from the type, W, L and pattern at the top of its
generator. A's drain and B's gate are `outp`, B's drain and A's gate `outn`,
and both sources are on `s`. It is signed off as nfet_01v8 of W 1 um and
L 0.15 um in the rows AB and BA, 4 fingers a device, with a dummy at both
ends of each strip and its own p-tap. `sca_latchpair_p` is the same pair of
pfet_01v8, in its own n-well with its n-tap. Both cells measure 5.65 by
7.79 um, 44.01 um2, in make gds of this change. They are narrower than
`sca_ccpair_n` because each cross-coupled net needs only one joining column.
Each output carries 0.56 um2 of junction and `s` 2.82 um2. The extracted
wiring, from make all of this change, is 9.13 fF on each output of
`sca_latchpair` and 9.14 fF on each output of `sca_latchpair_p`.

In the one row ABBA of the change that added them, the cells measured
28.19 um2, with 5.96 fF on `outp` and 6.24 fF on `outn` in the nfet pair.
Two rows cost about half as much wiring again but leave no difference
between the outputs, which would otherwise become offset of the latch.

| Port | Function |
|---|---|
| `outp` | A's drain and B's gate |
| `outn` | B's drain and A's gate |
| `s` | common source |
| `body` | gates of the dummies, and the p-tap in `sca_latchpair` or the n-well and its tap in `sca_latchpair_p` |

## Regenerative stage

`sca_regen` is the comparator's regenerative stage, two cross-coupled
inverters drawn with `sca::pair` as two n strips and two p strips. The n
strips hold `xna` (drain `qa`, gate `qb`) and `xnb` (drain `qb`, gate `qa`) on
the common source `vss` in the rows AB and BA. The p strips hold `xpa` (drain
`qa`, gate `qb`, source `sa`) and `xpb` (drain `qb`, gate `qa`, source `sb`)
in the rows AB and BA. Each pair has its buses between its strips and its
gate lines outside them, and the lower p strip's gate lines face the upper n
strip's. Each device has 4 fingers of L 0.15 um, W 1 um in the n strips
and W 3 um in the p strips. On the first drawn comparator, with W 1 um in
both, a gate shift of 10 mV on each device group of the extracted netlist
moved the offset by 2.3 mV for the p devices and by 0.4 to 0.5 mV for the n
devices, and by nothing for the reset switches, the inverters and the tail.
That comparator measured 4.20 mV of offset sigma at tt, 1.71 V and 27 C over
64 samples, above the 3.69 mV of the row `offset_pelgrom`. With the tail
reset of the comparator's section it measured 3.45 mV with the p strips at
W 2 um and 3.25 mV at W 3 um. These were runs by hand on the extracted
netlists, not committed, and the Offset bench section gives the sign-off
figures.
Off pfets with their gate on `vdd` part `sa` from `sb` where an A unit meets
a B unit, and every strip begins and ends with a dummy, so each p row has one
end dummy on `sa` and one on `sb`. One metal1 column on each side joins `qa`
(right) and `qb` (left) to both drains and to the other side's gates. The
cell carries its own substrate tap and the n-tap of its p strips' n-well.

A single p row ABBA put both p dummies on `sa`, which then carried twice the
junction of `sb`, in 64.1 um2, and such an imbalance becomes offset in the
comparator. The rows AB and BA cost a third strip and balance the sources.
The n strip was the one row ABBA at first, 7.37 by 11.755 um, 86.6 um2, and
`qb`, on A's near gate line, carried 16.57 fF against 16.28 fF on `qa`, and
5.13 fF to `vss` against 4.81 fF. In the rows AB and BA, A and B take turns
as the near device there too. The cell's lowest gate line is then `qa`'s
and its highest `qb`'s, whichever near devices are chosen; the generator's
choice left the comparator the least offset, with the reset switches'
`clkb` below the cell and the input pair's tail above it, and it still did
with the p strips at W 2 um. The size and junctions below are from make gds
of the change that widened the p strips to W 3 um and the wiring from make
all of that change.

| Figure | Value |
|---|---|
| size | 6.08 by 19.68 um, 119.65 um2 |
| junction on `sa`, `sb` | 5.07 um2 each |
| junction on `qa`, `qb` | 2.24 um2 each |
| wiring on `qa`, `qb` | 19.83 fF each |
| wiring on `sa`, `sb` | 9.42 fF, 9.44 fF |

The extracted netlist carries the junction of all of `sa`, of all of `sb`
and of all of `vss` a second time on the first dummy of each.

| Port | Function |
|---|---|
| `qa`, `qb` | the latch outputs, drains of each side and gates of the other |
| `sa`, `sb` | sources of the p devices, fed by the input pair's drains |
| `vdd` | n-well and its tap, gates of the p dummies and isolation pfets |
| `vss` | n sources, substrate tap, gates of the n dummies |

## Tail, reset switches and inverter

`sca::bank` in `layout/lib/bank.tcl` draws units of one type on one strip,
each unit two fingers around its own drain, neighbouring units sharing their
source, with a dummy at both strip ends whose gate, drain and source are on
the body. A local-interconnect rail joins every source region to the tap
columns at both strip ends, and each drain's metal1 stripe crosses it. On
the other side every unit's poly contact sits on the gate line and the
dummies' on the body line, both a via1 high so that a block reaches them
from metal2. The three cells below are banks, and each writes a junction
report like the pair cells.

| Cell | Devices | Ports | Size | Junction of each drain |
|---|---|---|---|---|
| `sca_tail` | one pfet unit, W 2 um L 0.5 um, in its own n-well | `d g vdd` | 4.89 by 3.35 um | `d` 0.56 um2 |
| `sca_reset` | five nfet units, W 0.42 um L 0.15 um, drains `sa qb tail qa sb` from left to right | `sa qa qb sb tail g vss` | 6.57 by 2.455 um | 0.1176 um2 each |
| `sca_inverter` | an nfet unit, W 0.5 um L 0.15 um, under a pfet unit, W 1 um L 0.15 um | `in out vdd vss` | 3.71 by 4.285 um | `out` 0.42 um2 |

The sizes are from make gds of the change that added the tail's unit. The
reset strip is mirror symmetric, so `sa` and `sb`, and `qa` and `qb`, carry
equal junctions and wiring (0.33 and 0.35 fF, and 0.35 fF on `tail`, make
all of that change). `qb` stands left of `qa`, on the side of the latch's
`qb` column, so that the comparator runs both outward to their lanes on one
track. The tail's unit stands in the middle, on the comparator's axis,
where its drain meets the tail's spine. The inverter's n strip
keeps the implant spacing of 0.38 um from the n-taps under it, since Magic
joined the two implants by a sliver narrower than the rule when they stood
closer. As in the pair cells, the extracted netlists carry the body's
junction a second time on the first dummy.

## Comparator

`sca_comparator` is the strong-arm latch of `cells/sca_comparator.spice`:
the input pair `sca_ccpair` on the tail `sca_tail`, the regenerative stage
`sca_regen`, the reset switches `sca_reset` on `sa`, `qa`, `qb`, `sb` and
the tail node, the clock inverter that makes `clkb`, and an output inverter
on each of `qa` and `qb`. While `clk` is low the tail is off and the reset
switches hold the internal nodes at `vss`, so `outp` and `outn` are high.
Left floating, the tail node drifted for seconds and dragged the array
outputs through the pair's gate capacitance: the twin arrays' grounded-gate
settling at tt grew from 0.69 s to 1.26 s, and held at `vss` it settled in
0.21 s.

The generator `layout/blocks/sca_comparator.tcl` reads the built primitives
and places them from their boxes and ports in the cell
`sca_comparator_core`, mirror symmetric about the vertical axis: from the top
the tail, the pair, the latch, the reset switches and a row of the three
inverters, the clock inverter's output on the axis. The core sits as
instance `core` in a closed p-tap ring. The pair's drain columns run down as
`sa` and `sb` lanes past the latch to the reset switches, the latch's `qa`
and `qb` columns step out past the reset switches' body line and run down
into the output inverters, and two metal2 tracks across the reset switches'
drains join the four lanes: `sa` and `sb` on the first, `qa` and `qb` on the
second, each from its drain outward, so that each crosses its mirror's
neighbours. `clkb` climbs a metal3 spine on the axis to the reset switches'
gate and on from there a metal4 spine to the tail's gate. Under the metal4
spine a metal3 spine carries the tail node on the axis from the middle reset
switch's drain, past the latch and the pair, to the tail's drain, which a
bar above the pair joins to the pair's source columns. Two metal3 trunks
carry `vdd`. The clock
inverter's input column has a copy on `clk` on the other side of the axis,
so that both output inverters and both lanes see `clk` alike. The input
routes leave the pair's gate columns at one height in metal2, mirror images
of each other, to `ina` on the left edge and `inb` on the right. Every
layer of the block is its own mirror image except the pairs' mcon and via1
cuts and the ends of their gate lines.

The figures below are from make all of the change that added the tail
reset and widened the latch's pfets, and `signoff run signoff/sca_puf.toml
--only drc,lvs,pex -j 3` of that change finds it clean in DRC, LVS and PEX,
with 86 devices.

| Figure | Value |
|---|---|
| size | 15.64 by 43.46 um, 679.71 um2 |
| wiring on `ina`, `inb` | 8.43 fF, 8.43 fF |
| wiring on `sa`, `sb` | 25.02 fF, 25.04 fF |
| wiring on `qa`, `qb` | 24.21 fF, 24.23 fF |
| wiring on the tail node | 28.21 fF |

`tests/test_comparator.py` holds each of these pairs, and `outp` and
`outn`, within 0.2 % of each other, and each coupling of `ina`, `inb`, `sa`,
`sb`, `qa`, `qb`, `outp` or `outn` within 0.1 fF of its mirror image's. The
largest differences left are 0.095 fF, `sb` to the tail against `sa`, 0.092
fF, `qb` to the tail against `qa`, 0.066 fF, `inb` to the tail against
`ina`, and 0.061 fF, `qa` to `clkb` against `qb` (the lowest gate line of
the latch is `qa`'s, nearest the reset switches' gate).

The pair's rows are mirror images of each other only together, and its
highest gate line is `inb`'s, under the bar, so the tail couples more to
`inb` than to `ina`. Once the tail swings from `vss` at each edge, this
alone moved the offset by about +0.8 mV, as evening out one mirrored
coupling at a time in the extracted netlist showed, and the `clkb` coupling
of `qa` by about -0.6 mV (runs by hand on the change that added the tail
reset, not committed). A bar of 2 um under the pair, on the tail's spine,
couples the tail more to the latch's highest line, `qb`'s, and brings the
offset without mismatch back within 0.3 mV on the first committed
challenge's source. The offset bench below gives
the figures.

The generator also builds, and passes DRC, LVS and extraction, with the
input pair at the minimum size of the input-pair fault (W 0.42 um, L 0.15
um, rows AB and BA), 15.64 by 40.3 um, 630.29 um2. The decision and
kickback benches are not written yet.

| Port | Function |
|---|---|
| `ina`, `inb` | inputs, on the left and the right edge |
| `clk` | clock, high to decide |
| `outp`, `outn` | outputs, both high in reset |
| `vdd` | supply |
| `vss` | the ring, every primitive's substrate tap |

## Offset bench

The `offset` bench (`benches/offset.sp`) measures the input offset of the
extracted `sca_comparator` on the twin arrays' output at tt on the first
committed challenge, one mismatch sample a run.
Both inputs float on a capacitor of the twin arrays' output capacitance,
82.36 fF, and start from `.ic` without `uic` at the arrays' common mode,
111.1 mV, plus and minus half the trial difference. Both figures come from
the extracted twin arrays with grounded gates at tt, at the first committed
challenge and without mismatch, and `benches/offset/array` writes them into
`benches/offset/array.spice`, which a test holds to the generator's output.
The arrays' output capacitance depends on the challenge, least with every
bit low and greatest with every bit high, and the offset without mismatch
moves with it. With every bit low it fails the 0.5 mV of
`offset_systematic`, so the table's offsets without mismatch and its means
hold on the first committed challenge only.
A second test puts a charge of 1 fC on `outa` of the extracted arrays over
10 ns and reads a step of 12.16 mV, which gives 82.2 fF.
A bisection of 11 steps over +-102.4 mV leaves 0.1 mV. Each step solves the
operating point with `clk` low, raises `clk` at 0.2 ns and reads both
outputs once one of them falls below 0.2 V, or 10 ns after the edge, and
the next trial follows from that decision.
`benches/offset/search` reads the steps from the log and prints `vos_mv`,
the middle of the last interval. It checks that each trial is the middle of
the interval so far and that each decision is clear, one output above three
quarters of the supply and the other below a quarter, and it prints nothing
when the steps cannot reach 0.1 mV or the offset lies beyond the range.

ngspice reads the deck's `.option` lines again at every `reset`, so the
deck sets the comparator's own tolerances (gmin 1e-15 S, abstol 1e-12 A)
after each one. The project's tolerances are set for femtoampere arrays, and
under them the transient stops with a time step too small. Each step's
transient ends at the decision, which made the bench about a third cheaper
than a fixed window of 10 ns with time steps of 50 ps, at the same figures
(16 samples at ss_cold, by hand). After the search
the deck runs one decision at 1 mV above the offset and its reset, `clk`
high for 10 ns, and prints the energy that the supply and the clock deliver
over 20 ns.

The rows are the locked `offset_sigma` and three of our own.
`offset_pelgrom` holds the sigma at tt_low within 30 % of the pfet matching
report's Pelgrom prediction for the input pair, 8.03 mV um over the root of
8 um2, 2.84 mV, which catches a factor of 2 in the bench or the pair.
`offset_systematic` holds the offset without mismatch within 0.5 mV, since
the layout's unequal couplings show there, and `comparator_energy` holds
one decision to 1 pJ, a tenth of the rival's energy budget per bit. The
figures below are from signoff run of this change, over 64 samples. The
prediction at each corner uses that corner's fit.

| Corner | Sigma | Mean | Pelgrom prediction | Ratio | Without mismatch | Energy of a decision |
|---|---|---|---|---|---|---|
| tt | not run | not run | not run | not run | -0.05 mV | 781.5 fJ |
| tt_low | 3.25 mV | +0.18 mV | 2.84 mV | 1.14 | +0.05 mV | 696.0 fJ |
| ss_cold | 3.21 mV | +0.34 mV | 2.82 mV | 1.14 | +0.25 mV | 652.8 fJ |
| ss_hot | 3.37 mV | +0.03 mV | 2.86 mV | 1.18 | -0.15 mV | 729.4 fJ |

The input pair alone gives 2.89 to 2.93 mV in the `matching` bench of the
same run, so the rest of the comparator adds 1.4 to 1.7 mV in quadrature. Most of it is
the latch's split-source pfets (Regenerative stage). The fault
`comparator_input_min` cuts the input pair to minimum fingers, and the
bench then reads 18.6 mV at tt_low, 19.6 mV at ss_cold and 18.8 mV at
ss_hot, which fails the locked row.

`tests/test_offset_bench.py` runs the deck on a behavioural comparator of
known offset (`tests/cases/offset_ideal_comparator.spice`) and finds +2.37,
-2.37 and +81.3 mV within 0.05 mV. With 10 steps the search says that 0.2 mV
is left and prints no figure, and an offset of 110 mV of either sign lies
beyond the range and gives none either. On the extracted comparator at tt,
a source of +3 mV in series with `ina` moves the offset from -0.05 to +2.95
mV, and in series with `inb` to -3.05 mV. Garbled, truncated and missing
logs fail.

## Twin arrays

`sca_twin_array` is the first block of the tile, the two current arrays that
the comparator compares. Each array is a 4x4 of `sca_unit` from the tiler.
Column i is four cells in series from the array's output down to one
`sca_footer`, and bit 4 i + j drives the cell in column i, row j of both
arrays, with row 0 at the output. Each array has its own `sca_load` of 64
fingers between `vdd` and its output, the count that the array study
recommends. Every stochastic gate and both loads' gates are on the rail `vg`,
which the specified operation ties to `vss`.

The generator draws one array in the cell `sca_twin_half` and places it
twice, the second time mirrored about the vertical axis between `outa` and
`outb`, so array B is the mirror image of array A and both outputs reach the
axis on the same layers with the same length. In each array the footers sit
under their columns, mirrored so that `col` faces the cells, and metal1
links join each cell's `bot` to the next cell's `top`. Four metal2 tracks in
each column carry its bits past the footer's inputs up to the cells, one
metal2 track per column carries `vg`, and metal1 rails above the cells carry
the output and `vg` to the load and to the axis. A tap row under the footers
and one above the cells carry `vss` in metal1, and the lower one feeds the
footers' taps, whose NAND and stack sources are on `vss`. Each array sits in
its own closed p-tap guard ring, joined to both tap rows where they cross the
axis. The challenge bus runs under both rings, one metal1 line per bit from
its track in array A to the mirrored track in array B.

| Port | Function |
|---|---|
| `outa`, `outb` | array outputs, at the axis |
| `vg` | gate rail of the stochastic devices and loads |
| `c[0]` to `c[15]` | challenge bits, bit 4 i + j to column i, row j |
| `vdd` | loads' drains and the footers' NAND supply |
| `vss` | tap rows, guard rings and substrate |

The block measures 940.81 um2 in signoff run of this change. The extracted
netlist keeps all 64 load fingers of each array as separate W 0.42 um
devices, and each output carries the load's junction and the top regions of
its four first cells, 4.23 um2, as the schematic does. Extraction gives
11.30 fF of wiring on each output, with no difference between them at the
printed digits (make all of this change). A bit line passes under both
arrays, so the outputs' wiring to each bit is the same. The tests hold the
two outputs' wiring within 0.1 % of each other, since each 1 % becomes 6 to
9 mV of offset through the input pair's kick. The guard ring check confirms
both rings.

The `array` bench (`benches/array/run`, the deck `benches/array.sp`) solves
both outputs of the extracted block at the first 16 committed challenges, the
all-ones challenge and a challenge with one zero per column, through
`benches/solve`, in one run for each gate mode. With grounded gates `vg` is
0 V. In the rival's run a reference current at the design current into the
extracted `sca_bias` takes the place of the `vg` source, under the rival's
tolerances. Rows of our own hold every output inside the comparator's
planned input range of 0 to 0.5 V over 16 mismatch samples, with grounded
gates at tt, ss_hot and ff_hot, where their operating point holds, and for
the rival at every locked corner. In the run without mismatch the schematic
is solved at the first committed challenge as a second simulation and must
agree within 5 mV. The figures below are from signoff run of this change,
over the 16 samples, and the median |dV| is the median over the instances of
each instance's median over the committed challenges.

| Corner | `vg` | Outputs (mV) | Median \|dV\| (mV) | Schematic (mV) |
|---|---|---|---|---|
| tt | 0 | 73.7 to 182.1 | 11.0 | 0.018 |
| ss_hot | 0 | 4.3 to 39.3 | 3.9 | 0.000 |
| ff_hot | 0 | 108.7 to 199.0 | 9.0 | 0.000 |
| tt | 1 nA | 84.9 to 459.4 | 27.0 | 0.000 |
| tt_low | 1 nA | 83.3 to 456.1 | 26.8 | 0.000 |
| ss_cold | 1 nA | 71.7 to 386.0 | 26.1 | 0.000 |
| ss_hot | 1 nA | 84.8 to 310.8 | 26.6 | 0.000 |
| ff_cold | 1 nA | 82.2 to 437.6 | 25.5 | 0.000 |
| ff_hot | 1 nA | 119.5 to 366.4 | 28.1 | 0.000 |
| lowv | 1 nA | 70.6 to 384.0 | 26.1 | 0.000 |

The median |dV| falls short of the budget of 25 mV, five times the
comparator's 5 mV design offset, in 43 of the 48 samples with grounded gates,
as the array study predicted. For the rival the median over the instances
meets it at every corner, while 7 or 8 of the 16 instances fall short, since
each instance's median over 16 challenges spreads widely about the
population's. Stretch rows print it. With grounded gates no method holds at
ss_cold, ff_cold or lowv (operating points report). The deck raises
ngspice's Newton iteration limit to 400, since with the default of 100 the
extracted block fell back at two challenges at tt.

## Bias cell

`sca_bias` sets the rival's gate rail from a reference current. It is 16
diode-connected stacks of four nfet_01v8 at W 0.42 um and L 0.15 um, each a
replica of an array column without its switches: every gate and the top
drain on `vg`, the bottom source on `vss`. The cell is drawn as four strips
of four stacks, in which neighbouring stacks share a contacted `vss` or `vg`
region and a stack's three inner nodes are uncontacted diffusion. Every
strip begins and ends with a dummy whose gate and both terminals are on
`vss`. The cell carries its own substrate tap, holds 64 active devices and
8 dummies, and measures 34.0 um2 in signoff run of this change. The
generator's parameters are the stack count, the stack height (1 or 4) and
the stacks per strip.

| Port | Function |
|---|---|
| `vg` | gate rail, fed by the reference current |
| `vss` | sources, dummies and substrate |

Stacks rather than single fingers keep the replica's own mismatch from
setting `vg` (design review RB1). In the bias replica table
(`make bias-replica`, 200 ngspice replicas per row at 1 nA against the hand
model of `scapuf.replica`), 16 single fingers leave the median array device
at 0.16 of the current of a mismatch-free replica at ss, -40 C and the worst
of 40 instances at 0.021, while 16 stacks of four give 1.5 and 0.56, with a
sigma of `vg` of 10.4 mV. `tests/test_replica.py` holds the mean shift of
`vg` against a mismatch-free replica within 20 % of the hand model, from 300
ngspice replicas of the schematic at ss, -40 C. `tests/test_bias.py` builds
the generator at 4 and 16 stacks of both heights and checks the extracted
devices, their series chains and DRC. The project's dummy gate check refuses
the stacked cell, since it takes the gap inside a stack, 0.21 um, for the
pitch that a dummy must keep, and it is not run on this cell.

The design current is 1 nA, the single value in
`benches/rival_reference.txt` that the benches and tests read, and the array
study report gives the choice. Over the 12 instances of the rival's
population, `vg` has a median of 0.258 V at ff, 85 C and 0.595 V at
ss, -40 C, with a sigma of 8.8 to 10.7 mV. The reference costs 1.8 pJ over
the rival's evaluation time of 1 ms at 1.8 V, to be counted in the energy
per bit.

The `kick` bench (`benches/kick/run`) kicks both outputs of the extracted
arrays by 0.6 V through 30 fF each, the comparator's planned input
capacitance, with `sca_bias` at the design current, holds the kick for
200 us and lets it fall. It prints the step of `vg` at each edge, the time
after each edge until `vg` stays within 1 mV of its value before the edge,
and a hand figure of the step: the output swing of the capacitive divider
at the outputs, times the capacitance between the outputs and `vg`, over
all the capacitance on `vg`, from the device capacitances at the operating
point and the extracted wiring. At tt that is 22.8 fF over 115.3 fF.

The figures below are from signoff run of this change, on the first
committed challenge without mismatch.

| Corner | `vg` (mV) | Hand step (mV) | Rising step (mV) | Falling step (mV) | Recovery after the fall (us) | After the rise (us) |
|---|---|---|---|---|---|---|
| tt | 404.1 | 59.0 | 53.4 | 54.9 | 14.8 | 40.2 |
| tt_low | 404.1 | 59.1 | 53.7 | 55.2 | 14.8 | 40.3 |
| ss_cold | 584.5 | 57.0 | 51.2 | 55.2 | 9.0 | 34.7 |
| ss_hot | 407.5 | 56.4 | 52.2 | 53.6 | 15.8 | 40.9 |
| ff_cold | 455.4 | 61.5 | 54.3 | 56.5 | 11.0 | 33.9 |
| ff_hot | 248.2 | 60.8 | 55.2 | 55.6 | 18.6 | 40.7 |
| lowv | 584.5 | 57.0 | 51.6 | 55.6 | 9.0 | 34.8 |

A row holds the recovery after the falling edge to 20 us, a tenth of the
rival's planned evaluation time of 200 us and a fiftieth of the 1 ms that
the settling bench later set, and another holds the hand figure within
20 % of the simulated step. After the rising edge `vg` follows the outputs
back from the kick through the same coupling, which takes 34 to 41 us on
this challenge. That time falls inside the comparator's clock-high time, so
a stretch row prints it, and the tile's settling run with clock pulses at the
maximum high time covers it.

## Settling and evaluation times

The `settling` bench (`benches/settling/run`) runs the extracted twin arrays
with `sca_bias` on `vg` and the comparator's extracted input pair
`sca_ccpair`, tail `sca_tail` and reset switches `sca_reset` on the outputs,
held as in the comparator with `clk` low, the tail off and the tail node at
ground. It applies all ones, one zero per column, all ones again and seven
committed challenges, each from the settled state of the one before, and
prints the time after which `outa`, `outb` and dV stay within 1 mV of their
final values in each gate mode. The
evaluation time of a mode, the time from a challenge change to the rising
edge of `clk`, is the smallest value of the 1, 2, 5 series at least twice the
worst settling time where the mode settles. Both are committed in
`benches/evaluation_times.txt`, which the bench reads and prints.

| Mode | Worst settling (signoff sim of the comparator's change) | Evaluation time |
|---|---|---|
| rival, `vg` from 1 nA into `sca_bias` | 333.8 us at ss_cold, 4 mismatch samples | 1 ms |
| grounded gates | 688.7 ms at tt, without mismatch, over the bench's transitions | 2 s |

The rows `settling_rival` and `settling_grounded` hold the worst settling
below half the evaluation time, so a change that slows the arrays fails CI.
With mismatch, and on other challenge changes, the grounded gates settle
more slowly, and at tt some changes take more than half of the 2 s, so the
grounded evaluation time is not twice their worst settling.
All ones turns every footer off, and its outputs creep up on leakage for far
longer, 90 ms in the rival at tt in a probe deck with the bench's earlier
stand-in tail, so it is left out of the evaluation times and a stretch row
prints how far it still is at the bench's bound. With grounded gates at
-40 C no operating point holds, and the bench runs the evaluation-time
transient from power-up instead and counts the responses that flip against
the instance's 27 C reference. The settling report gives the figures per
corner, what the stand-in tail and the floating tail node did, the cold
transient, the first attempts on the grounded cold rows and the hand checks
that miss.

## Guard ring check

`layout/check/ring LAYOUT.gds CELL BOX TYPE` confirms that the instance
`BOX` of `CELL` sits inside a closed ring of `TYPE` tap (`p` or `n`). It
reads the layout in Magic, flattens the cell and fills outward from the
instance through everything that is not tap of that type, diagonal steps
included. It prints `ring: closed p-tap ring around BOX` and exits 0 only
when the fill cannot get out. An open ring, a ring of the other type, a
missing or unreadable file, an empty cell or an unknown instance prints
`ring: FAIL` with the reason and exits 1. The comparator's dummies have a
check of their own, below.

## Dummy gate check

`layout/check/dummies LAYOUT.gds CELL` confirms that every diffusion strip of
`CELL` that holds a transistor begins and ends with a dummy, a transistor
whose drain and source are on one net and whose gate holds it off. A strip is connected diffusion with
the channels under its gates, and tap diffusion is none. The check reads the
layout in Magic and flattens the cell. Strips and gates come from the
layout's diffusion and poly, and nets from Magic's extraction of the
flattened cell with its labels erased, so that two regions that share only a
label name count as two nets.

Each end dummy must have the length of the strip's inner gates and stand at
their pitch, the least spacing between two inner gates, to within less than
one grid step of 5 nm, so that one step off fails. A strip with one inner
gate has no pitch of its own, and its two end spacings are only compared
with each other. An end dummy's gate must be on its body, the well or
substrate node that Magic's extraction gives the device, or on its own
diffusion, where Vgs is zero. Whether the dummy's diffusion is the pair's
source or one of its drains is not judged, since the extraction does not
tell the two apart. Gates inside a strip are not judged, and a strip whose
every gate is a dummy passes when its end gates are held off. Strips
may run along x or y. A strip that bends, a gate that is not a rectangle and
a gate without exactly one extracted device fail as not judged.

The check prints `dummies: N strips of CELL end in dummies` and exits 0 only
when every strip passes. Otherwise it prints `dummies: FAIL` with the first
failing strip's lower left corner in um, its end (left, right, bottom or
top) and the reason, and exits 1. A missing or unreadable file, a file that
Magic does not read whole, an unknown or empty cell and a cell without a
transistor fail as well. A check of a small cell takes about 0.3 s. The
tests run the check on every pair cell.

## Pfet matching

The pfet matching study sweeps lone pfet_01v8 pairs over gate area and
finger shape at the three corners of the offset row, and fits the Pelgrom
coefficient. The `matching` bench measures the offset of the drawn
`sca_ccpair` and `sca_ccpair_half` for sign-off, 64 mismatch samples at
each of those corners. The row `pair_offset_sigma` holds the input pair to
3.5 mV, and `half_pair_offset_sigma` holds the half pair within 15 % of the
fit's prediction. The pfet matching report gives the method, the figures
and the reasons for the input pair's size.

## Hand model

`scapuf/model.py` solves equation 1 of the paper for every device of an
array, with a junction for each drawn drain and source, and reads the same
SPICE netlists as ngspice. Its parameters are fitted to the kit's nfet_01v8
at every locked process and temperature (device fit report). On the 23
small-array cases in `tests/cases/`, thirteen of them written by
`tests/array_case.tcl`, it agrees with ngspice within 3 mV wherever ngspice
gives a settled point, at every locked corner and at lowv. At -40 C a point
counts as settled only if it holds under a tenfold tighter gmin and a second
start. With grounded gates at -40 C ngspice can print points that are no
solution, and the report shows how. The array study report uses the model to
size the load, and the tolerance rule uses it to set gmin per temperature.

A kit subcircuit takes only the parameters on its `.param` line and ignores
any other on an instance line, `delvto=` among them, so threshold shifts are
set with `alter` on the inner model. A test fails on any netlist of the
project that sets an undeclared parameter.

## Operating points

Every deck of operating points goes through `benches/solve`, which reads
ngspice's log at each point. Each point goes straight to ngspice's gmin
stepping, which starts from zero node voltages, since Newton's first try
from ngspice's own guess failed at most points of the twin arrays after 400
iterations. That cut a point at the warm corners to 23 to 56 % of its CPU
time and moved no output of the array bench by more than 0.05 mV
(simulation cost report). A point that fell back to ngspice's transient
operating point is solved again by Newton's iteration from a `.nodeset` at
the nearest point that converged under the same options, or at a start
file's line, and the run fails if it falls back again. `benches/run_deck` fails on any fallback, and signoff's deck benches
run `benches/no_fallback` after each run, so no figure of ours comes from a
fallback. `benches/header` writes the header that signoff gives a deck.

The operating points hold at the warm corners in both gate modes. With
grounded gates no method gives a cold operating point yet. The rival, with
`vg` fed by its design current into `sca_bias`, carries nanoamperes, and the
tolerance rule gives it a gmin of 1e-15 S at every temperature in
`benches/tolerances_rival.spice`, which a rival deck includes after the
project's file. Its operating point then holds the convergence test at tt,
ss, -40 C and the low supply, moving the outputs by 0.0014 mV at most. At
ff, -40 C the rule's gmin and the second start agree within 0.0001 mV, but
the tenfold tighter gmin falls back on the second challenge, a listed miss
(`benches/convergence/run` with `bias:1e-9`). The operating points report
gives the methods and runs of the grounded gates and of `vg` fixed at 0.3 V.

## Folders

| Folder | Contents |
|---|---|
| `cells/` | hand-written SPICE schematics |
| `layout/lib/` | rule values and painting procedures |
| `layout/primitives/`, `layout/blocks/` | one generator per cell |
| `layout/check/` | layout checks of our own |
| `benches/` | ngspice decks, the tolerance file, the point solver, the deck runner and the study scripts |
| `studies/` | the pfet matching study, the bias replica study and the point cost study |
| `scapuf/` | hand model, fit, tolerance rule and array study (Python) |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | tests, own cases, fault patches |
| `reports/`, `doc/` | study reports and the design review table |
