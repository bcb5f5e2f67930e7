# Verilog-A model

model/rakiq.va is a behavioural model of the whole filter, written as the filter's own equations: the input
follower, the f-stage and its copies, the transconductor, the nodes f, z and out with their parasitics, and the two
capacitors. OpenVAF compiles it (`make model` writes build/model/rakiq.osdi), and ngspice loads the library with
`osdi`. The model is continuous-time only. Every parameter is taken at each corner by the `model` bench, from block
runs of the follower, the DAC, the test block and the drawn core's capacitance-only extraction, and the same bench
compares the model with the transistor filter on band-pass f0. The model then makes the records that are too long
for CI: THD and dynamic range against amplitude, and a long spectrum.

## Terminals and instance

| Terminal | Use |
|---|---|
| iin | electrode current, held at vcm behind the follower's input impedance |
| vcm | the vcm pin, sensed only |
| out | output current into the next stage's diode, with the filter's bias current |
| vss | ground |

An instance is `nfilter iin vcm out vss rakiq_corner fsel=1`, where fsel is an instance parameter coded as the fsel
pins of rakiq_top (0 low-pass, 1 band-pass, 2 high-pass, 3 band-stop, 4 all-pass, 5 to 7 mute).
benches/model_bench.spice puts it between the same source, vcm feed and load as benches/rakiq_bench.spice.

## Equations

Currents inside the model (the pin current, the port currents, the sensed current and the transconductor's
output) are held as voltages across 1 MOhm on internal nodes, so that they sit far above ngspice's voltage tolerance.
The nodes f and z rest at 0 V; only out carries the filter's real level.

The follower holds iin at vcm behind rin + s lin, so the pin current I_pin obeys
V(iin) - V(vcm) = rin I_pin + lin dI_pin/dt. Each enabled port copies I_pin with its gain a_k behind its own lag:
tau_k dI_k/dt + I_k = a_k I_pin. In all-pass port 1 uses the doubled copy (a1x, tau1x). The copies are class A, so
their diode carries ibq - I_pin and stops at zero, and the gate lines' lags scale as ibq over that current. This
term gives the ports their second harmonic and their clipping near I_pin = ibq.

The f-stage takes If = vq sinh(v_f / vq) / rf + h2 v_f^2 + q2 d(v_f^2)/dt from f, and the sensors pass it on with
the lag taux. The sinh is the translinear loop's odd curve, and h2 and q2 are its measured even part, in phase and in
quadrature at 100 kHz. The z copy removes kz If from z and the zc copy removes kzc If from out. The transconductor is
two tanh pairs with offsets of +-vo and a slope voltage vs, scaled to gm at the origin, and it drives
Ix = gm vs cosh^2(vo/vs) (tanh((v_z - vo)/vs) + tanh((v_z + vo)/vs)) / 2 into f behind the lag taug.

Node f carries C1 + cf and gf, node z carries C2 + cz and gz, czf joins f and z, and out carries cout and gout about
its own level vout_dc. The output bias iout_dc flows into out. With ideal parts this reduces to the architecture's
Iout = Iin3 - (s C2 Iin1 + gm Iin2) / D(s), D(s) = s^2 Rf C1 C2 + s C2 + gm.

Seven noise sources are placed where the transistors' noise enters: a current at the pin and a voltage in series
with the follower's input (the amplifier's noise, which the source capacitance turns into current), a current in the
sensed If (copied into z and out like If), white currents into f, z and out, and a flicker current into out.

## Parameters

The block runs are benches/model_blocks.sp (ac) and benches/model_curves.sp (transient), on the filter without C1
and C2 (benches/model_case.spice). One copy runs as it is, and further copies have f, z and out held at the running
copy's levels through voltage-controlled sources, so that each held copy sits at the filter's operating point
while its nodes are driven one at a time. The currents in the holding sources give the node admittances, the copy
gains and the port currents. Every frequency-dependent figure is taken at 100 kHz, the nominal f0 of the 100 kHz
code, and gains and copy ratios at 1 kHz.

