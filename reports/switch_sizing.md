# Switch sizing of the unit cell

The switch of `sca_unit` is six nfet_01v8 segments of W 0.42 um and L 0.18 um
in series on the stochastic device's diffusion strip, sharing its top region.
At ff, 85 C it adds 7.26 % of the stochastic current at `top` and 0.72 % at
`bot`, so the specification's 2 % limit is missed at `top` and the
`switch_leakage` row stays open. This report gives the figure, the study that
chose the size, and why no nfet_01v8 stack reaches 2 %. The figures here come
from runs at gmin 1e-22. With the per-temperature tolerances that the hand
model's rule set later (gmin 1e-15 at 85 C), the sign-off run gives 7.27 %.

## The figure

The `leakage` bench holds `bot` at ground, sweeps `top` from 1 mV to 0.5 V in
1 mV steps with the switch off, and turns the stochastic device off by driving
its gate to -0.4 V, which leaves 0.015 % of its current. The switch's current
at each port is what the cell draws there beyond a lone stochastic device with
its own drawn drain and source. The inner junctions of the stack therefore
count against the switch, as the second review of the plan asked (case 1).
`off_ratio_pct` is the worst over the sweep of the larger of the two ports,
against the stochastic channel current at the same Vds.

Measured at `bot` alone, or estimated as r/k, the switch looks far better than
it is. The inner nodes drain the channel current into the substrate, so the
current that reaches `bot` falls fast with the segment count while the current
taken from `top` does not. The bench's hand check is a ladder of k segment
conductances r with an inner-node junction conductance j between each pair,
both measured on lone devices at 1 mV, plus the change in the top region's
junction. With j = 0 it gives r/k. On the extracted cell at ff, 85 C it agrees
with the bench within 0.75 % at `top` and 0.88 % at `bot` (`signoff run
signoff/sca_puf.toml`, rows `leakage_hand_top` and `leakage_hand_bot`).

## Study

`make study` runs both benches on schematic cells whose junctions are the ones
Magic extracts from our strip, for the paper's W 4.2 um L 1.5 um and for 1 to
16 segments at L 0.15, 0.17, 0.18, 0.2, 0.25 and 0.5 um, at tt 27 C,
ff 85 C and ss -40 C. It writes the full tables to the switch sizing table in this folder.
The on-state column is the junction current that the switch adds to a column
node at 0.2 V when it is on. The figures below come from that run.

| Switch, ff 85 C | off_ratio_pct | top (%) | bot (%) | on (%) |
|---|---|---|---|---|
| W 4.2, L 1.5 (paper) | 1690 | 1690 | 1500 | 277 |
| L 0.15, 6 segments | 24.8 | 24.8 | 7.59 | 70.6 |
| L 0.17, 6 segments | 22.8 | 22.8 | 6.44 | 70.6 |
| L 0.18, 1 segment | 31.4 | 23.0 | 31.4 | 14.9 |
| L 0.18, 4 segments | 7.43 | 7.43 | 2.92 | 48.3 |
| L 0.18, 6 segments (chosen) | 7.26 | 7.26 | 0.72 | 70.6 |
| L 0.18, 12 segments (the plan) | 7.25 | 7.25 | 0.011 | 137 |
| L 0.2, 6 segments | 28.8 | 28.8 | 10.1 | 70.6 |
| L 0.25, 16 segments | 82.8 | 82.8 | 14.9 | 182 |
| L 0.5, 16 segments | 68.0 | 68.0 | 8.2 | 182 |

At tt, 27 C the chosen switch gives 3.39 % at `top`, 0.26 % at `bot` and
55.5 % on.

L 0.18 um is the only useful length. A lone segment there carries 31 % of
the stochastic current at ff, 85 C, against 91 % at 0.17 um, 100 % at
0.15 um and 119 % or more from 0.2 um up, where the kit's longer devices have
the lower threshold. 0.18 um is the lower edge of the kit's model bin from 0.18 to 0.25 um, so
the drawn length must stay exactly there.

## Why 2 % is out of reach

The current taken from `top` is set by the first segment feeding the first
inner node. For a long stack the ladder's input conductance tends to
(sqrt(j^2 + 4rj) - j) / 2. At ff, 85 C, with r = 0.31 and j = 0.16 for the
least inner diffusion that the poly spacing allows, that is 15.7 % of the
stochastic current. Sharing the top region with the stochastic drain takes
8.4 % of junction off the node, which leaves 7.3 %. Reaching 2 % needs r
below 0.17 with the same j, and none of the lengths studied gives a segment
below 0.31 at W 0.42 um. More segments lower only the `bot` figure, and the
top figure is flat from four segments on.

Three attempts were recorded in the study run above, all at ff, 85 C:

1. The paper's single W 4.2 um L 1.5 um switch: 1690 %.
2. The plan's twelve segments of L 0.18 um: 7.25 %.
3. Six segments of L 0.18 um on the stochastic device's strip, sharing its top
   region: 7.26 %, within 0.01 % of the best stack.

The row stays open with 7.26 % as its best figure. A switch that meets 2 %
needs a segment that leaks less than a sixth of the stochastic device or an
inner node with far less junction, and the study found neither among the
thin-oxide nfet_01v8 lengths. The rival that the architecture names under its
risks, with the stochastic gates biased above `vss`, raises the stochastic
current and so lowers this share, but it is not built and was not simulated.

## Choice

Six segments of L 0.18 um. The `top` figure is within 0.01 % of the lowest
that any stack gives, the `bot` figure is 0.72 %, under 2 % by a factor of
2.8, and the on-state junction load of 70.6 % at ff, 85 C is half that of the
plan's twelve segments. Four segments would load the column less (48.3 %) but
miss 2 % at `bot` too. Our own row `switch_bot_leakage` holds the `bot` port
to 2 %, so a leakier switch fails CI while the locked row stays open.

## Not solved

At ss, -40 C neither bench gives a figure we trust. For most stacks with inner
nodes gmin and source stepping fail, and the leakage bench stops on its
residue or current check. The runs that finish are not credible either. The
single segments of L 0.15 to 0.18 um all give 1380 % at `top`, and the
on-state figures come in steps of about 628 %, which points at rounding on
device currents near 1e-22 A. At tt, 27 C the 12 and 16 segment stacks at L 0.18 um did not
converge either with the present tolerance file. The per-corner tolerance
rule and the convergence test belong to the hand-model issue.
