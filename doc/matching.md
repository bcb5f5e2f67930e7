# Matching

The high-pass, band-stop and all-pass are sums of port currents, so each function template is a budget on the gain errors of the current copies. The terms are those of the Rakiq architecture, section Matching: m is the follower's common gain error (its pfet mirror, seen by every port), a1, a2 and a3 are the gains of the unit port copies against the nfet diode, d is the error of the doubled port 1 against twice the diode, kz and kzc are the core's z and zc copy gains against If, and c is the error of kzc.

## Measured terms

The matching bench (`make matching`) holds one filter, as the functions bench does, and steps it through the same functions with the same mismatch, so its sample of a given number is the same chip as the functions bench's. It reads each copy's drain current at plus and minus 0.1 Ib of DC input at code 10. e is read directly as the high-pass output at DC, which is (1 + m) e. kz and kzc come from a second, extracted core on its own DAC, with z and out held and a current stepped into f. The table gives the mean and sigma of 30 samples at tt with the extracted core and the schematic follower and DAC, for the follower with 2/2 port copies and the core before its zc lead (build/matching at that netlist) and for the circuit as built.

| Term | Mean, 2/2 copies | Sigma, 2/2 copies | Mean, as built | Sigma, as built |
|---|---|---|---|---|
| m | -0.51% | 2.33% | 0.10% | 2.85% |
| a1 | 1.68% | 5.45% | 0.13% | 2.89% |
| a2 | -0.02% | 5.18% | -0.01% | 2.45% |
| a3 | 1.01% | 5.23% | -0.49% | 3.15% |
| a3 - a2 | 1.03% | 5.54% | -0.47% | 2.75% |
| d | 1.96% | 4.98% | -0.28% | 2.42% |
| kz | -1.48% | 0.79% | -1.65% | 0.88% |
| kzc (c) | -1.69% | 0.74% | -1.58% | 0.81% |
| kzc/kz | -0.21% | 0.86% | 0.08% | 0.75% |
| e = a3 - a2 kzc/kz | 0.97% | 5.81% | -0.68% | 3.01% |
| iin - vcm | 0.79 mV | 1.91 mV | -0.05 mV | 1.48 mV |

The as-built columns are from `make matching` on the present netlist. The samples are drawn with fixed seeds in netlist order, so the three zero-sink units that the follower gained with its common gate on its own source moved the draw of every device after them, and the eleven switch and logic devices of its band-pass bias, which follow its port copies, moved the core's draws again (kz, kzc and e; the follower's terms are unchanged). A sigma over 30 samples is known to about 13%, and m went from 2.33% to 2.85% with the new draws, although the pfet mirror did not change. The means of kz and kzc include the share of the stepped current that the transconductor's output takes in the core's own testbench, so only their sigmas carry into the budgets. The nominal run (no mismatch) gives every port term within 0.12% of zero. In the matching run of the 2/2 copies the high-pass at 1 kHz of the functions bench equals e within 0.003 in the samples compared (1, 2, 3, 7 and 20), which shows that both benches draw the same chip. With the earlier bench of five filters and 10 samples, the high-pass at f0/10 followed |-0.0101 + e| within 1 dB wherever |e| exceeded 1.5%, and the low-pass gain followed m + a2 + kzc/kz - 1 within 0.03 dB.

## Budget

Every template is to hold at about 4 sigma at its worst corner. The windows below are those of the functions bench's templates, and the errors are the terms of the Rakiq architecture, section Matching. The last two columns are the rows of the project's own, mean and 3 sigma of 30 samples at tt on the extracted core, for the 2/2 copies without the zc lead and for the circuit as built.

| Template | Window | Error in terms | 3 sigma, 2/2 copies | 3 sigma, as built |
|---|---|---|---|---|
| High-pass at f0/10 | -30 dB or less | e = a3 - a2 kzc/kz | -7.0 dB | -16.3 dB |
| High-pass at 10 f0 | within 1 dB | m + a3 | -1.54 to +2.14 dB | -1.04 to +1.93 dB |
| Notch depth | 20 dB or more | a3 - a1 kzc at f0 | 6.6 dB | 13.9 dB |
| All-pass ripple | within 1.5 dB | m + 2(d + c) - a3 at f0, m + a3 at f0/10 and 10 f0 | 2.86 dB | 1.89 dB |
| Low-pass gain | within 1 dB | m + a2 + kzc/kz - 1 | -1.71 to +1.52 dB | -1.0047 to +0.98 dB |
| Band-stop at f0/10 and 10 f0 | within 1 dB | m + a3, m + a1 kzc | -1.85 to +1.83 dB | -1.37 to +1.60 dB |

