# Matching

The high-pass, band-stop and all-pass are sums of port currents, so each function template is a budget on the gain errors of the current copies. The terms are those of the Rakiq architecture, section Matching: m is the follower's common gain error (its pfet mirror, seen by every port), a1, a2 and a3 are the gains of the unit port copies against the nfet diode, d is the error of the doubled port 1 against twice the diode, kz and kzc are the core's z and zc copy gains against If, and c is the error of kzc.

## Measured terms

The matching bench (`make matching`) holds the five filters of the functions bench in the same order, so every sample draws the same mismatch as that bench's sample of the same number, and reads each copy's drain current at plus and minus 0.1 Ib of DC input at code 10. e is read directly as the high-pass output at DC, which is (1 + m) e. kz and kzc come from a sixth copy of the extracted core on its own DAC, with z and out held and a current stepped into f. The table gives the first 10 samples of the run in build/matching at tt, which was stopped after 10 of its 30 samples, with the extracted core (build/layout/rakiq_ccfta.gds) and the schematic follower and DAC. Terms read in more than one filter are pooled, so n counts filters.

| Term | Mean | Sigma | n |
|---|---|---|---|
| m | 0.3% | 2.8% | 40 |
| a1 | -2.1% | 6.4% | 20 |
| a2 | -1.1% | 4.6% | 20 |
| a3 | -0.4% | 5.7% | 30 |
| d | -1.1% | 2.0% | 10 |
| kz | -1.7% | 0.83% | 10 |
| kzc (c) | -1.4% | 0.99% | 10 |
| kzc/kz | 0.3% | 0.85% | 10 |
| e = a3 - a2 kzc/kz | 0.6% | 5.3% | 10 |
| a3 - a1 | 1.7% | 3.1% | 10 |
| iin - vcm | 1.24 mV | 1.93 mV | 50 |