| Parameter | Meaning | How it is taken |
|---|---|---|
| rin, lin | follower input impedance | V(iin) over the pin current at 100 kHz, electrode source on, band-pass |
| a1, a2, a3, a1x | port gains | port current over pin current at 1 kHz: port 1 in band-pass, port 2 in low-pass, port 3 and the doubled port 1 in all-pass |
| tau1, tau2, tau3, tau1x | port lags | phase of the same ratio at 100 kHz, as one pole |
| ibq | copies' quiescent current | the code's nominal Ib, 2.6 iref (not measured) |
| kz, kzc | z and zc copy gains | current into z and out over the current into f, f driven, 1 kHz |
| rf, taux | f-stage resistance and sensor lag | the zc copy's current over kzc at 100 kHz, as one pole |
| czf | f to z capacitance | what the z copy's current lacks against kz If, at 100 kHz |
| cf, gf | f node parasitics | the current into f less If and the czf current, at 100 kHz |
| gm, taug | transconductor | current into f with z driven, less the czf current, at 100 kHz, as one pole |
| cz, gz | z node parasitics | current into z with z driven, less the czf current, at 100 kHz |
| cout, gout | out node parasitics | current into out with out driven, at 100 kHz |
| vq, h2, q2 | f-stage curve | second and third harmonics of the zc copy's current with a 20 mV sine at 100 kHz on f |
| vs, vo | transconductor curve | least-squares fit of the current into f while z is swept over +-0.22 V at 10 kV/s |
| c1, c2 | capacitors | the kit MIM units of rakiq_caps at the corner |
| vout_dc, iout_dc | output level and bias | operating point of the running copy with the load diode |
| noise_* | noise densities | transistor .noise of band-pass (benches/model_noise.sp), split by block |

At the low-frequency point every conductance at f is counted as the f-stage's, because the terminals cannot tell
what flows into the x terminal from what the transconductor's and the ports' outputs leak. kz and kzc are therefore
referred to the whole current into f, and gf is what the f node loses at 100 kHz beyond that. The sensed current's
lag shows equally in both copies, and what the z copy's current has beyond kz times the zc copy's is a clean
capacitor at every frequency up to 300 kHz, so czf is measured and not read from the netlist (3.07 pF at tt against
3.02 pF for the MIM alone).

The noise sources are sized from the per-device listing of a band-pass .noise of the transistor filter (1 kHz to
1 MHz, 20 points a decade). The devices are summed by block: the follower's noise is fitted with the pin current and
input voltage sources, the core's and the DAC's (with the reference and pin resistors) with the f-stage, f, z, out
and flicker sources, and the test block's with the f and z sources. Each fit is a non-negative least-squares match of
power spectra with relative weights, against the model's own spectra at unit densities. The bench's source resistor,
vcm resistor and load diode are in both circuits and are not fitted.