The zc copy's phase lead took the all-pass's nominal ripple from 1.16, 1.10 and 1.42 dB to 0.86, 0.90 and 0.89 dB at tt, ss_cold and ff_hot, which gives the all-pass most of its window for the copies' errors. With the follower's common gate on its own source it reads 0.91, 0.87 and 0.92 dB. The high-pass at f0/10 stays the worst template, because e is the difference of two unit copies.

## Copies cannot close it by area

A copy's ratio error falls as 1/sqrt(WL), and its lag rises as WL over the diode's gm, which is set by Ib. The high-pass needs 0.4% per copy (0.6% for e with 0.3% left for kzc/kz), which is 3.5% reduced 8.7 times and needs 76 times the area, about 300 um2 per device against 4 um2 today. In weak and moderate inversion the gm of the line grows with its current while its capacitance grows with WL, and the copy's own gm/I falls as the inversion level rises, so at constant lag the current must rise about 15 times rather than 76. That is still 15 times the 4 Ib copy chain, far beyond the power row, and with the 1.42 Ib that the power row and the follower's own bias feed leave, the high-pass stays near 1 sigma. A port line that lags by tau gives about 0.23 (2 pi f tau) of second harmonic at 0.46 Ib, and the band-pass range at ss_cold (39.25 dB against 38 dB in the present sign-off run) leaves about 0.15% of extra second harmonic, that is 10 ns of extra lag at 100 kHz.

Dynamic element matching of the five nfet units on the 10 MHz clock needs about 25 steering switches and a five-state ring running in filter mode. It draws about 2.3 uW, twice the power left, so it is not used.

