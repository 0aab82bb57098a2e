# Footer leakage

The column footer `sca_footer` closes a column to `vss` through a stack of
nfet_01v8 segments whose gate is the NAND of the column's four bits. With all
four bits high the stack is off, and the column loses what the footer passes.
This report states that current for the drawn footer and for other stack
depths and segment lengths.

## Drawn footer

The signoff run of the array primitives change ran the `footer_leakage` bench
on the extracted cell (six segments of L 0.18 um). The bench sweeps `col`
from 1 mV to 0.5 V and divides the current into `col` by the channel current
of a lone stochastic device at the same drain voltage.

| Corner | Worst share | Share at 100 mV | Drain region alone at 100 mV | On-resistance, one bit low |
|---|---|---|---|---|
| ff, 85 C | 45.3 % | 39.5 % | 26.8 % | 15.2 kohm |
| tt, 27 C | 33.4 % | 29.1 % | 21.1 % | 15.7 kohm |

The hand-written schematic gives the same figures within 1 %
(`tests/test_footer_bench.py`).

## Stack depth and length

`benches/footer_study/run` repeats the bench on schematic footers that
`benches/footer_study/netlist.tcl` writes with the drawn NAND and drawn
junctions. Its table is in `footer_leakage_table.md`.

The share falls with depth only down to a floor, which four segments reach.
The floor is the junction of the stack's drain region, which takes 26.8 % of
a stochastic device at ff, 85 C and 21.1 % at tt, plus the current that the
first segment feeds into the inner junctions, as in the unit cell's switch.
L 0.18 um gives the lowest floor. At L 0.15 um the floor is 62 %. A single
segment of L 0.15 um is a stochastic device with a drawn drain region, and it
passes 127.0 % at 100 mV against the 100 % plus 26.8 % that a hand sum gives,
which checks the bench against a known answer. At L 0.25 um the
stack leaks more than a stochastic device at every depth up to 12, since the
longer nfet_01v8 carries the lower threshold.

The drawn footer keeps six segments of L 0.18 um, the switch's construction,
within 0.1 percentage point of the floor and at 15 kohm on.

## What the figure means for the array

An all-ones column therefore passes about 0.45 of a stochastic device at
ff, 85 C, which is less than one device but not far less, as the
architecture asks. The drain region is the larger part, and only a layout
that shares it with the bottom unit cell's `bot` region can remove it. That
is a choice for the twin arrays. The footer is held by a row of our own,
`footer_leakage`, to half a stochastic device at ff, 85 C and at tt.