Values taken by `signoff sim signoff/rakiq.toml model --corner X --out build/model/X` (model figures; the core is
the drawn core's extraction, the other blocks schematics):

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| rf (kOhm) | 24.34 | 25.43 | 23.53 |
| gm (uS) | 11.01 | 10.76 | 11.22 |
| kz | 0.9816 | 0.9797 | 0.9826 |
| kzc | 0.9819 | 0.9801 | 0.9829 |
| taux (ns) | 197.3 | 201.1 | 195.2 |
| taug (ns) | 69.8 | 72.9 | 66.3 |
| vq (mV) | 42.75 | 40.94 | 45.05 |
| h2 (uA/V^2) | -8.62 | -42.92 | 42.37 |
| q2 (pA s/V^2) | 23.38 | 18.63 | 28.43 |
| vs, vo (mV) | 71.9, 50.4 | 66.3, 46.8 | 81.7, 56.7 |
| cf (pF), gf (nS) | 7.557, 288.6 | 7.544, 289.4 | 7.622, 289.5 |
| cz (pF), gz (nS) | 0.427, 0.361 | 0.435, 0.867 | 0.421, -0.063 |
| czf (pF) | 3.075 | 3.438 | 2.731 |
| cout (pF), gout (nS) | 0.215, 20.77 | 0.222, 21.08 | 0.214, 21.10 |
| c1, c2 (pF) | 60.41, 15.10 | 67.66, 16.91 | 53.53, 13.38 |
| iout_dc (uA), vout_dc (V) | 0.541, 0.589 | 0.492, 0.622 | 0.619, 0.549 |
| rin (kOhm), lin (mH) | 1.985, 0.136 | 1.992, 0.118 | 2.039, 0.167 |
| a1, a1x, a2, a3 | 1.0001, 2.0001, 0.9999, 0.9991 | 0.9998, 1.9997, 0.9998, 0.9986 | 1.0003, 2.0005, 1.0000, 0.9995 |
| tau1, tau1x, tau2, tau3 (ns) | 32.4, 38.3, 32.5, 104.3 | 36.3, 42.5, 36.3, 116.7 | 28.8, 34.4, 28.8, 92.2 |
| ibq (uA) | 0.650 | 0.592 | 0.743 |
| noise pin, fstage, f, z, out (pA/rtHz) | 2.37, 0.85, 2.12, 0.54, 1.12 | 2.22, 0.79, 2.04, 0.55, 1.05 | 2.62, 0.93, 2.26, 0.50, 1.22 |
| noise vin (nV/rtHz), flicker (pA at 1 Hz) | 77.8, 55.3 | 80.7, 49.0 | 74.4, 65.4 |

The copy gains and the transconductance agree with the polarity bench's dc step at the same corners
(`signoff sim signoff/rakiq.toml polarity --corner X`, extracted core): z copy 0.982, 0.980, 0.983, zc copy 0.982,
0.981, 0.983 and x_gm 10.98, 10.74, 11.20 uS at tt, ss_cold and ff_hot.

## The model bench

The `model` bench in signoff/rakiq.toml is a command, `python3 -m rakiq_meas.model`, whose cell lists the four leaf
cells. At each corner it runs the two block decks and writes the card (model_card.spice in the run folder), runs
benches/bandpass.sp on the transistors and benches/model_noise.sp for the noise listing, then runs the model's
band-pass and all-pass (benches/model_filter.sp) with the same source, reference and load, referred to the source's
Norton current. It prints f0_error_pct (|model f0 - transistor f0| / transistor f0 x 100), ap_phase_error_deg (the
model's all-pass phase at its own f0 against -180 deg), and every parameter under a model_ name. It stops with an
error when ngspice reports an error or a missing vector, when a record is missing or garbled, or when the compiled
model is older than model/rakiq.va.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| transistor f0 (kHz), Q | 98.06, 1.017 | 85.00, 1.010 | 113.01, 1.032 |
| model f0 (kHz), Q | 98.56, 0.993 | 85.03, 0.984 | 114.19, 1.010 |
| f0_error_pct (limit 3) | 0.51 | 0.05 | 1.04 |
| model all-pass phase at f0 (deg) | -197.8 | -195.6 | -200.6 |
| ap_phase_error_deg (stretch limit 10) | 17.8 | 15.6 | 20.6 |
| output noise, 1 kHz to 1 MHz, model and transistors (nA rms) | 2.78, 2.89 | 2.46, 2.59 | 3.15, 3.23 |
| noise fit, rms error of the density | 6.8% | 6.9% | 6.7% |
| ngspice CPU time of the bench, one thread | 51 to 56 s | 51 to 55 s | 52 to 54 s |

These are from `signoff sim signoff/rakiq.toml model --corner X --samples 0 --out build/model/X` (model against the
transistor filter with the extracted core). The model_f0 row is met at every corner.

Those runs were made before the core's loop went from four to one to five to one and before the follower's input
was resized (the corner crossings, follower at 1 MHz). On the present netlist the sign-off run
(`signoff run signoff/rakiq.toml`) gives f0_error_pct of 0.64, 0.15 and 1.21% and ap_phase_error_deg of 18.2, 15.8
and 21.1 deg at tt, ss_cold and ff_hot. The parameter table above was not taken again; the records below were.

The stretch row allpass_phase is missed at every corner. The transistor filter itself sits about as far from
-180 deg: its all-pass phase at its band-pass f0 is -196.4 deg at tt (the ac_ap record of
`signoff sim signoff/rakiq.toml functions --corner tt`). In the model the lag comes from the follower's input
division against the source's 50 pF (3.6 deg at 100 kHz), the sensors' lag taux (7.1 deg at 100 kHz on If, which
the all-pass doubles because port 1 carries twice port 3), and the ports' lags, of which port 3's 1.4 pF delay offsets
only part.

## Records

`make model_records` runs the model bench at tt, ss_cold and ff_hot and then `python3 -m rakiq_meas.records
linearity` on each corner's card (benches/model_records.sp): band-pass at the model's f0 and low-pass at 10 kHz, ten
periods to settle and four coherent periods kept, harmonics 2 to 9, and the band-pass output noise of the model from
1 kHz to 1 MHz. SNR is the band-pass output at f0 over that noise, and SNDR adds the harmonics. Every figure in this
section comes from the model.

| Amplitude (Ib) | tt BP THD (%) | tt LP THD (%) | tt SNDR (dB) | ss_cold BP THD (%) | ss_cold LP THD (%) | ss_cold SNDR (dB) | ff_hot BP THD (%) | ff_hot LP THD (%) | ff_hot SNDR (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 0.05 | 0.042 | 0.009 | 18.4 | 0.080 | 0.009 | 18.4 | 0.043 | 0.009 | 18.9 |
| 0.08 | 0.068 | 0.014 | 22.5 | 0.128 | 0.015 | 22.5 | 0.068 | 0.015 | 22.9 |
| 0.12 | 0.103 | 0.022 | 26.0 | 0.193 | 0.023 | 26.0 | 0.102 | 0.022 | 26.5 |
| 0.20 | 0.174 | 0.037 | 30.5 | 0.325 | 0.039 | 30.4 | 0.166 | 0.037 | 30.9 |
| 0.35 | 0.324 | 0.068 | 35.2 | 0.586 | 0.072 | 34.8 | 0.269 | 0.068 | 35.6 |
| 0.50 | 0.520 | 0.108 | 37.7 | 0.886 | 0.114 | 36.5 | 0.344 | 0.109 | 38.5 |
| 0.70 | 1.021 | 0.219 | 37.5 | 1.463 | 0.232 | 35.4 | 0.640 | 0.216 | 39.7 |
| 0.85 | 3.060 | 0.861 | 30.1 | 2.816 | 0.944 | 30.7 | 3.994 | 0.813 | 27.8 |
| 1.00 | 10.815 | 3.525 | 19.3 | 9.597 | 4.195 | 20.3 | 12.319 | 2.812 | 18.2 |
| 1.20 | 16.866 | 8.501 | 15.5 | 15.802 | 9.100 | 16.0 | 14.411 | 7.920 | 16.8 |
| 1.50 | 16.745 | 15.112 | 15.5 | 18.568 | 15.620 | 14.6 | 13.982 | 14.626 | 17.1 |
| 2.00 | 17.594 | 22.498 | 15.1 | 19.040 | 22.950 | 14.4 | 15.520 | 22.077 | 16.2 |

Ib is 650, 591.5 and 743.1 nA at tt, ss_cold and ff_hot.

| Corner | Model noise (nA rms) | Model 1%-THD input (nA peak) | Model dynamic range (dB) | Transistors, dynamic_range bench |
|---|---|---|---|---|
| tt | 2.80 | 450.4 (0.69 Ib) | 41.28 | 41.03 dB, 448 nA, 2.91 nA rms |
| ss_cold | 2.50 | 320.8 (0.54 Ib) | 39.12 | 38.96 dB, 325 nA, 2.63 nA rms |
| ff_hot | 3.13 | 545.4 (0.73 Ib) | 42.19 | 41.99 dB, 541 nA, 3.20 nA rms |

The last column is the dynamic_range bench of `signoff run signoff/rakiq.toml` in CI, on the transistors with the
extracted core. The model's 1%-THD input is within 1.4% of the transistors' at every corner and its dynamic range
within 0.25 dB. These records and the table above were made again by `make model_records` on the present netlist
(the five-to-one loop and the present follower input sizes); the long spectrum below was not.

`make model_spectrum` runs `python3 -m rakiq_meas.records spectrum` at tt (benches/model_spectrum.sp): the model's
band-pass at its f0 with a 0.46 Ib tone, ten periods to settle and 256 coherent periods at 128 samples a period with
reltol 1e-5, and the model's output noise from 10 Hz to 100 MHz, drawn as the noise that falls in one bin of the
record. The plot doc/model_spectrum.png is written by that command. The harmonics are -44.2, -61.0, -69.0, -81.1,
-91.1, -102.0, -112.9 and -123.0 dBc (2 to 9). The noise in one bin is -68.0 dBc at f0 and -69.7, -71.0, -71.8 and
-72.4 dBc at the second to fifth harmonics, so the second, third and fourth harmonics stand above it and the fifth
and higher lie under it. The devices of ngspice are silent in a transient, so the record carries no noise of its own.

![Long spectrum of the model's band-pass output at tt (made by make model_spectrum)](model_spectrum.png)

## Planted fault

tests/faults/z_copy_ratio.patch types the z copy's nfet half xmzn 40 um wide instead of 30 um, in
spice/rakiq_ccfta.spice and layout/rakiq_ccfta.tcl alike, so LVS still matches. The [[fault]] entry z_copy_ratio
(build `make layout`) expects the row z_copy_sign to fail. On a patched copy of the project,
`signoff sim signoff/rakiq.toml polarity --corner X` gives a z copy gain of 1.149, 1.138 and 1.160 at tt, ss_cold
and ff_hot against 0.982, 0.980 and 0.983 without it, outside the 0.9 to 1.1 of the row. The whole
`signoff run --only faults` was not run here, because its clean pass reruns every row at every corner.

The model bench on the same patched copy at tt (`signoff sim signoff/rakiq.toml model --corner tt`) takes the slip
into kz and moves with the transistors:

| Figure | Without the slip | With it |
|---|---|---|
| model_kz | 0.9816 | 1.1234 |
| model f0, transistor f0 (kHz) | 98.56, 98.06 | 106.05, 105.26 |
| f0_error_pct | 0.51 | 0.75 |
| model Q, transistor Q | 0.993, 1.017 | 1.064, 1.089 |
| ap_phase_error_deg | 17.8 | 19.8 |
| model_h2 (uA/V^2) | -8.6 | -66.7 |

kz rises 14.4% and the model's f0 7.6% (the transistors' 7.3%), so the model follows the slip, and the bench's own
row stays met. The even term h2 grows because the slip unbalances the loop's two followers at the operating point.

## Limits of the model

The linear figures are taken at 100 kHz at the 100 kHz code, so the model stands for that code only; another code
needs the block runs at that code. ibq is the nominal Ib of the code, not a measured current. The f-stage's even part
is measured at one amplitude (20 mV on f) and kept quadratic. The transconductor's curve is a dc fit, and its lag a
single pole. The noise sources are white but for one flicker term into out, and their fit leaves 6.7 to 6.9% rms in
the density. With the follower's class-A term removed (ibq raised to 1 mA in a copy of the tt card), the model's
band-pass with the core alone gives 0.317% second and 0.133% third harmonic at 0.46 Ib, against 0.235% and 0.133%
from the transistors' core bench (`signoff sim signoff/rakiq.toml core --corner tt`).
