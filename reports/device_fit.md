# Device fit of the hand model

The hand model of the arrays (`scapuf/model.py`) describes each nfet_01v8 by
equation 1 of "Highly Secure Strong PUF based on Nonlinearity of MOSFET
Subthreshold Operation" (section 3) and each drawn drain or source region by
a junction to the substrate. This report gives the fitted parameters for the
two geometries of the arrays, the stochastic device (W 0.42 um, L 0.15 um)
and the switch and footer segment (W 0.42 um, L 0.18 um), and the agreement
of the model with ngspice on the small arrays of the paper.

## Model

The channel current follows the first form of equation 1, with
Vth(Vds, Vbs) written out:

    I = I_S 10^((Vgs - Vth + lambda Vds / (1 + Vds / V_lambda) - gamma (sqrt(phi - Vbs) - sqrt(phi))) / S)
          (1 - 10^(-n Vds / S0))
    S = S0 (1 + s_d Vds + s_b Vbs),  lambda = lambda0 (1 - l_b Vbs)

A first fit of the paper's second form, with lambda and gamma constant, left
rms errors of 8 to 21 % and worst errors of 30 to 105 % in the current
against the kit's BSIM4 cards. The barrier lowering of
the minimum device falls from 1.4 to 0.4 decades per volt over the drain
sweep, the body effect weakens with reverse bias and with Vds, and the
subthreshold slope grows with Vds. The saturating, square-root and linear
terms above bring the error to a few per cent. A threshold shift, such as
the kit's mismatch `delvto`, adds to Vth. I_S is held at the
constant-current convention of 100 nA x W / L, so Vth is the gate voltage at
which equation 1 reaches that current. The fitted n agrees with S0 / (Ut ln
10), 1.37 against 1.37 at tt, so the paper's saturation term is the usual
1 - exp(-Vds / Ut).

A junction carries I_js (1 - exp(-V / (m Ut))), with I_js = Js A + Jsw (P -
W_edge) for the drawn area A and perimeter P of each drain or source. The fit
finds W_edge = 0.42 um, the channel width: the kit's cards give the gate edge
of a region no sidewall current.

## Sweeps

`benches/fit/run` runs `benches/fit/sweep.sp` on `benches/fit/devices.spice`
at the five process and temperature pairs of the locked corners and at ss
and ff at 27 C, the reference of the intra-class rows. It writes the data
files in `benches/fit/data/`, which are committed. Each file holds gate
sweeps from -0.3 to 0.35 V at six drain voltages from 0.02 to 1.8 V with the
bulk at 0 V, the same gate sweeps at drain voltages of 0.05 and 1.8 V with
the bulk at -0.2 and -0.4 V, a drain sweep from 2 mV to 1.9 V, bulk sweeps
down to -0.5 V at three drain voltages, and the junction current of three
drawn regions (the lone drain, an inner stack region and a 4 um2 square) up
to 1.9 V. Currents are read at the source and bulk supplies. A drain supply
that drives a reverse-biased junction reads as rounding noise near 1e-18 A at
ss, -40 C. Points where the source junction carries more than ten times the
channel are left out of the channel fit.

The sweep deck sets its own gmin of 1e-30 S inside its control block. The
project's tolerance file, which `benches/run_deck` includes, sets the arrays'
gmin in a control block of its own below 0 C and above 50 C, and that block
runs first, so a `.option` line in the deck would be overridden at those
temperatures.

## Fitted values

`python3 -m scapuf.fit` (`make fit`) fits the data by least squares on the
logarithm of the current and writes `scapuf/parameters.txt`. The tables
below are its output. The errors are of the current over every sweep point
of the fit.

