# Array settling and evaluation times

The `settling` bench (`benches/settling/run`) measures how long the twin
arrays' outputs take to settle after a challenge change, in both gate modes,
and sets the evaluation time of each mode from it. Where the grounded gates
do not settle, at -40 C, it runs the evaluation-time transient of the
architecture's Operation section instead, which is what the tile does. All
figures below come from `signoff sim signoff/sca_puf.toml settling` of the
comparator's change, at every locked corner without mismatch and with 4
mismatch samples, unless a section names another run.

## Bench

The bench runs the extracted `sca_twin_array` with the extracted `sca_bias`
on `vg` and, on the outputs, the comparator's extracted input pair
`sca_ccpair`, tail `sca_tail` and reset switches `sca_reset`. The pair's
gates are on `outa` and `outb`, and its body is at `vdd`. The pair is held as
in the comparator with `clk` low. Its drains are at ground, where the reset
switches hold them, and its common source, the tail node, is held at ground
by the fifth unit of `sca_reset`, whose gate is at `vdd` as with `clk` low.
The bench ties the drains and the other four reset units to ground directly.
The tail, one pfet unit of two fingers of W 2 um and L 0.5 um, has its gate
at `vdd` and is off. In the rival, the design current of 1 nA flows into
`sca_bias`, under the rival's tolerance file. With grounded gates,
`vg` is a 0 V source under the project's tolerances. The two modes run as
separate decks, since their tolerances and the source on `vg` differ.

A settling run applies ten challenges, one window each: all ones, one zero
per column, all ones again, and the first seven committed challenges. That
gives the two transitions with the largest output swings, one back into all
ones, and six transitions between committed challenges. Challenge edges take
1 ns. Each window is twice the bench's bound, which is 1 ms in the rival,
2 s with grounded gates at 27 C and 20 ms with grounded gates at 85 C. The
time step is at most a 250th of the window. The run starts from the
operating point of the first challenge.

The final values of a window are the operating point of its challenge where
the convergence test holds, which is the rival at tt, ss_cold and lowv and
the grounded gates at tt. Elsewhere they are the window's last sample.
`benches/settling/measure` takes the last time at which `outa`, `outb` or dV
is more than 1 mV from its final value and interpolates the crossing between
samples. A transition that has not settled at the bound fails the run, so a
slower design cannot print a figure. The transition into all ones is the
exception, described below.

Each run also measures the capacitance of `outa` and `outb` by an AC
analysis at 1 MHz at the operating point of the second committed challenge.

### The tail node

Before the comparator was drawn, a bare pfet of W 4 um and L 0.5 um stood
in for the tail, with no drawn junctions and its gate at `vdd`, and the tail
node floated on it. With that stand-in, signoff sim of the settling
bench's commit gave a worst grounded-gate settling of 692.9 ms at tt, and
the row `settling_cold_motion` printed 49 to 69 %. An earlier signoff sim of
the comparator's change put the drawn `sca_tail` in its place and left the
tail node floating. It gave a worst grounded-gate settling of 1259.2 ms at
tt, on the last transition of the run, window 10, the sixth committed
transition. That is over half the evaluation time of 2 s, which the row
`settling_grounded` does not allow. In the same run `settling_cold_motion`
reached 99.1 % at ff_cold. A probe deck of that run's grounded transient at
tt with an nfet from the tail node to ground, not committed, settled the
same transition in 0.21 s, where the floating run drifted to the end of its
4 s window. While it floated, the tail node sat at 0.58 to 0.60 V.

A floating tail node has only leakage to set its voltage, so it drifts for
seconds, and it moves the array outputs through the pair's gate capacitance.
The comparator therefore holds the tail node at ground with `clk` low by the
fifth reset switch, and the bench holds it the same way. In this run the
sixth committed transition settles in 207.1 ms at tt with grounded gates,
and the worst there is 688.7 ms, on the fourth committed transition.

## Settling

The rival's worst time is over the run without mismatch and the four
samples. The grounded gates were run without mismatch only.

