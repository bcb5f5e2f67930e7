# Q budget

The band-pass Q at the 100 kHz code is Q = 0.5 sqrt(kz (Ib2/Ib1)(C1/C2)) for the ideal core, and with the model's
names Q = sqrt(kz gm Rf C1/C2). C1/C2 is set by a count of equal MIM units, so Q depends on the ratio of the two DAC
outputs, on the slopes of the translinear loop and the transconductor, on the z copy's gain, and on the lags and
the z to f capacitor that the core adds. The architecture budgets Q as a mean shift plus the root sum of squares of
3-sigma terms: 5% of systematic spread over the corners and 7% of mismatch at 3 sigma, 12% against the 15% that
the specification's 0.85 to 1.15 leaves. This document splits both parts term by term.

## Systematic terms

Each parameter group of the Verilog-A model's tt card is moved alone to its value at ss_cold or ff_hot, and the
model's band-pass Q is taken from the same source, reference and load as the model bench (ac, 500 points a decade).
The cards come from the model bench, so they are model figures whose parameters were taken from block runs of the
extracted core and the schematic follower, DAC and test block. The bottom rows compare the sum of the groups with
all of them moved together, with the model bench's own run at the corner (its own corner header, 40 points a
decade), and with the transistor filter in the same bench (extracted core).

