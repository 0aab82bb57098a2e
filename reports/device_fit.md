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
sweeps from -0.3 to 0.35 V at six drain voltages from 0.02 to 1.8 V, a drain
sweep from 2 mV to 1.9 V, bulk sweeps down to -0.5 V at three drain
voltages, and the junction current of three drawn regions (the lone drain,
an inner stack region and a 4 um2 square) up to 1.9 V. Currents are read at
the source and bulk supplies. A drain supply that drives a reverse-biased
junction reads as rounding noise near 1e-18 A at ss, -40 C. Points of the
bulk sweeps where the source junction carries more than ten times the
channel are left out of the channel fit.

## Fitted values

`python3 -m scapuf.fit` (`make fit`) fits the data by least squares on the
logarithm of the current and writes `scapuf/parameters.txt`. The tables
below are its output. The errors are of the current over every sweep point
of the fit.

| Corner | Geometry | Vth (V) | S (mV/dec) | S per Vds (1/V) | S per Vbs (1/V) | lambda | V_lambda (V) | gamma (V^0.5) | phi (V) | n | lambda per Vbs (1/V) | rms error (%) | worst error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | minimum | 0.661 | 81.6 | 0.028 | -0.013 | 0.0905 | 1.33 | 0.4604 | 0.443 | 1.366 | 0.754 | 1.2 | 4.6 |
| tt | segment | 0.615 | 69.6 | 0.018 | -0.186 | 0.0532 | 1.68 | 0.8749 | 1.152 | 1.199 | 0.925 | 0.9 | 5.9 |
| ss_cold | minimum | 0.757 | 56.0 | 0.023 | -0.279 | 0.0766 | 1.07 | 1.3594 | 1.620 | 1.131 | 1.252 | 1.4 | 2.9 |
| ss_cold | segment | 0.705 | 52.1 | 0.015 | -0.290 | 0.0494 | 1.41 | 1.3864 | 1.924 | 1.078 | 1.209 | 1.1 | 4.1 |
| ss_hot | minimum | 0.676 | 86.1 | 0.023 | 0.086 | 0.0816 | 1.49 | 0.2961 | 0.484 | 1.283 | -0.215 | 1.0 | 5.8 |
| ss_hot | segment | 0.630 | 80.2 | 0.015 | -1.980 | 0.0517 | 1.96 | 0.3000 | 0.600 | 1.211 | 0.000 | 1.0 | 6.6 |
| ff_cold | minimum | 0.667 | 66.8 | 0.031 | -0.049 | 0.1187 | 0.92 | 0.5222 | 0.510 | 1.276 | 0.735 | 2.0 | 3.5 |
| ff_cold | segment | 0.612 | 57.0 | 0.020 | -0.033 | 0.0584 | 1.34 | 0.4345 | 0.460 | 1.161 | 0.822 | 1.2 | 3.9 |
| ff_hot | minimum | 0.574 | 102.9 | 0.031 | -0.078 | 0.1319 | 1.23 | 0.6088 | 0.707 | 1.498 | 0.540 | 1.4 | 5.0 |
| ff_hot | segment | 0.534 | 87.8 | 0.020 | -0.079 | 0.0622 | 1.83 | 0.5573 | 0.692 | 1.310 | 0.653 | 1.7 | 8.1 |
| ss_reference | minimum | 0.714 | 72.2 | 0.023 | -0.216 | 0.0799 | 1.30 | 2.0621 | 2.068 | 1.230 | 5.000 | 1.1 | 5.0 |
| ss_reference | segment | 0.665 | 67.1 | 0.015 | -0.251 | 0.0510 | 1.70 | 1.5733 | 2.212 | 1.165 | 2.477 | 0.9 | 6.0 |
| ff_reference | minimum | 0.617 | 86.1 | 0.031 | -0.077 | 0.1270 | 1.09 | 0.5999 | 0.651 | 1.418 | 0.632 | 1.5 | 3.5 |
| ff_reference | segment | 0.571 | 73.4 | 0.020 | -0.036 | 0.0608 | 1.61 | 0.4521 | 0.508 | 1.257 | 0.682 | 1.2 | 5.5 |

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
model does. The fit error is at most 2.0 % rms and 8.1 % at the worst point
for every geometry and corner. A 10 % error in the load current moves an
output by about 4 mV, so the fit is adequate for the 5 mV agreement below.

## Small-array agreement

The cases in `tests/cases/array_*.sp` are the paper's 1x2, 2x1 and 2x2
arrays, each with a load of four minimum fingers and drawn junction areas,
and a 2x2 array of `sca_unit` cells with one switch on. Every device has an
explicit threshold shift of up to 110 mV, about two sigma of the kit's
mismatch, set by `alter` of its `delvto`. The test `tests/test_hand_model.py`
solves each case with ngspice and with the model's Newton solver, and the
bracketed solvers of equations 4, 5 to 7 and 8 to 12 must give the same
output as the Newton solver within 1 uV. The worst difference of any printed
node against ngspice, from one run of that test:

| Corner | Cases compared | Worst difference (mV) | Case |
|---|---|---|---|
| tt | 10 of 10 | 1.46 | 2x1, lower device weak |
| ss_hot | 10 of 10 | 0.16 | 2x1, both above nominal |
| ff_hot | 10 of 10 | 3.52 | 2x1, both above nominal |
| ss_cold | 2 of 10 | 1.16 | 1x2, both below nominal |
| ff_cold | 5 of 10 | 2.90 | 1x2, both above nominal |

Every compared case holds the 5 mV limit. The model reads 1 to 3.5 mV above
ngspice at tt and ff_hot, which follows from its fit of the load at Vds near
1.7 V. At ss, -40 C, eight cases, and at ff, -40 C, five cases fall back to
ngspice's transient operating point at the project's tolerances, so ngspice
gives no figure for them. They stay in the test as listed misses (strict
xfail). Where ngspice does converge at the cold corners, it agrees with the
model within 3 mV, and the cases that fall back show outputs that the model
and every converged case place far away (for example 739 mV against 81 mV for
the unit-cell case at ff, -40 C).

A planted case, `array_2x1_hidden_shift.sp`, gives one load finger a shift
that the model is not told of. It differs by 5.55 mV at tt, and the test
requires the agreement check to see it.