| Corner | Rival, no mismatch (us) | Rival, worst of 5 runs (us) | Grounded gates (ms) | `outa` rival / grounded (fF) |
|---|---|---|---|---|
| tt | 35.6 | 195.2 | 688.7 | 98.7 / 100.8 |
| tt_low | 38.1 | 188.5 | 670.0 | 98.9 / 101.0 |
| ss_cold | 35.3 | 333.8 | no settled state | 103.0 |
| ss_hot | 28.5 | 171.8 | 1.22 | 102.8 / 107.7 |
| ff_cold | 25.1 | 229.5 | no settled state | 94.6 |
| ff_hot | 27.0 | 127.5 | 1.72 | 94.1 / 96.6 |
| lowv | 35.0 | 317.1 | no settled state | 103.2 |

`outb` carries the same capacitance as `outa` without mismatch, to the
printed 0.001 fF. With mismatch the samples give 92.8 to 103.9 fF for either
output in the rival over the corners.

The rival's worst case is the same instance at every corner, sample 1, on
the transition from the first to the second committed challenge. In an
earlier run of the bench at tt, its `outb` rose by 10 mV over the first
100 us after the edge and fell back over the next 200 us, so its tail is set by a slow mode that the other samples
barely excite. Four samples do not bound the worst of 40 instances, so the
evaluation time below carries the margin of the 1, 2, 5 series only.

### The all-ones challenge

All ones turns every footer off. Nothing but leakage then pulls the outputs
down, and they approach their final values as the load's current falls
exponentially with the rising output. In the rival at tt, a transient of
200 ms from one zero per column brought both outputs from 137 to 389 mV and
settled them in 90 ms (a probe deck of the extracted cells with the bench's
earlier stand-in tail, not committed).
At the bench's bound of 1 ms the outputs are still 96 mV short at tt, 76 mV
at ss_cold and lowv, 20 mV at tt_low and 17 mV at ff_cold. They settle in
0.60 ms at ss_hot and 0.67 ms at ff_hot. With grounded gates the all-ones
transition settles within the bound at every corner where the gates settle,
in 0.20 s at tt from one zero per column, and from every bit low in more
than half of the 2 s, 0.18 s at tt_low, 1.32 ms at ss_hot and 0.55 ms at
ff_hot. At ss_hot that is slower than the other transitions' 1.22 ms, which
does not touch the evaluation time of 2 s.

The evaluation times below are therefore set by every transition except the
one into all ones, and the stretch rows `settling_rival_ones` and
`settling_grounded_ones` print how far the outputs still are at the bound.
A user who applies all ones gets a response taken before its outputs
settle, and the datasheet has to say so.

## Evaluation times

The evaluation time of a mode is the smallest value of the 1, 2, 5 series at
least twice the worst settling time at the corners where the mode settles
(`benches/settling/series`). Both values are written once, in
`benches/evaluation_times.txt`, which the bench reads and prints.

| Mode | Worst settling | Where | Evaluation time |
|---|---|---|---|
| rival | 333.8 us | ss_cold, sample 1 | 1 ms |
| grounded gates | 688.7 ms | tt | 2 s |

The plan's budget was 200 us for the rival and 1 s for the grounded gates,
from exploration figures of 60 us and 0.26 s without the comparator's tail
node and without the replica's mismatch. Both are doubled here. The row
`settling_rival` holds the rival's worst settling below half its evaluation
time at every locked corner on 4 samples, and `settling_grounded` holds the
grounded gates below half theirs at tt, tt_low, ss_hot and ff_hot. They
reach 33.4 % and 34.4 % in this run. The reference of 1 nA over 1 ms costs
1.8 pJ at 1.8 V, against the rival's energy budget of 10 pJ.

## Grounded gates at -40 C

With grounded gates at ss_cold, ff_cold and lowv the bench powers the arrays
up from 0 V, with every node at 0 V and the supply and the high bits rising
in 1 us, and applies the first 8 committed challenges for 2 s each. After
the transient, in the same ngspice run, it solves the operating points of the
same 8 challenges at the process's 27 C and 1.8 V reference, under the
tolerances of 27 C, so the instance's mismatch is the same.