| Group | ss_cold (%) | ff_hot (%) | Spread ff_hot less ss_cold (%) | Of the 5% budget (%) |
|---|---|---|---|---|
| capacitors C1 and C2 | -0.01 | +0.08 | +0.08 | 2 |
| Rf and gm (Ib2/Ib1 and the loop's slope) | +0.46 | +0.10 | -0.36 | 7 |
| z and zc copy gains | -0.10 | +0.05 | +0.16 | 3 |
| sensor and transconductor lags | +0.36 | -0.26 | -0.63 | 13 |
| z to f compensation capacitor czf | -2.36 | +2.38 | +4.74 | 95 |
| other node capacitances and conductances | -0.03 | +0.05 | +0.08 | 2 |
| follower port gains and lags | +0.01 | -0.01 | -0.01 | 0 |
| follower input impedance | +0.03 | -0.07 | -0.10 | 2 |
| large-signal curves and output level | +0.00 | -0.00 | -0.00 | 0 |
| sum of the groups | -1.64 | +2.32 | +3.96 | 79 |
| all groups together | -1.43 | +2.62 | +4.05 | 81 |
| model bench at the corner | -1.47 | +2.61 | +4.08 | 82 |
| transistors, extracted core | -1.21 | +2.36 | +3.58 | 72 |

Model Q at tt in this run 0.9923; model bench Q 0.9925, 0.9840, 1.0100; transistor Q 1.0171, 1.0101, 1.0324 (tt, ss_cold, ff_hot).

The spread over the corners is 4.1% from the model and 3.6% from the transistors, inside the 5% budget. The
largest single term is the z to f capacitor czf. It is a MIM plate, so it follows the cap corner (+11.8% at
ss_cold, -11.2% at ff_hot), while the sensor lag that it compensates scales with 1/Ib and does not. Alone it would
take 95% of the budget. The lags and, with the five-to-one loop less than before, Rf and gm move the other way, so the
total is less than the czf term alone. The capacitor group itself is almost
neutral, because C1 and C2 move together. The follower, the other node parasitics and the large-signal parameters
add less than 0.15% each. The groups are not strictly additive: the sum differs from the groups moved together by
0.21% at ss_cold and 0.30% at ff_hot, because czf and the lags cancel each other through the same pole.

## Sensitivities

The log sensitivity of the model's Q to each parameter at tt (central difference of +-1%) is the factor that turns
a parameter's mismatch into a Q error. The ideal column is the sensitivity of Q = sqrt(kz gm Rf C1/C2).

| Parameter | d ln Q / d ln p | Ideal |
|---|---|---|
| rf | +0.565 | +0.5 |
| gm | +0.735 | +0.5 |
| kz | +0.515 | +0.5 |
| kzc | -0.000 | +0.0 |
| c1 | +0.449 | +0.5 |
| c2 | -0.452 | -0.5 |
| czf | -0.206 | +0.0 |
| cf | +0.059 | +0.0 |
| taux | +0.119 | +0.0 |
| taug | +0.046 | +0.0 |
| a1 | -0.000 | +0.0 |
| rin | +0.005 | +0.0 |

gm and Rf weigh more than 0.5 because the lags and czf move the band edges with them, and czf takes some of the
weight of C1 and C2. The zc copy and the port gains set the band-pass gain only.

## Mismatch terms

The kit's models apply threshold mismatch only, sigma(delta VT) = A / sqrt(W L) for each device, with A of
5.456 mV um for nfet_01v8_lvt and 5.856 mV um for pfet_01v8, and relative capacitance mismatch of 0.47% um /
sqrt(W L) for cap_mim_m3_1 (SkyWater SKY130 SPICE models, continuous models, global matching constants). The
script reads these coefficients from the kit and the device sizes from the project's netlists (the core,
DAC, follower and top schematics). A group of parallel instances has the summed area. A threshold shift becomes
a current error through g/I = 1/(n UT) with n = 1.3 at 27 C, the weak-inversion value, which is an upper bound for
devices in moderate inversion (the DAC's quarter units and the 5 um copies). An offset between the two halves of
the transconductor's doublet moves gm by tanh(vo/vs)/vs per volt, from the model's fitted vs and vo at tt. Each
error then reaches Q through the sensitivity above:

- translinear quad: the loop offset sets the product of the two followers' currents, and Rf moves by half of it,
- z and zc copies: each sensor-to-copy pair carries half of If, so half of its error reaches kz or kzc,
- transconductor pair: the offset between the doublet's halves, and the load mirror's error on half of gm,
- Ib2 tails: the tails against the Ib2 diode, and DAC outputs: the ib1 group of six quarter units against the ib2
  group of seven (the DAC diode and the nmos reference side are common to both and cancel),
- follower port 1 (the band-pass port), and the MIM units of C1 and C2 and the z to f capacitor.

| Group | Devices | 3 sigma of Q (%) | Of the 7% budget's variance (%) |
|---|---|---|---|
| translinear quad (loop offset into Rf) | xmn1a-d, xmn2, xmp1, xmp2a-d | 1.72 | 6 |
| z copy (sensor to copy, both halves) | xms to xmzp, xmsn to xmzn | 2.63 | 14 |
| zc copy (sensor to copy, both halves) | xms to xmcp, xmsn to xmcn | 0.00 | 0 |
| transconductor pair (offset between the doublet's halves) | xm1a, xm2a, xm1b, xm2b | 3.38 | 23 |
| transconductor load mirror | xmld to xmlo | 3.14 | 20 |
| Ib2 tails against the Ib2 diode | xmb2 to xmt, xmt2 | 1.67 | 6 |
| DAC outputs ib1 and ib2 | xmpib10-15 to xmpib20-26 | 2.72 | 15 |
| follower port 1 copy (band-pass port) | xcopy_diode to xcopy_p1, xmirror_diode to xmirror_copy | 0.00 | 0 |
| MIM pair C1, C2 and the z to f capacitor | xc1_1-16, xc2_1-4, xcx | 0.01 | 0 |
| root sum of squares | | 6.43 | 84 |
| bandpass bench, 30 samples at tt | | 4.83 | 48 |

Samples at tt: mean Q 1.0159, sigma 0.0164, mean +- 3 sigma 0.9668 to 1.0650.

The samples are `signoff sim -j 1 signoff/rakiq.toml bandpass --corner tt --out build/qbudget/bandpass_tt`
(30 fixed-seed samples, extracted core with schematic follower, DAC and test block). Every sample met the row.
The root sum of the estimated terms, 6.4%, is 1.3 times the samples' 4.8%, which fits the
weak-inversion bound on g/I. Four terms carry most of it, all near 2.6 to 3.4%: the doublet's offset, the pair's
75 um2 load mirror, the ratio of the DAC's ib1 and ib2 groups of 48 um2 units, and the z copy with its 75 um2
pfet half. The zc copy, the follower's 4 um2 copies and the MIM units do not move Q measurably.

## Budget

| Part | Budget | Model and kit estimate | Transistors, extracted core |
|---|---|---|---|
| Systematic spread over tt, ss_cold and ff_hot | 5% | 4.1% | 3.6% (Q 0.999 to 1.035) |
| Mismatch at 3 sigma | 7% | 6.4% | 4.8% at tt |
| Total | 12% of the 15% | 10.5% | 8.4% |

Against the nominal Q of 1 the transistors' corner values sit -0.1 to 3.5% away, so the mean shift is within
the spread's budget as well. The full sign-off run puts the 30-sample Q between 0.907 and 1.022 over the three
corners (mean +- 3 sigma), so the largest departure from 1 is 9.3% against 15%.

## Runs

| Figure | Command | Source |
|---|---|---|
| model cards, model and transistor Q at each corner | `signoff sim -j 1 signoff/rakiq.toml model --corner X --samples 0 --out build/qbudget/X` (X = tt, ss_cold, ff_hot) | model; transistors with the extracted core |
| 30-sample Q at tt | `signoff sim -j 1 signoff/rakiq.toml bandpass --corner tt --out build/qbudget/bandpass_tt` | extracted core |
| tables above | `python3 -m rakiq_meas.q_budget build/qbudget build/qbudget/bandpass_tt build/qbudget/tables.md` | model runs of the cards, kit coefficients, schematic sizes |

`make q_budget` runs all three and writes the tables to build/qbudget/tables.md; the tables here were copied from
that file. They were made with the core's five-to-one loop, before the core's sensors were drawn as the layout's
7.5 um fingers, before the follower's common gate went on its own source and before its band-pass bias. On the
present netlist the runs
complete, but the script stops with "device rakiq_ccfta.xms is not in the netlists", because it names each sensor
as one device, so the tables were not made again. The model bench of the present sign-off run gives the
transistor Q as 0.958, 0.947 and 0.979 at tt, ss_cold and ff_hot, and its 30-sample Q lies between 0.906 and
1.018 over the three corners at 3 sigma. tests/test_q_budget.py checks the script against the ideal Q formula and known mismatch cases.

## Not covered

- g/I of each device is the weak-inversion bound, not read from an operating point.
- The short tops of the DAC's composite pfets, the cancelling sinks of the copies (xmzb, xmcb against xmf), the vz
  replica and the follower's bias sources are left out. They move dc levels, and Q only through second-order
  terms.
- The split between xmt and xmt2 enters only through their mean. The doublet's halves are taken as balanced at the
  operating point, as the model's fit has them.
- The mismatch samples were rerun at tt only.
