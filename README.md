# SCA PUF tile for sky130A

A strong physical unclonable function for SKY130 shuttles at 1.8 V. Two
nominally identical 4x4 arrays of minimum nfet_01v8 devices sink subthreshold
current from their loads, and a strong-arm comparator turns the difference of
the two outputs into the response bit for a 16-bit challenge. The plan is the
subthreshold current array of "Highly Secure Strong PUF based on Nonlinearity
of MOSFET Subthreshold Operation", section 4.

Every cell is drawn by our own Magic Tcl generators, simulated with ngspice
and matched with netgen. The unit cell `sca_unit` and the hand model that sizes
the arrays are built so far.

## Commands

    make          # every GDS, extracted netlist and view, into build/
    make check    # the tests, then the whole sign-off run

`.ci/run` is what CI runs: it installs what is missing, then calls both
commands and prints the open items. Four targets run outside CI and rewrite
committed results.

| Target | Writes | Time on 8 cores |
|---|---|---|
| `make study` | the switch sizing table | about 7 minutes |
| `make fit` | the device sweeps and the hand model's parameters | under a minute |
| `make array-study` | the array study tables for both gate modes | about 40 minutes |
| `make tolerances` | `benches/tolerances.spice` for the chosen load | about 2 minutes |

The scripts that the reports name, `benches/mismatch/run`,
`benches/array_study/population`, `benches/sim_cost/run`,
`benches/sim_cost/load`, `benches/convergence/run` and
`benches/convergence/corners`, also run
outside CI. The tests run the convergence script at tt in both gate modes
and at the cold corners.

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

| Port | Function |
|---|---|
| `top`, `bot` | the cell's two terminals in its column |
| `g` | stochastic gate, tied to `vss` in the array |
| `c` | challenge bit, high shorts the stochastic device |
| `vss` | body and substrate tap |

The cell passes DRC, LVS and extraction. Its switch misses the 2 % limit of
the specification at ff, 85 C, and the `switch_leakage` row stays open; the
switch sizing report in `reports/` gives the figures and why.

## Hand model

`scapuf/model.py` solves equation 1 of the paper for every device of an
array, with a junction for each drawn drain and source, and reads the same
SPICE netlists as ngspice. Its parameters are fitted to the kit's nfet_01v8
at every locked process and temperature (device fit report), and it agrees
with ngspice within 5 mV on the small arrays wherever ngspice converges. The
array study report uses it to size the load, and the tolerance rule uses it
to set gmin per temperature.

## Operating points

Every deck of operating points goes through `benches/solve`, which reads
ngspice's log at each point. A point that fell back to ngspice's transient
operating point is solved again from a `.nodeset` at the nearest point that
converged, or at a start file's line, and the run fails if it falls back
again. `benches/run_deck` fails on any fallback, and signoff's deck benches
run `benches/no_fallback` after each run, so no figure of ours comes from a
fallback. `benches/header` writes the header that signoff gives a deck.

The operating points hold at the warm corners in both gate modes. With
grounded gates no method gives a cold operating point yet. The rival holds
at ff, -40 C and at the low supply by the transient method, and at ff, -40 C
with a single-segment switch also by Newton, but at ss, -40 C by no method.
The operating points report gives the methods and the convergence test of
each corner.

## Folders

| Folder | Contents |
|---|---|
| `cells/` | hand-written SPICE schematics |
| `layout/lib/` | rule values and painting procedures |
| `layout/primitives/` | one generator per cell |
| `benches/` | ngspice decks, the tolerance file, the point solver, the deck runner and the study scripts |
| `scapuf/` | hand model, fit, tolerance rule and array study (Python) |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | tests, own cases, fault patches |
| `reports/`, `doc/` | study reports and the design review table |