The means of kz and kzc include the share of the stepped current that the transconductor's output takes in the core's own testbench, so only their sigmas carry into the budgets. The nominal run (no mismatch) gives every port term within 0.12% of zero. The sigma of port differences (a3 - a2, a3 - a1 and the band-stop filter's a3 - a1) averages 5.0%, which is 3.5% for one 2/2 copy.

Against the functions bench's first ten samples at tt (build/w/functions), the high-pass at 1 kHz equals e within 0.003 in every sample, which also shows that both benches draw the same mismatch. The high-pass at f0/10 follows |-0.0101 + e| within 1 dB wherever |e| exceeds 1.5%, and the low-pass gain follows m + a2 + kzc/kz - 1 within 0.03 dB. The all-pass ripple moves with the largest of m + 2d - a3 at f0 and m + a3 at f0/10, adding to the nominal 1.16 dB at tt where the signs agree. The notch depth follows -20 log|a3 - a1| within 6 dB only, because the nominal 2.5% residual and the band-stop filter's own c, which the bench does not read there, add to it or cancel it.

## Budget

Every template is designed to 4 sigma at its worst corner. Weak-inversion copy errors go as 1/T, so each sigma is raised by 10% at 0 C. The all-pass takes the 0.5 dB nominal ripple at ff_hot as its target, which leaves 1.0 dB (-10.9% to +12.2%) for the errors. The high-pass window is centred by drawing port 3 1.0% wide, so e holds -2.2% to +4.2% as +1.0% plus or minus 3.2%.

| Template | Window | Error in terms | Sigma today (0 C) | Today | Sigma trimmed (0 and 70 C) | Trimmed |
|---|---|---|---|---|---|---|
| High-pass at f0/10, -30 dB | e within +1.0 ± 3.2% | a3 - a2 kzc/kz | 5.8% | 0.6 sigma | 0.67% | 4.8 sigma |
| Notch depth, 20 dB | \|x\| under 7.5% (10% less the 2.5% nominal residual) | a3 - a1 kzc | 5.3% | 1.4 sigma | 1.1% | 6.8 sigma |
| All-pass ripple, 1.5 dB | x within 10.9% at f0 | m + 2(d + c) - a3 | 5.6% | 1.9 sigma | 2.7% | 4.0 sigma |
| Low-pass gain, 1 dB | 11% | m + a2 + kzc/kz - 1 | 4.8% | 2.3 sigma | 1.4% | 7.6 sigma |
| Band-stop passband, 1 dB | 11% | m + a3 at f0/10, m + a1 kzc at 10 f0 | 6.6% | 1.7 sigma | 1.3% | 8.6 sigma |

With today's 1.38 dB nominal ripple at ff_hot the all-pass has 1.4% for its errors and stays under 1 sigma even when trimmed, so the lower ripple is a requirement of this budget.

## Copies cannot close it by area

A copy's ratio error falls as 1/sqrt(WL), and its lag rises as WL over the diode's gm, which is set by Ib. The high-pass needs 0.4% per copy (0.6% for e with 0.3% left for kzc/kz), which is 3.5% reduced 8.7 times and needs 76 times the area, about 300 um2 per device against 4 um2 today. At constant lag the current would have to rise by the same 76 times. The pfet mirror and the core's sensor lines carry the signal at Ib as well, so enlarging them costs the same lag. A port line that lags by tau gives about 0.23 (2 pi f tau) of second harmonic at 0.46 Ib, and the band-pass range at ss_cold (38.96 dB against 38 dB) leaves about 0.1% of extra second harmonic, that is 7 ns of extra lag at 100 kHz. Power at tt is 23.84 uW in all-pass (the power bench, build/w/power, schematic follower and DAC, extracted core), so 0.66 uW (0.56 Ib) can be added and 0.5 uW kept spare. Spent with up to 1 uW freed from the non-signal branches on the 4 Ib copy chain, it raises current and area 1.4 times and reduces each copy sigma to 3.0%. That is the best figure for enlargement alone: high-pass 0.7 sigma, notch 1.7 sigma, all-pass 2.2 sigma.

Dynamic element matching of the five nfet units on the 10 MHz clock needs about 25 steering switches and a five-state ring running in filter mode. At 0.4 activity on 75 fF of switch gates and 100 fF of clocked flops it draws about 4 uW, six times the power left, so it is not used.

## Trim mode

Each port copy is drawn as a main copy of 0.92 of the unit (nfet_01v8_lvt 1.84/2) beside a trim copy of 0.16 (0.42/2.6), whose drain is split by 64 unit cascodes into the port or into the supply. This gives a range of ±8% in 0.25% steps. The trim copies add 20% of gate area to each active port, which raises the port line's lag by about 3 ns, inside the 7 ns allowance. Filter mode draws no extra current, and the 24 trim bits are static.

With test_en high and a trim code on fsel, a DAC unit (4/20, 80 um2) steps the input by 0.5 Ib, and the residual is integrated on C2 with the transconductor's output open. The comparator reads the sign of the ramp on z against vz after 2 ms, so 0.65 nA of residual (0.2% of the step) moves z by 87 mV. The tester binary-searches four codes in turn: port 3 against a second DAC unit (m + a3), port 2 against port 3 (e), port 1 against port 3 through the z copy (a3 - a1 kzc/kz), and the doubled unit against port 3 (d - a3). Six steps each of 2 ms take about 50 ms. The trim is made at 27 C, so 10% of each untrimmed error returns at 0 C and 12.5% at 70 C. That is 0.66% for e at 70 C with 0.07% of quantization. The pair of DAC units that references m + a3 is taken as 1.1%, scaled by area from the port copies. kz and c stay untrimmed, so the all-pass keeps 2c (2.2% at 0 C), its largest remaining term. A fourfold zc copy would halve it, at the cost of more load on the sensor lines, which set Q.

## Sizes and operating points

| Device | Today | Planned | Reason |
|---|---|---|---|
| pfet mirror | 60/0.5 | 60/0.5 | on the signal line; m is trimmed with port 3 |
| Port copies and nfet diode | 2/2 | 1.84/2 main, 0.42/2.6 trim with 64 cascodes | trim range ±8%, lag +3 ns |
| Port pfet sources (Ib) | 30/5 | 30/5 | their mismatch is a DC offset only |
| Follower input pair | 32/0.5 | 160/0.5 | five times the area takes 2.7 mV (step bench) to 1.21 mV, and 1.24 + 3.6 mV stays under 5 mV at 3 sigma. V_SG falls by 54 mV |
| Core copies and sensors | 15/5 pfet, 30/5 nfet | unchanged | sensor lines set Q; kzc/kz is trimmed with e |

Each port keeps its lag within 3 ns of today, so the second harmonic of port 3 (1.44 to 1.77% at 0.46 Ib, set by its 1.4 pF delay) is unchanged, and that of port 1 rises by under 0.05% at 0.46 Ib. The band-pass range at ss_cold is then expected near 38.8 dB against 38 dB. Power at tt is 23.84 uW plus the trim bits' leakage, 0.66 uW under 24.5 uW. At ss_cold, code 31, the stacks of the Rakiq architecture, section Budgets, are unchanged except the amplifier, whose wider pair lowers its need from 1.56 V to about 1.51 V against 1.62 V. The wider pair adds gate and overlap capacitance on the drive node and the input, so the follower's loop margin with no source must be run again.

These expectations are estimates from the formulas above and not yet simulated with the new sizes. The terms were measured at tt only, and the 0 C sigmas are scaled from them.