| Corner | Geometry | Vth (V) | S (mV/dec) | S per Vds (1/V) | S per Vbs (1/V) | lambda | V_lambda (V) | gamma (V^0.5) | phi (V) | n | lambda per Vbs (1/V) | rms error (%) | worst error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | minimum | 0.660 | 81.5 | 0.030 | 0.105 | 0.0897 | 1.28 | 0.2321 | 0.178 | 1.370 | 0.480 | 1.6 | 6.4 |
| tt | segment | 0.615 | 69.5 | 0.019 | 0.048 | 0.0528 | 1.64 | 0.2816 | 0.281 | 1.200 | 0.462 | 1.2 | 5.9 |
| ss_cold | minimum | 0.757 | 56.0 | 0.024 | 0.057 | 0.0766 | 1.04 | 0.2622 | 0.215 | 1.135 | 0.515 | 1.7 | 6.7 |
| ss_cold | segment | 0.705 | 52.1 | 0.016 | 0.035 | 0.0492 | 1.37 | 0.2893 | 0.281 | 1.080 | 0.546 | 1.3 | 4.1 |
| ss_hot | minimum | 0.676 | 86.1 | 0.023 | 0.053 | 0.0815 | 1.48 | 0.2921 | 0.278 | 1.283 | 0.281 | 1.0 | 5.8 |
| ss_hot | segment | 0.630 | 80.2 | 0.015 | 0.032 | 0.0516 | 1.94 | 0.3199 | 0.345 | 1.211 | 0.324 | 1.0 | 6.7 |
| ff_cold | minimum | 0.666 | 66.7 | 0.034 | 0.121 | 0.1204 | 0.85 | 0.1914 | 0.124 | 1.295 | 0.398 | 2.5 | 7.3 |
| ff_cold | segment | 0.612 | 56.9 | 0.022 | 0.071 | 0.0579 | 1.26 | 0.2411 | 0.211 | 1.165 | 0.579 | 1.7 | 6.4 |
| ff_hot | minimum | 0.573 | 102.8 | 0.033 | 0.121 | 0.1314 | 1.20 | 0.2136 | 0.171 | 1.501 | 0.196 | 1.6 | 6.0 |
| ff_hot | segment | 0.534 | 87.8 | 0.022 | 0.072 | 0.0613 | 1.80 | 0.2617 | 0.259 | 1.311 | 0.335 | 1.8 | 8.9 |
| ss_reference | minimum | 0.714 | 72.1 | 0.023 | 0.058 | 0.0798 | 1.28 | 0.2762 | 0.248 | 1.231 | 0.369 | 1.2 | 5.0 |
| ss_reference | segment | 0.665 | 67.1 | 0.016 | 0.035 | 0.0509 | 1.67 | 0.3046 | 0.314 | 1.165 | 0.409 | 0.9 | 6.0 |
| ff_reference | minimum | 0.617 | 86.0 | 0.034 | 0.122 | 0.1272 | 1.04 | 0.2020 | 0.146 | 1.426 | 0.274 | 1.9 | 6.1 |
| ff_reference | segment | 0.570 | 73.4 | 0.022 | 0.073 | 0.0600 | 1.54 | 0.2518 | 0.236 | 1.259 | 0.438 | 1.5 | 6.5 |

| Corner | Js (A/um2) | Jsw (A/um) | gate edge (um) | emission | worst error (%) |
|---|---|---|---|---|---|
| tt | 1.901e-15 | 4.148e-16 | 0.420 | 1.293 | 0.00 |
| ss_cold | 4.699e-20 | 1.025e-20 | 0.420 | 1.293 | 0.00 |
| ss_hot | 8.371e-13 | 1.826e-13 | 0.420 | 1.293 | 0.00 |
| ff_cold | 4.699e-20 | 1.025e-20 | 0.420 | 1.293 | 0.00 |
| ff_hot | 8.371e-13 | 1.826e-13 | 0.420 | 1.293 | 0.00 |
| ss_reference | 1.901e-15 | 4.148e-16 | 0.420 | 1.293 | 0.00 |
| ff_reference | 1.901e-15 | 4.148e-16 | 0.420 | 1.293 | 0.00 |

The junction parameters depend on temperature only, as the kit's junction
model does. The fit error is at most 2.5 % rms and 8.9 % at the worst point
for every geometry and corner. A 10 % error in the load current moves an
output by about 4 mV, so the fit is adequate for the 5 mV agreement below.

## Small-array agreement

