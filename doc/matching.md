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

A copy's ratio error falls as 1/sqrt(WL), and its lag rises as WL over the diode's gm, which is set by Ib. The high-pass needs 0.4% per copy (0.6% for e with 0.3% left for kzc/kz), which is 3.5% reduced 8.7 times and needs 76 times the area, about 300 um2 per device against 4 um2 today. In weak and moderate inversion the gm of the line grows with its current while its capacitance grows with WL, and the copy's own gm/I falls as the inversion level rises, so at constant lag the current must rise about 15 times rather than 76. That is still 15 times the 4 Ib copy chain, far beyond the power row, and with the 1.42 Ib that the power row and the follower's own bias feed leave, the high-pass stays near 1 sigma. A port line that lags by tau gives about 0.23 (2 pi f tau) of second harmonic at 0.46 Ib, and the band-pass range at ss_cold (38.96 dB against 38 dB) leaves about 0.1% of extra second harmonic, that is 7 ns of extra lag at 100 kHz.

Dynamic element matching of the five nfet units on the 10 MHz clock needs about 25 steering switches and a five-state ring running in filter mode. It draws about 2.3 uW, twice the power left, so it is not used.

A trim mode was planned, in which a DAC unit steps the input and the comparator reads the sign of the residual. It is not built. Its range of 8% covers only 1.3 sigma of m + a3, the comparator would see the whole DC port current (bias error and the core's z offset) rather than the step's residual, and its 24 bits have neither pins nor storage. kzc/kz is not observable, so the trimmed high-pass would stay near 2 sigma.

## Enlargement

Three enlargements of the follower's copies were run within the power row, each against today's follower. Every device that must match stays a separate instance. Each attempt was run with `signoff sim signoff/rakiq.toml functions --corner tt -j 2 --samples 10` (the 3-sigma figures below are over those 10 samples), with the functions and bandpass benches at ss_cold and ff_hot, dynamic_range at ss_cold, power at tt and the follower bench at tt, with no mismatch except the first bench. Figures are from the extracted core and the schematic follower and DAC.

| Attempt | Sizes and currents | Passing at tt, of 10 | LP gain | HP at f0/10 | HP at 10 f0 | Notch | BS at f0/10 | BS at 10 f0 | AP ripple | Range, ss_cold | Power, tt |
|---|---|---|---|---|---|---|---|---|---|---|---|
| today | diode and copies 2/2 at Ib, mirror 60/0.5 | 4 | -1.71, +1.52 dB (30) | -7.0 dB (30) | -1.54, +2.14 dB (30) | 6.6 dB (30) | -1.65, +1.53 dB (30) | -1.85, +1.83 dB (30) | 2.86 dB (30) | 38.96 dB | 23.84 uW |
| 1 | diode and four copies 2/4, Ib | 7 | -0.89, +0.65 dB | -17.1 dB | -1.05, +1.14 dB | 11.1 dB | -1.22, +0.79 dB | -1.33, +0.84 dB | 2.13 dB | 38.87 dB | 23.84 uW |
| 2 | diode and copies 2.4/2 at 1.2 Ib (0.2 Ib added to the diode, port sources 36/5), bias feed halved to 0.25 Ib | 4 | -2.05, +1.74 dB | -10.2 dB | -1.42, +2.07 dB | 6.9 dB | -1.62, +1.45 dB | -1.67, +1.60 dB | 2.48 dB | 38.26 dB | 24.51 uW |
| 3 | attempt 1 with the pfet mirror 120/0.5 and its cascodes 200/0.5 | 6 | -0.77, +0.57 dB | -17.1 dB | -0.71, +1.27 dB | 11.1 dB | -1.09, +0.71 dB | -0.98, +1.00 dB | 2.24 dB | 38.12 dB | 23.85 uW |

The first row is the project's 30-sample run of its own rows. Attempt 2 drew 24.51 uW, all that the row leaves with 0.5 uW spare, and its all-pass reached 1.51 dB at ff_hot without mismatch, so the stronger inversion of attempt 1 does more for the copies than their current. Attempt 3 lengthens the mirror's line, which raises the port's second harmonic from 1.73 to 1.92% at tt and takes the range at ss_cold to 38.12 dB, while its better m shows only in the low-pass and band-stop passbands. Attempt 1 is kept. It meets every function without mismatch at tt, ss_cold and ff_hot (all-pass 1.16, 1.09 and 1.42 dB), with f0 and Q at ss_cold and ff_hot of 86.1 kHz, 0.999 and 113.4 kHz, 1.035.

With the amplifier pair and damping triode of the next section added, the circuit as built passes all five templates in 6 of 10 samples at each of tt, ss_cold and ff_hot (functions bench, 10 samples, extracted core), against the 10 of 10 that the specification's mismatch row needs. The high-pass at f0/10 fails in 3, 4 and 2 samples and the all-pass ripple in 3, 2 and 3 samples at tt, ss_cold and ff_hot, and the band-stop in one sample at each corner. At 3 sigma over these samples the high-pass at f0/10 reaches -17.1, -15.6 and -19.1 dB against -30 dB, and the notch 11.1, 12.7 and 13.7 dB against 20 dB.

## Sizes

| Device | Size | Reason |
|---|---|---|
| pfet mirror | 60/0.5, cascodes 100/0.5 | a wider mirror costs range at ss_cold (attempt 3) |
| Port copies and nfet diode | nfet_01v8_lvt 2/4 | twice the area at a higher inversion level |
| Port pfet sources | 30/5 | their mismatch is a DC offset only |
| Amplifier pair | pfet_01v8 64/0.5 in two fingers | input offset |
| Amplifier loads | nfet_01v8_lvt 1/10 | larger loads slow the mirror pole and peak the ports at 1 MHz |
| Reference sink | 1.15/20 | centres iin on vcm with the wider pair |
| Input damping triode | nfet_01v8 3/0.6 | restores the no-source margin that the wider pair takes |

The amplifier pair sets the spread of iin against vcm. Over 30 samples at tt (the step bench's operating point), 32/0.5 gives 0.79 mV mean and 1.91 mV sigma, -5.0 to +6.5 mV at 3 sigma. 64/0.5 gives -0.03 mV and 1.48 mV, -4.47 to +4.42 mV. A wider pair or larger loads bring the sigma to 1.2 to 1.34 mV, but the drive node's capacitance then peaks the ports by 0.7 to 1.3 dB at 1 MHz or takes the loop's margin with no source under 45 degrees at ff_hot. The wider pair alone took that margin from 51.9 to 35.8 degrees at ff_hot, code 31, and the 3/0.6 damping triode brings it back to 47.1 degrees.
