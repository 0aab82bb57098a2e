# Pfet matching

The comparator's input pair is a common-centroid pair of pfet_01v8 devices,
`sca_ccpair`. This report gives the matching of lone pfet pairs over gate
area and geometry in the kit's mismatch models, the Pelgrom coefficient, the
size that it sets for the input pair, and the sign-off bench that holds the
drawn pair to that size.

## Study

`make matching-study` runs `studies/pfet_matching/run`, which writes the
pfet matching table in this folder in about 10 minutes on 4 jobs. Each row
of the table is 200 pairs of schematic devices at one geometry and corner, in
eight decks of 25 pairs with seeds 1 to 8, at 1.71 V. Each pair's common
source carries 5 uA per finger from a tail source, both drains are held at
0 V, gate A sits at 0.2 V, the array-output common mode, and gate B is swept
in steps of 0.1 mV. The offset is gate B less gate A where the two drain
currents are equal. The hand offset of the same pair is the mean delvto of
B's fingers less that of A's, since the kit's mismatch shifts a device's
threshold through its delvto, and a positive delvto strengthens a pfet.

The three corners of the locked offset row agree within 3 %, so one column
of the table is given here.

| Fingers per device | Area per device | Offset sigma, tt_low | Sigma x root area |
|---|---|---|---|
| one minimum device, W 0.42 um L 0.15 um | 0.063 um2 | 29.2 mV | 7.3 mV um |
| 1 of W 2 um L 0.5 um | 1 um2 | 8.00 mV | 8.0 mV um |
| 2 of W 2 um L 0.5 um | 2 um2 | 5.65 mV | 8.0 mV um |
| 4 of W 2 um L 0.5 um | 4 um2 | 3.99 mV | 8.0 mV um |
| 8 of W 2 um L 0.5 um | 8 um2 | 3.03 mV | 8.6 mV um |
| 16 of W 2 um L 0.5 um | 16 um2 | 2.12 mV | 8.5 mV um |
| 8 of W 4 um L 0.25 um | 8 um2 | 2.97 mV | 8.4 mV um |
| 8 of W 1 um L 1 um | 8 um2 | 3.08 mV | 8.7 mV um |

The shape of the device does not matter at a given area. The simulated
offsets follow the hand offsets with a correlation of 0.998 or more in every
row, and their sigmas agree within 8 %, so the kit's pfet mismatch is a
threshold shift alone. `tests/test_matching_bench.py` repeats that
comparison on 40 pairs of two fingers at tt.

## Pelgrom coefficient

The run fits sigma = A / root(area) by least squares through the two ends of
the W 2 um L 0.5 um series, 1 and 16 um2 a device, and predicts the 4 um2 row
from the fit.

| Corner | A | Predicted at 4 um2 | Simulated at 4 um2 |
|---|---|---|---|
| tt_low | 8.03 mV um | 4.01 mV | 3.99 mV |
| ss_cold | 7.98 mV um | 3.99 mV | 3.96 mV |
| ss_hot | 8.08 mV um | 4.04 mV | 4.02 mV |

The sign-off bench below is the second simulation of the fit, on the drawn
cells with their own seeds.

## Input pair size

The comparator is designed for 5 mV of offset sigma against the
specification's 7 mV. From the pair alone, 5 mV would need 2.6 um2 a device
at A = 8.03 mV um. The input pair is given only half of the comparator's
variance, 3.5 mV, so that the latch, the reset switches and any imbalance of
the input capacitance can share the other half, and that asks for 5.3 um2 a
device. The input pair is drawn with 8 um2, eight fingers of W 2 um and L
0.5 um a device in the rows ABBA and BAAB, which gives about 2.9 mV and
leaves 4.1 mV for the rest of the comparator. The drawn comparator's offset
bench later measured 3.21 to 3.37 mV over the three corners, so the rest
takes 1.4 to 1.7 mV (the Offset bench section of the README). The cell
`sca_ccpair` with its dummies, taps and n-well is 113.8 um2. A larger pair
would add gate capacitance to `outa` and `outb`, which slows the arrays'
settling.

The architecture sized the pair at about 400 times the minimum area, 25 um2,
from a threshold sigma of about 60 mV for a minimum device. That figure is
the nfet_01v8's subthreshold current spread. The pfet's own is about 21 mV
for a minimum device (29.2 mV for a pair), and 8 um2 is 127 times the
minimum area.

## Sign-off bench

The `matching` bench runs the extracted `sca_ccpair` and `sca_ccpair_half`,
a pair of the same fingers at 4 um2 a device, in one deck, with the study's
bias and one mismatch sample a run. Sign-off runs it for 64 samples at
tt_low, ss_cold and ss_hot, the corners of the locked offset row. The row
`pair_offset_sigma` holds the input pair to 3.5 mV. The row
`half_pair_offset_sigma` holds the half pair within 15 % of the fit's 4.01 mV,
from 3.41 to 4.61 mV, which checks the fit at a third area.

| Row | Limit | Sign-off run of this change, 64 samples |
|---|---|---|
| `pair_offset_sigma` | at most 3.5 mV | 2.89 to 2.92 mV, worst at ss_hot |
| `half_pair_offset_sigma` | 3.41 to 4.61 mV | 4.00 to 4.05 mV |

The ratio of the two, 1.38, is close to the root of 2 that the area law
gives. The bench's tests shift every finger of one device by a known delvto,
5 mV on B and then on A, and get the offset back within 0.2 mV with its sign,
and a shift beyond the sweep makes the run fail.