The supply ramp lifts both outputs through the coupling of the load, the
pair's gates and the switch gates, to 703 mV at ss_cold, 870 mV at ff_cold
and 661 mV at lowv 1 us after the ramp (the run's waveforms). Each challenge
edge then puts 0.01 to 12 fC of charge on 80 to 88 fF, which moves the
outputs by 0.2 to 140 mV, and the outputs fall between the edges. Without
mismatch the bench prints:

| Corner | dV at the end of the 8 windows (mV) | `outa` at the end (mV) | Charge of each edge on `outa` (fC) | Capacitance of `outa` at the reference (fF) |
|---|---|---|---|---|
| ss_cold | 0.01 0.01 -0.01 0.00 0.00 -0.19 -0.03 -0.01 | 332.0 | -0.80 -1.86 -11.76 -3.27 -1.52 -1.08 3.77 | 88.3 |
| ff_cold | -0.32 -0.95 -1.40 -1.15 -0.46 -0.41 -0.40 -0.27 | 325.2 | -0.76 -3.01 -11.17 -2.37 -2.49 3.02 -0.01 | 79.8 |
| lowv | -0.08 0.00 0.00 0.02 0.13 -0.07 0.00 0.00 | 313.8 | -0.78 -1.59 -11.07 -3.18 -1.43 -1.71 3.72 | 88.3 |

With mismatch, the response sign(dV) at the end of each window is compared
with the same instance's reference. Each figure is over 8 challenges, too
few to judge a per-instance percentage (design review RB2), so no row judges
it.

| Corner | Flips against the 27 C reference, samples 1 to 4 | Mean |
|---|---|---|
| ss_cold | 100, 25, 62.5, 100 % | 71.9 % |
| ff_cold | 12.5, 50, 12.5, 50 % | 31.3 % |
| lowv | 100, 25, 62.5, 100 % | 71.9 % |

The reference of sample 1 is -4.1 to -5.3 mV on all 8 challenges, so this
instance answers the same bit to every challenge at 27 C, while its dV at
ss_cold grows from 0 to 52 mV with the injection history. This is the stuck
instance that design review RB5 warns can look stable.

### Hand figure of the motion

Design review RB5 asks that each output's motion from power-up match
N I t / C plus the injected charge over C within 30 %. The bench's hand figure
adds the step of each output over each edge (1 us wide, power-up included),
the tail node's motion between the edges times its AC coupling to the output
at the reference's operating point, and the load fingers' current at the
run's end times the run's length over the output's capacitance. It misses.
The hand figure is 55 % above the motion at ss_cold, 103 % at ff_cold and
53 % at lowv, because the outputs fall by 166 mV at lowv, 184 mV at ss_cold
and 334 mV at ff_cold between the edges.

Neither the load nor the tail explains the fall. The load carries 8e-27 A a
finger at the run's end at ss_cold, 2e-26 A at lowv and 1e-21 A at ff_cold.
The tail's coupling at 27 C is 2.2 to 2.5 %, but the reset switch holds the
tail node, which ends the run within 0.004 mV of ground. Holding the tail
node did not close the miss either. At ff_cold it is 102.7 % in this run,
against 99.1 % with the drawn tail and the tail node floating and 69 % with
the stand-in tail (the runs of the section The tail node).

A one-off run of the ss_cold deck without the input pair and its tail, made
with the bench's earlier stand-in tail, showed the same fall, from 485.7 to
479.7 mV in the 0.1 s after the second edge. After each edge the switches
that turn off drive the inner nodes of their stacks below ground (about
-0.35 V in the probe runs of the schematic named below), which turns on the
stochastic devices whose sources sit there, and those draw the outputs down
for about 0.1 s. In this run's waveforms 86 % of the fall at ss_cold and
84 % at lowv comes in the first 0.1 s of a window, which fits that account.
At ff_cold only 67 % does. There the outputs also fall by 12 mV in the first
window, 0.3 mV of it in its first 0.1 s, and by 5 to 18 mV over the last
1.5 s of every window, against at most 6.3 mV at ss_cold and lowv. The bench
prints the currents of the load fingers only, so this run does not show
which devices carry that slow fall at ff_cold, and it is not explained.
RB5's figure assumes quiescent device currents and leaves the fall out. The
row `settling_cold_motion` prints the miss and gates nothing.

### Attempts on the grounded cold rows

The specification's intra-class rows at ss_cold and ff_cold and the
low-voltage yield are expected out of reach with grounded gates (design
review RB5). These are the first recorded attempts.

1. The evaluation-time transient at the grounded gates' evaluation time of
   2 s, in this bench and this run: mean flips of 71.9 % at ss_cold, 31.3 %
   at ff_cold and 71.9 % at lowv over 4 instances of 8 challenges, against
   the intra-class limit of 8 %. With the stand-in tail, signoff sim of the
   settling bench's commit gave 65.6 %, 31.3 % and 71.9 %.
2. The same transient with windows of 20 s, ten times the evaluation time,
   on a copy of the project with `benches/evaluation_times.txt` at 20 s and
   the bench's earlier stand-in tail (`signoff sim` at the three corners, 4
   samples): mean flips of 75.0 % at ss_cold (100, 37.5, 62.5 and 100 %),
   6.3 % at ff_cold (12.5, 0, 0 and 12.5 %) and 59.4 % at lowv (100, 25, 12.5
   and 100 %). At ff_cold, where
   the devices carry more current than at ss, the longer windows bring the
   flips under the intra-class limit on these 4 instances, but 20 s is no
   usable evaluation time and 32 responses judge nothing. At ss_cold and
   lowv the longer windows leave the flips far above the limit. This attempt
   was not repeated with the tail node held.