The cases in `tests/cases/array_*.sp` are small arrays under a load of
minimum fingers, each device with an explicit threshold shift set by `alter`
of its `delvto`. Ten are the paper's 1x2, 2x1 and 2x2 arrays with a load of
four fingers, and a 2x2 array of `sca_unit` cells with one switch on, with
shifts of up to 110 mV, about two sigma of the kit's mismatch. Thirteen more
are written by `tests/array_case.tcl`, with shapes from 1x16 to 4x4, loads of
1 to 64 fingers and shifts drawn with a sigma of 40 mV from a fixed seed. One
of them, `array_1x2_load16`, has grounded gates. The other twelve put every
gate, load fingers included, on a rail at 0.25 to 0.35 V, so that their
currents at -40 C are well above the resolution that the next section
describes. Their outputs span about 10 to 210 mV at ss, -40 C.

The test `tests/test_hand_model.py` solves each case with ngspice at the
five process and temperature pairs of the locked corners and at lowv (ss,
-40 C, 1.62 V), and with the model's Newton solver. At ss_cold, ff_cold and
lowv a point is compared only where ngspice solves it without falling back,
and where a tenfold tighter gmin and a `.nodeset` at the model's solution
move no node by 0.1 mV or more, as rule 3 of the architecture's Tolerances
section asks of the arrays. The bracketed solvers of equations 4, 5 to 7 and
8 to 12 must give the same output as the Newton solver within 1 uV.

The worst difference of any printed node against ngspice, from one run of
that test's functions on this change, for the fit before and after the gate
sweeps with the bulk below the source were added:

| Corner | Cases compared | Before (mV) | Case | After (mV) | Case |
|---|---|---|---|---|---|
| tt | 23 of 23 | 2.53 | 1x2, rail 0.3 V, 64 fingers | 1.53 | 4x4, rail 0.25 V, 64 fingers |
| ss_hot | 23 of 23 | 1.06 | 4x4, rail 0.25 V, 64 fingers | 0.80 | 4x4, rail 0.35 V, 4 fingers |
| ff_hot | 23 of 23 | 4.46 | 1x2, rail 0.3 V, 64 fingers | 1.82 | 1x16, rail 0.35 V, 4 fingers |
| ss_cold | 12 of 23 | 6.43 | 1x2, rail 0.3 V, 64 fingers | 1.05 | 1x2, grounded, low |
| ff_cold | 17 of 23 | 3.90 | 2x4, rail 0.3 V, 16 fingers | 2.93 | 1x16, rail 0.3 V, 4 fingers |
| lowv | 12 of 23 | 6.27 | 1x2, rail 0.3 V, 64 fingers | 0.89 | 1x16, rail 0.3 V, 4 fingers |

Every compared case holds the 5 mV limit after the change. Before it, four
of the twelve compared cases at ss_cold and four at lowv missed it, every one
with the model below ngspice. The cases that are not compared stay in the
test as listed misses (strict xfail). At ss_cold and lowv these are the
eight grounded cases with a series stack or with four fingers and both
devices high, which fall back, the grounded 1x2 case with 16 fingers, whose
point moves by 2.3 mV from the second start at lowv, and two cases with a
rail, the 4x1 array with 64 fingers, whose point moves by 0.76 mV from the
second start at ss_cold and 0.61 mV under the tighter gmin at lowv, and the
4x4 array with 64 fingers, which falls back. At ff_cold six grounded cases
are not compared, five that fall back and `array_1x2_high`, which moves by
0.30 mV from the second start.

A planted case, `array_2x1_hidden_shift.sp`, gives one load finger a shift
that the model is not told of. It differs by 5.55 mV at tt, and the test
requires the agreement check to see it.

## The cold corners

A review found two cases at ss, -40 C and lowv where ngspice gave a point
without falling back and the model missed it by 11.9 and 15.6 mV. Those cases
are not in the project and were not run again here. Two causes were found.