A trim mode was planned, in which a DAC unit steps the input and the comparator reads the sign of the residual. It is not built. Its range of 8% covers only 1.3 sigma of m + a3, the comparator would see the whole DC port current (bias error and the core's z offset) rather than the step's residual, and its 24 bits have neither pins nor storage. kzc/kz is not observable, so the trimmed high-pass would stay near 2 sigma.

## Enlargement

Three enlargements of the follower's copies were run within the power row, each against the follower with 2/2 copies and with the core before its zc lead. Every device that must match stays a separate instance. Each attempt was run with `signoff sim signoff/rakiq.toml functions --corner tt -j 2 --samples 10` (the 3-sigma figures below are over those 10 samples), with the functions and bandpass benches at ss_cold and ff_hot, dynamic_range at ss_cold, power at tt and the follower bench at tt, with no mismatch except the first bench. Figures are from the extracted core and the schematic follower and DAC.

| Attempt | Sizes and currents | Passing at tt, of 10 | LP gain | HP at f0/10 | HP at 10 f0 | Notch | BS at f0/10 | BS at 10 f0 | AP ripple | Range, ss_cold | Power, tt |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 2/2 | diode and copies 2/2 at Ib, mirror 60/0.5 | 4 | -1.71, +1.52 dB (30) | -7.0 dB (30) | -1.54, +2.14 dB (30) | 6.6 dB (30) | -1.65, +1.53 dB (30) | -1.85, +1.83 dB (30) | 2.86 dB (30) | 38.96 dB | 23.84 uW |
| 1 | diode and four copies 2/4, Ib | 7 | -0.89, +0.65 dB | -17.1 dB | -1.05, +1.14 dB | 11.1 dB | -1.22, +0.79 dB | -1.33, +0.84 dB | 2.13 dB | 38.87 dB | 23.84 uW |
| 2 | diode and copies 2.4/2 at 1.2 Ib (0.2 Ib added to the diode, port sources 36/5), bias feed halved to 0.25 Ib | 4 | -2.05, +1.74 dB | -10.2 dB | -1.42, +2.07 dB | 6.9 dB | -1.62, +1.45 dB | -1.67, +1.60 dB | 2.48 dB | 38.26 dB | 24.51 uW |
| 3 | attempt 1 with the pfet mirror 120/0.5 and its cascodes 200/0.5 | 6 | -0.77, +0.57 dB | -17.1 dB | -0.71, +1.27 dB | 11.1 dB | -1.09, +0.71 dB | -0.98, +1.00 dB | 2.24 dB | 38.12 dB | 23.85 uW |

The first row is the project's 30-sample run of its own rows. Attempt 2 drew 24.51 uW, all that the row leaves with 0.5 uW spare, and its all-pass reached 1.51 dB at ff_hot without mismatch, so the stronger inversion of attempt 1 does more for the copies than their current. Attempt 3 lengthens the mirror's line, which raises the port's second harmonic from 1.73 to 1.92% at tt and takes the range at ss_cold to 38.12 dB, while its better m shows only in the low-pass and band-stop passbands. Attempt 1 is kept. It meets every function without mismatch at tt, ss_cold and ff_hot (all-pass 1.16, 1.09 and 1.42 dB), with f0 and Q at ss_cold and ff_hot of 86.1 kHz, 0.999 and 113.4 kHz, 1.035.

Attempt 1 was kept, with the amplifier pair and damping triode of the next section. With the core's zc lead, the test copy on the sensors' driven nodes, the follower's common gate on its own source and its band-pass bias added, the circuit as built passes all five templates in 6, 4 and 7 of 10 samples at tt, ss_cold and ff_hot (`signoff run`, functions bench, extracted core), against the 10 of 10 that the specification's mismatch row needs. The high-pass fails in 4, 6 and 2 samples (at f0/10 in 2, 2 and 2, at 10 f0 in 2, 4 and 0), the band-stop in 0, 0 and 1 and the all-pass in 0, 1 and 1. The high-pass at f0/10 is the worst template, at -16.3 dB at 3 sigma over 30 samples at tt against -30 dB, so the row stays open with this figure.

The samples are drawn in netlist order, and the follower sits before the core and the test block, so every device that the follower gains moves the draws after it. The band-pass bias added eleven devices to the follower's switches and logic; before them the same rows read 5, 3 and 6 of 10 and -17.4 dB, 5.5 dB of notch and 1.87 dB of all-pass ripple at 3 sigma. The follower as built with its band-pass switches held in the other functions' state, which keeps the present draws with the former bias, passes 7, 5 and 9 of 10 with the same failing samples and reads the same 3-sigma figures within 0.003 dB (`signoff sim signoff/rakiq.toml functions --samples 10` at the three corners and `--samples 30` at tt, on a scratch copy of the worktree, not kept), so the change in these figures comes from the draws. The band-pass bias reaches only the band-pass template, which fails in no sample.

The kit's nfet_01v8 draws its mismatch in its parameter line and nfet_01v8_lvt in its device line, so changing the port gate switches from the one to the other reordered the draws of every sample, also of the blocks before the follower. Before that change the rows read 7, 5 and 9 of 10, and -1.0008 to +0.96 dB, -16.1 dB, -1.03 to +1.92 dB, 13.8 dB, -1.37 to +1.12 dB, -1.32 to +1.60 dB and 1.90 dB at 3 sigma. The former nfet_01v8 switches with their gates driven to 1.3 times the enable level by an ideal source, which keeps the former draws with the switches well on, pass 7, 5 and 9 of 10 with the same failing samples and read -1.0008 to +0.96, -16.05, -1.03 to +1.92, 13.77, -1.37 to +1.12, -1.32 to +1.60 and 1.90 dB (`signoff sim signoff/rakiq.toml functions --samples 10` at the three corners and `--samples 30` at tt, on a scratch copy of the worktree, not kept), so the change in these figures comes from the draws.

## Sizes

| Device | Size | Reason |
|---|---|---|
| pfet mirror | 60/0.5, cascodes 100/0.5 | a wider mirror costs range at ss_cold (attempt 3) |
| Port copies and nfet diode | nfet_01v8_lvt 2/4 | twice the area at a higher inversion level |
| Port pfet sources | 30/5 | their mismatch is a DC offset only |
| Amplifier pair | pfet_01v8 64/0.5 in two fingers | input offset |
| Amplifier loads | nfet_01v8_lvt 1/10 | larger loads slow the mirror pole and peak the ports at 1 MHz |
| Reference sink | 1.02/20 | centres iin on vcm |
| Input damping triode | nfet_01v8 3.75/0.6 | restores the no-source margin that the wider pair and the common gate's gate take |

The amplifier pair sets the spread of iin against vcm. Over 30 samples at tt (the step bench's operating point), 32/0.5 gives 0.79 mV mean and 1.91 mV sigma, -5.0 to +6.5 mV at 3 sigma. 64/0.5 gives -0.03 mV and 1.48 mV, -4.47 to +4.42 mV, and -4.49 to +4.39 mV with the present follower (sign-off run). A wider pair or larger loads bring the sigma to 1.2 to 1.34 mV, but the drive node's capacitance then peaks the ports by 0.7 to 1.3 dB at 1 MHz or takes the loop's margin with no source under 45 degrees at ff_hot. The wider pair alone took that margin from 51.9 to 35.8 degrees at ff_hot, code 31, and the damping triode, now 3.75/0.6, brings it back to 48.8 degrees.