A third attempt is left for the PUF bench, which runs 40 instances.

## Checks

The rival's evaluation-time transient runs at tt on each mismatch sample,
with windows of 1 ms from power-up, and dV at the end of each window is
compared with the operating point of its challenge. From the second window
on they agree within 0.030 mV on all 4 samples (row
`settling_rival_windows`), which a wrong window or a swapped edge would
break by tens of millivolts. The first window starts from every node at 0 V,
and its own row `settling_rival_startup` holds it to the same 1 mV. It
agrees within 0.0015 mV. An earlier run of the bench with windows of 200 us
left sample 1 389 mV off after the first window and 181 mV after the second,
because the supply ramp lifts the outputs to about 850 mV and that
instance's `outb` came down at about 1.2 mV/us.
The grounded gates' transient from power-up at tt is not run. Its time step
falls to about 25 us after 1.3 s, and a one-off run of its first 1.35 s took
6.8 minutes, so 8 windows would take well over half an hour.

The hand model of `scapuf.settling` linearises the model at the final
operating point of one committed transition, gives the output nodes the
bench's capacitances and the other nodes the kit's junction and overlap
capacitance, and starts from the operating point before the change. It
settles 2.8 to 5.0 times faster than the bench in the rival and 2.1 to 6.5
times with grounded gates, so the factor 1.5 of the issue is missed at every
corner (stretch rows `settling_rival_hand` and `settling_grounded_hand`).
Probe runs outside the bench, of the schematic twin arrays with an ideal
source on `vg` and 53 fF added on each output, which settled in 25.3 us in
the rival and 0.49 s with grounded gates at tt, show the cause in the state
just after the edge: an inner node of a stack that turns on jumps to 0.58 to
0.72 V, the stack that turns off drives its inner nodes to about -0.35 V,
and the outputs start 10 to 17 mV from their final values in the other
direction from the hand model's start. Started from that state, the same
linear model gives 17 us against 25.3 us at tt, and an integration of the
model's full currents gives 23.8 us. With grounded gates at tt the linear
model gives 0.23 s from that state and the full currents 0.51 s, against
0.49 s. In this run the bench takes 25.9 us in the rival and 352.6 ms with
grounded gates at tt on the transition of its hand model. The switches'
charge at the edge, which the hand model leaves out, sets the settling, and
with grounded gates the large-signal recovery as well. These probe decks are
not committed.

`tests/test_settling.py` checks the measure on planted waveforms (both edge
directions, a waveform that leaves the band again, the band's edge at the
end, dV alone outside the band, a missing or garbled file), the series rule
just below and above a step, and the figures' parsing and worst-picking.
`tests/test_settling_hand.py` checks the hand model against a closed-form
RC case.

## Not covered

The `clk`-high case of the Operation section, in which the input pair's
channel charge is taken from the floating outputs and returned at the
falling edge, waits for the tile, and the tile's settling run with clock
pulses at the maximum high time covers it.

## Cost

The bench is 35 runs, one without mismatch and four with it at each corner.
In this run they took 11 to 44 s each and 12.6 minutes in all, with up to
8 runs at once, from the run folders' file times. The longest were tt and
tt_low without mismatch, which run both modes' settling. With the stand-in
tail, signoff sim of the settling bench's commit took 22 to 71 s a run and
about 24 minutes in all.
