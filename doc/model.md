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
capacitor at every frequency up to 300 kHz, so czf is measured and not read from the netlist (7.24 pF at tt on the
present card).

The noise sources are sized from the per-device listing of a band-pass .noise of the transistor filter (1 kHz to
1 MHz, 20 points a decade). The devices are summed by block: the follower's noise is fitted with the pin current and
input voltage sources, the core's and the DAC's (with the reference and pin resistors) with the f-stage, f, z, out
and flicker sources, and the test block's with the f and z sources. Each fit is a non-negative least-squares match of
power spectra with relative weights, against the model's own spectra at unit densities. The bench's source resistor,
vcm resistor and load diode are in both circuits and are not fitted.

Values taken by the model bench in `signoff run signoff/rakiq.toml` on the present netlist (model figures; the core
is the drawn core's extraction, the other blocks schematics):

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| rf (kOhm) | 23.82 | 24.71 | 23.29 |
| gm (uS) | 11.54 | 11.38 | 11.79 |
| kz | 0.9808 | 0.9789 | 0.9818 |
| kzc | 0.9812 | 0.9793 | 0.9821 |
| taux (ns) | 152.9 | 147.7 | 148.5 |
| taug (ns) | 356.8 | 386.9 | 368.0 |
| vq (mV) | 43.05 | 41.64 | 45.00 |
| h2 (uA/V^2) | 4.52 | -33.54 | 56.46 |
| q2 (pA s/V^2) | 38.40 | 43.64 | 38.04 |
| vs, vo (mV) | 71.9, 50.5 | 66.4, 46.8 | 81.7, 56.7 |
| cf (pF), gf (nS) | 2.716, 63.5 | 2.229, 22.7 | 2.356, 47.3 |
| cz (pF), gz (nS) | -2.708, -0.150 | -2.921, 0.341 | -2.936, -0.578 |
| czf (pF) | 7.239 | 7.941 | 7.007 |
| cout (pF), gout (nS) | 0.225, 20.83 | 0.233, 21.18 | 0.225, 21.12 |
| c1, c2 (pF) | 60.41, 15.10 | 67.66, 16.91 | 53.53, 13.38 |
| iout_dc (uA), vout_dc (V) | 0.541, 0.589 | 0.492, 0.622 | 0.619, 0.549 |
| rin (kOhm), lin (mH) | 1.771, 0.216 | 1.877, 0.219 | 1.695, 0.215 |
| a1, a1x, a2, a3 | 1.0053, 2.0005, 1.0001, 0.9990 | 1.0053, 2.0001, 1.0001, 0.9986 | 1.0043, 2.0008, 1.0001, 0.9994 |
| tau1, tau1x, tau2, tau3 (ns) | 29.3, 50.2, 38.6, 116.1 | 33.1, 55.1, 43.2, 129.3 | 26.4, 45.3, 34.0, 103.1 |
| ibq (uA) | 0.650 | 0.592 | 0.743 |
| noise pin, fstage, f, z, out (pA/rtHz) | 2.63, 0.91, 2.14, 0.55, 1.32 | 2.48, 0.84, 2.05, 0.56, 1.26 | 2.91, 1.02, 2.29, 0.51, 1.43 |
| noise vin (nV/rtHz), flicker (pA at 1 Hz) | 66.3, 55.0 | 69.3, 48.7 | 63.0, 65.0 |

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
| transistor f0 (kHz), Q | 96.53, 0.958 | 83.97, 0.947 | 110.71, 0.979 |
| model f0 (kHz), Q | 96.43, 0.969 | 84.06, 0.967 | 110.02, 0.989 |
| f0_error_pct (limit 3) | 0.10 | 0.11 | 0.63 |
| model all-pass phase at f0 (deg) | -192.6 | -190.8 | -193.2 |
| ap_phase_error_deg (stretch limit 10) | 12.6 | 10.8 | 13.2 |
| output noise, 1 kHz to 1 MHz, model and transistors (nA rms) | 2.90, 2.98 | 2.63, 2.73 | 3.25, 3.31 |
| noise fit, rms error of the density | 5.3% | 5.3% | 5.5% |
| ngspice time of the bench, one thread | 64 s | 65 s | 58 s |

These are from the same sign-off run (model against the transistor filter with the extracted core). The model_f0
row is met at every corner.

The stretch row allpass_phase is missed at every corner. The transistor filter itself sits about as far from
-180 deg: its all-pass phase at its band-pass f0 is -193.9 deg at tt (the ac_ap record of the functions bench in
the same sign-off run). In the model the lag comes from the follower's input division against the source's 50 pF
(3.2 deg at 100 kHz at tt), the sensors' lag taux (5.5 deg at 100 kHz on If, which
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
| 0.05 | 0.051 | 0.010 | 18.0 | 0.086 | 0.011 | 17.9 | 0.045 | 0.011 | 18.3 |
| 0.08 | 0.082 | 0.016 | 22.1 | 0.137 | 0.017 | 22.0 | 0.071 | 0.017 | 22.4 |
| 0.12 | 0.123 | 0.025 | 25.6 | 0.206 | 0.026 | 25.5 | 0.106 | 0.026 | 25.9 |
| 0.20 | 0.208 | 0.042 | 30.1 | 0.346 | 0.044 | 29.9 | 0.174 | 0.044 | 30.4 |
| 0.35 | 0.377 | 0.077 | 34.7 | 0.620 | 0.081 | 34.3 | 0.290 | 0.081 | 35.1 |
| 0.50 | 0.580 | 0.122 | 37.2 | 0.926 | 0.128 | 36.1 | 0.384 | 0.127 | 37.9 |
| 0.70 | 1.042 | 0.242 | 37.2 | 1.485 | 0.256 | 35.2 | 0.649 | 0.244 | 39.3 |
| 0.85 | 2.631 | 0.905 | 31.3 | 2.654 | 0.989 | 31.2 | 2.972 | 0.862 | 30.3 |
| 1.00 | 9.837 | 3.700 | 20.1 | 8.891 | 4.397 | 21.0 | 10.825 | 2.964 | 19.3 |
| 1.20 | 16.133 | 8.771 | 15.8 | 15.174 | 9.434 | 16.4 | 15.101 | 8.149 | 16.4 |
| 1.50 | 17.498 | 15.357 | 15.1 | 19.416 | 15.928 | 14.2 | 14.766 | 14.834 | 16.6 |
| 2.00 | 18.632 | 22.280 | 14.6 | 20.144 | 22.739 | 13.9 | 16.660 | 21.840 | 15.6 |

Ib is 650, 591.5 and 743.1 nA at tt, ss_cold and ff_hot.

| Corner | Model noise (nA rms) | Model 1%-THD input (nA peak) | Model dynamic range (dB) | Transistors, dynamic_range bench |
|---|---|---|---|---|
| tt | 2.90 | 444.3 (0.68 Ib) | 40.74 | 41.26 dB, 479 nA, 2.98 nA rms |
| ss_cold | 2.63 | 312.4 (0.53 Ib) | 38.39 | 40.57 dB, 413 nA, 2.73 nA rms |
| ff_hot | 3.25 | 549.7 (0.74 Ib) | 41.74 | 41.57 dB, 541 nA, 3.31 nA rms |

The last column is the dynamic_range bench of `signoff run signoff/rakiq.toml` in CI, on the transistors with the
extracted core. These records and the table above were made again by `make model_records` on the present netlist;
the long spectrum below was not. At ff_hot the model's 1%-THD input is 1.6% above the transistors' and its
dynamic range 0.17 dB above, but at tt and ss_cold its band-pass second harmonic is higher, so its 1%-THD input is
7% and 25% lower and its dynamic range 0.5 and 2.2 dB lower than the transistors'. Before the follower's band-pass
bias the model read 40.12, 37.87 and 41.68 dB against the transistors' 40.93, 39.25 and 41.69 dB, so the bias
raised the transistors' range at ss_cold by 1.35 dB and the model's by 0.52 dB. The gap was not traced further,
so the model's dynamic range is a lower bound at tt and ss_cold.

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