The first is in the fit. Its body sweeps held the gate at 0 V, so nothing
fixed how the slope S changes with the body bias, and the fit placed that
term where it also moved gamma and phi. The gate sweeps with the bulk at -0.2
and -0.4 V, now part of the data, show the model before this change reading
the channel current low by up to 85 % at ss, -40 C and 43 % at tt for gate
voltages from -0.05 to 0.35 V, and the model after it within 5 % and 3 % (the
fit's functions on the committed data). A load finger of an array carries
such a bias whenever its gate is above its source, which is why the cases
with a rail missed by up to 6.4 mV. The grounded arrays' loads sit with the
gate below the source. There the sweeps at -40 C carry less than a tenth of
the source junction's current and show nothing, and at tt the model before
this change read 5 to 13 % high. The grounded arrays' cold rows moved little
(last section).

The second is in ngspice, and it concerns the grounded arrays at -40 C. Their
nodes carry 1e-20 to 1e-19 A, about what ngspice can resolve. In one-off runs
of `benches/run_deck`, not kept, on `array_1x2_load16` at lowv:

- The rule's settings give 52.43 mV without a fallback note. The figure stays
  the same to all printed digits with gmin from 1e-19 to 1e-23 S, with
  abstol 1e-24 A and from `.nodeset` values of 30, 74 and 84 mV, although a
  gmin of 1e-19 S alone adds about 5e-21 A on each of the 18 junctions of the
  output, where one stochastic device carries 9e-21 A. With reltol 1e-7 and
  vntol 1e-9 the point falls back.
- A voltage source that holds the output at 40 to 100 mV reads currents of
  -1.4e-18 to 5.9e-18 A, each a whole multiple of 2.7e-20 A, with no trend,
  so the node's currents lie below the rounding of that solution.
- A lone stochastic device fed with 1e-20 A settles at 10.475 mV whether gmin
  is 3e-19 or 1e-18 S, although 1e-18 S alone would carry the whole current
  at 10 mV.

A looser gmin can make such points converge, but at gmin's own level. In
one-off runs at ss_cold, `array_2x1_high` converged at 4.6 mV with gmin
1e-16 S, where the model gives 90 mV, and fell back at 1e-18 S, and
`array_1x2_low` moved from 17.95 to 12.59 mV when gmin went from the rule's
1e-22 to 3e-18 S. A looser gmin therefore gave no point here that would pass
the tighter-gmin variation.

So a point that ngspice prints at -40 C with grounded gates can be no
solution at all, and it can hold under both of the convergence test's
variations. Against this point the second start at the refitted model's
solution moved it by 2.3 mV, so the test does not compare it, but a start
at 74 mV (the model before this change) left it where it was. The two-start
test is therefore no proof for grounded gates at -40 C. The two grounded 1x2
cases that the test compares at ss_cold and lowv are no exception. In
one-off runs at ss_cold their outputs moved by 0.002 mV or less when gmin was
raised to 3e-19 S, where the model expects about 0.9 and 0.5 mV, so their
agreement within 1.05 mV does not show that the model holds there. A stochastic device on a rail of
0.25 V or more carries about 1e-16 A at -40 C, and such points do respond,
for example by 0.02 and 0.7 mV under gmin of 1e-18 and 1e-16 S on a 2x2
probe case with a rail at 0.35 V and 64 fingers, not kept.

A second find of the review was that `delvto=` on a kit device's instance
line is silently ignored, since the kit's subcircuit declares only its sizes
on its `.param` line. `tests/test_kit_parameters.py` reads that line for
every kit device and fails on any committed deck, case or schematic, any
extracted netlist and the netlists that the generators write, that sets
another parameter, except two planted cases that must fail.

## Effect on the array study

The array study was run again on the refitted model. At 64 fingers, with
grounded gates, the median |dV| moved from 11.7 to 12.1 mV at ss_cold and
lowv, the fixed offset from 17.2 to 17.8 mV, and the mean flips from 8.2 to
8.0 % (worst 65.6 to 62.5 %). With the rival's 0.3 V the common mode at
ss_cold rose from 143 to 151 mV and the median |dV| from 28.5 to 29.9 mV,
with the mean flips at 3.1 and 3.2 %, and the rows at lowv moved alike.
Every other row at 64 fingers moved by at most 3.6 mV in common mode and 0.6
mV in median |dV|. The tolerance rule's gmin bounds moved by under 2 % and
kept every setting. The convergence test starts every case from the model's
solution, and three of its cold verdicts changed with the new start
(operating points report).
