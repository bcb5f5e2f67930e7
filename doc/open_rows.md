# Open rows

Three rows of the project's own stay on signoff/pending as unmet, and a fourth, the f0 drift over temperature, was
met by the last attempt recorded here, which is now in the circuit. Each section below gives what sets the figure,
the attempts made on it and the best figure reached. Unless stated, a figure is from `signoff sim` on the filter
with the extracted core (capacitance-only extraction of build/layout/rakiq_ccfta.gds) and the schematic of the other
blocks, with no mismatch. New attempts were scratch copies of the worktree in /tmp, run as

    signoff sim signoff/rakiq.toml BENCH --corner CORNER -j 1 --samples 0 --out DIR

and none of them is in the circuits except the five-to-one loop. The follower bench gives the three follower rows in one run, so each follower
attempt below has a figure for all three.

| Row | Limit | Figure as built | Corner | Best attempt |
|---|---|---|---|---|
| follower_phase | 3 deg | 8.3 deg (port 3) | ss_cold | 5.3 deg, port 3's delay removed |
| follower_hd2 | 0.4% | 1.81% (port 3) | ss_cold | 0.55%, port 3's delay removed |
| follower_copy_hd2 | 0.25% | 1.73% (port 3) | ss_cold | 0.50%, port 3's delay removed |
| f0_temperature_drift | 2% | 2.58% with four to one | tt | 1.59%, loop scaled five to one, kept; 1.82% in the sign-off run of the present circuit |

The figures as built are from the sign-off run of the present circuit (`signoff run signoff/rakiq.toml`). The
attempts below were made on earlier sizes of the follower, which each names.

## Port copies at 2/4

The follower's port copies and their diode were then enlarged to 2/4 for the matching budget, with the amplifier pair at 64/0.5 and the damping triode at 3/0.6 (Matching, section Enlargement). This is the latest attempt on the three follower rows, and it is in the circuit. The longer copy line adds lag, so every figure rises a little at ss_cold, and the rows stay unmet for the reasons given below.

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| follower_phase | 7.67 deg | 8.36 deg | 7.34 deg | 3 deg |
| follower_hd2 | 1.73% | 1.85% | 1.52% | 0.4% |
| follower_copy_hd2 | 1.62% | 1.75% | 1.41% | 0.25% |

The tt column is from the copies alone (attempt 1 of the enlargement), and the others from the follower bench on the circuit of that time, port 3 in every case. With the common gate since put on its own source and the tail at 1.95 Ib (the input follower, drain room), the sign-off run reads 7.56, 8.30 and 6.89 deg, 1.70, 1.81 and 1.49%, and 1.60, 1.73 and 1.40% at tt, ss_cold and ff_hot, with the band-pass bias, the return source switched at its source and the lvt port gate switches. Port copies at 2.4/2 with 1.2 Ib brought the second harmonic at tt to 1.14% with the source and 1.05% without, but drew 24.51 uW and broke the all-pass at ff_hot.

## follower_phase

A port current lags the source's Norton current by the input division plus the copy chain. The model card at
ss_cold (the model section, parameters, `signoff sim signoff/rakiq.toml model --corner ss_cold`), taken before the
band-pass bias, when every function's chain ran at Ib as the follower bench's high-pass does, gives the follower
an input impedance of rin = 1.92 kOhm with lin = 0.223 mH at 100 kHz. Against the 50 pF source the division lags
atan(2 pi f Csrc rin) = atan(0.060) = 3.4 deg. The copies add 2 pi f tau, with tau1 = tau2 = 43.5 ns (1.6 deg) and
tau3 = 129.7 ns (4.7 deg). The present card reads tau2 = 43.2 ns and tau3 = 129.3 ns, and port 1's tau1 = 33.1 ns
with rin = 1.88 kOhm, since its block runs are in band-pass, where the chain runs at 2 Ib. The sums, 5.0 deg for ports 1 and 2 and 8.1 deg for port 3, come within 0.6 deg of the
follower bench's 5.5 and 8.3 deg.

Port 3's extra 86 ns is its 1.4 pF delay, which offsets the lag of the core's sensors (taux = 148 ns, 5.3 deg at
100 kHz on the same card) so that the all-pass and band-stop stay within their templates. With the delay gone,
port 3 still lags as ports 1 and 2 do. Meeting 3 deg then needs the division under 1.4 deg, so rin under about
0.78 kOhm, 40% of its value. rin goes as 1/(gm of the common gate times the amplifier's gain). The amplifier's gain
is set by the zero diode's current, and raising it moves the loop's crossover with no source, where the 1 MHz
gain and the margin are set (attempt 4 below). Doubling the common gate's and the pair's transconductance costs
about twice their current, 3.95 Ib or about 4.6 uW at code 10, against the 0.93 uW between the filter's 24.07 uW
and the 25 uW row.

| Attempt | Change | Port 3 lag at 100 kHz, ss_cold | Record | Why not kept |
|---|---|---|---|---|
| 1 | the second follower (2 Ib common gate, 1.75 Ib pair with a gain of 20) in place of the first, whose loop gain was 3.5 | 14.6 deg before (corner not recorded); ports 1 and 2 5.2 deg, port 3 7.2 deg after (1 pF delay, schematic core) | the design review, C3 and F5; the input follower, results | kept, since it is the present follower; the row is still missed |
| 2 | port 3's delay at 1 pF in place of 1.4 pF | 7.2 deg | the input follower, extracted core | the all-pass rose to 1.52 dB at 1.7 f0 at ff_hot against 1.5 dB |
| 3 | port 3's delay removed (xdelay_p3 left out) | 5.33 deg (ports 1 and 2 5.17 and 5.25 deg) | follower bench, ss_cold, new | the all-pass fails its template at ff_hot (functions bench, 4 of 5), and 5.3 deg still misses |
| 4 | the amplifier's zero sink made a stack of four 0.42/20 in place of two, which halves the zero diode's current and roughly doubles the gain above 15 kHz | 6.86 deg (ports 1 and 2 4.03 and 4.11 deg) | follower bench, ss_cold, new | the ports peak 1.37 dB at 1 MHz against the 0.5 dB of follower_gain_1m, and port 3's second harmonic rose to 1.74% |

Best figure: 5.3 deg at ss_cold, with port 3's delay removed, which breaks the all-pass. With the circuit as built
the figure is 8.3 deg. The row is left unmet, because the division against 50 pF alone takes 3.4 deg at the loop
gain that the power row pays for, and port 3's delay is needed by the all-pass.

## follower_hd2

The copies are class A. A gate line's lag goes as ibq over the current in its diode, ibq - I_pin, so a port that
lags by tau carries tau (1 + I_pin/ibq) dI_pin/dt. At a peak of A = 0.46 Ib this is a second harmonic of
2 pi f tau A / (2 ibq) = 0.23 (2 pi f tau). With the lags of the model card at ss_cold it gives 0.63% for ports 1
and 2 (tau 43.2 ns) and 1.87% for port 3 (tau 129.3 ns), against 0.61% and 1.81% from the follower bench.
The row's 0.4% therefore allows at most 28 ns, or 1.0 deg at 100 kHz, on any port. Port 3's delay adds 86 ns by
itself, and of the 44 ns on ports 1 and 2 most is the pfet mirror's gate line (0.31% of the 0.43% with no source
at tt, the input follower, open points). The division against the 50 pF source adds 0.08 to 0.09% on top, as the
common gate's conductance follows the signal.

A lag that adds no second harmonic has to sit on a node of fixed resistance, which means a second-order section,
an all-pass copy or class-AB copies, and the power row leaves no current for them (the input follower, open points).

| Attempt | Change | Largest port second harmonic, 50 pF, ss_cold | Record | Why not kept |
|---|---|---|---|---|
| 1 | port 3's delay at 1 pF in place of 1.4 pF | 1.38% (port 3) | the input follower, extracted core | the all-pass ripple at ff_hot, as under follower_phase |
| 2 | the common gate's whole 2 Ib through the pfet mirror, the extra Ib returned at the nfet diode | ports 1 and 2 0.35%, schematic, corner not recorded; port 3 not recorded | the input follower, open points; design failures, follower power with 2 Ib through the pfet mirror | the filter drew 25.25 uW at tt against 25 uW |
| 3 | port 3's delay removed | 0.55% (port 3; ports 1 and 2 0.50%) | follower bench, ss_cold, new | the all-pass fails at ff_hot, and the ports' own 0.50% still misses |
| 4 | the zero sink as a stack of four, as under follower_phase | 1.74% (port 3; ports 1 and 2 0.53%) | follower bench, ss_cold, new | more gain at the loop's crossover raised the ports' distortion and broke follower_gain_1m |

Best figure: 0.55% at ss_cold with port 3's delay removed, and 0.35% on ports 1 and 2 alone with 2 Ib in the pfet
mirror, which drew 0.25 uW more than the power row allows. With the circuit as built the figure is 1.82%. The row
is left unmet, because a class-A copy's second harmonic is fixed at 0.23 times its lag in radians, and the delay
that port 3 needs for the all-pass is three times the lag that 0.4% allows.

## follower_copy_hd2

With no source the pin current is the electrode current, and the row measures the copy chain alone. The same
0.23 (2 pi f tau) holds: 0.25% allows tau of 17 ns, or 0.62 deg at 100 kHz, against 44 ns on ports 1 and 2 and
130 ns on port 3 at ss_cold. The pfet mirror's gate line, 60/0.5 with 100/0.5 cascodes, can't be made smaller
because the common gate then runs out of drain room at ss_cold, code 31 (design failures, follower common gate in
triode at ss_cold).

| Attempt | Change | Largest port second harmonic, no source, ss_cold | Record | Why not kept |
|---|---|---|---|---|
| 1 | port 3's delay at 1 pF, schematic core | 1.33% (port 3; ports 1 and 2 0.45%) | the input follower, results, first table | superseded by 1.4 pF for the all-pass on the extracted core |
| 2 | the common gate's whole 2 Ib through the pfet mirror | ports 1 and 2 0.28%, schematic, corner not recorded; port 3 not recorded | the input follower, open points | 25.25 uW at tt |
| 3 | port 3's delay removed | 0.50% (port 3; ports 1 and 2 0.45%) | follower bench, ss_cold, new | the all-pass fails at ff_hot |
| 4 | the zero sink as a stack of four | 1.66% (port 3; ports 1 and 2 0.45%) | follower bench, ss_cold, new | no change to the copy chain, and follower_gain_1m broken |

Best figure: 0.50% at ss_cold with port 3's delay removed, 0.28% on ports 1 and 2 alone with 2 Ib in the pfet
mirror. With the circuit as built the figure is 1.73%. The row is left unmet for the reason given under
follower_hd2, with a lag budget of 17 ns that even the mirror at 2 Ib does not reach.

## f0_temperature_drift

Band-pass f0 goes as sqrt(gm / (Rf C1 C2)). With iref scaled as T/300.15 K, Ib is proportional to UT, and gm and
1/Rf then hold if every slope in the loop and the pair holds. The terms are these.

| Term | Effect on f0 from 0 to 70 C | Source |
|---|---|---|
| MIM capacitance | none in simulation, since sky130_fd_pr__cap_mim_m3_1 carries tc1 = tc2 = 0 | the kit's model card |
| nfet_01v8_lvt slope (follower, transconductor) | near 1.39 UT over the range | design failures, band-pass f0 rising 8% |
| pfet_01v8 follower slope | falls from 1.51 to 1.25 UT, so Rf falls and f0 rises; with an equal loop the span was 8% (89.4, 92.7 and 96.5 kHz, schematic) | the same entry |
| loop ratio k | the followers idle at Ib1 k^((n_p - n_n)/(n_p + n_n)), which falls as n_p falls and holds Rf; the span moves by about 1.1% per unit of k (table below) | temperature bench, tt |
| sensors' lag | taux is 148 to 153 ns over the corners on the model card, with C over a gm that the PTAT bias holds; its thermal part was not separated | the model section, parameters |
| follower's lag | port 1 lags 5 deg and holds its gain within 0.14 dB at 100 kHz, which moves the band-pass phase but not its peak; not separated | follower bench |

The four-to-one loop as built leaves f0 at 96.59, 98.06 and 99.12 kHz at 0, 27 and 70 C (temperature bench, tt),
a span of 2.58%. The pfet's slope is still the larger term, so the loop ratio is the handle.

| Attempt | Change | f0 at 0, 27, 70 C | Span | Record | Why not kept |
|---|---|---|---|---|---|
| 1 | equal loop (first cut) | 89.4, 92.7, 96.5 kHz, schematic | 8% | design failures, band-pass f0 rising 8% | replaced by the four-to-one loop |
| 2 | loop three to one, schematic, before the drawn core | | 2.7% | the same entry; dynamic range, attempt 6 | the four-to-one loop did better |
| 3 | loop three to one on the present extracted core (xmn1 300/1.5 in 32 fingers, xmp2 495/1.2 in 40, units d removed) | 95.22, 97.09, 98.84 kHz | 3.72% | temperature bench, tt, new | worse than four to one |
| 4 | loop five to one (xmn1e and xmp2e added, xmn1 500/1.5 in 48 fingers and xmp2 825/1.2 in 64 in the layout) | 97.88, 98.99, 99.46 kHz | 1.59% | temperature bench, tt, new | meets the row, kept |

Attempt 4 was run against the other rows at tt, ss_cold and ff_hot, on the extracted five-to-one core.

| Bench | tt | ss_cold | ff_hot | As built |
|---|---|---|---|---|
| bandpass, f0 and Q | 98.99 kHz, 1.012 | 86.13 kHz, 0.999 | 113.39 kHz, 1.035 | 98.06, 85.00, 113.01 kHz; 1.017, 1.010, 1.032 (the model section) |
| core, second harmonic (0.65%) | 0.10% | 0.48% | 0.57% | 0.23, 0.61, 0.41% (core bench, run here) |
| functions | 5 | 5 | 5 | 5, 5, 5 (the input follower) |
| notch (stretch, 30 dB) | 31.8 dB | 32.1 dB | 27.6 dB | 34.6, 38.8, 28.0 dB (notch bench, run here) |
| dynamic_range (38 dB) | 41.1 dB | 39.1 dB | 41.9 dB | 40.4, 38.4, 41.9 dB (the input follower) |
| loop, least margin, none, 100 pF | 67.8, 67.9, 76.0 deg | 66.4, 64.4, 75.4 deg | 71.6, 64.1, 79.7 deg | the same to 0.1 deg (the input follower) |
| follower, phase, hd2, copy hd2, 1 MHz gain | 7.47 deg, 1.62%, 1.54%, 0.14 dB | 7.99 deg, 1.72%, 1.66%, 0.09 dB | 7.07 deg, 1.41%, 1.34%, 0.45 dB | 8.00 deg, 1.71%, 1.66%, 0.09 dB at ss_cold; 7.1 deg, 1.42%, 1.34%, 0.45 dB at ff_hot; 7.5 deg, 1.63%, 1.54%, 0.14 dB at tt (the input follower) |
| headroom (120 mV) | | 190 mV | 242 mV | 190, 242 mV at ss_cold and ff_hot (headroom bench, run here) |
| sensor_loop (45 deg) | | 58.0 deg | 61.1 deg | 58.1 to 62.8 deg (the design review, C7) |
| power (25 uW) | 23.84 uW | | | 23.79 uW (the input follower) |
| testmode, frequency against f0 (5%) | 1.00% | | | not run here |

The core's second harmonic falls at tt and ss_cold and rises from 0.41 to 0.57% at ff_hot, within its 0.65%. The
notch, a stretch row already missed at ff_hot, loses 0.4 dB there and 3 to 7 dB at tt and ss_cold, where it still
meets 30 dB. f0 at tt moves up 0.9%. The 30-sample bandpass, testmode_samples, testmode_quiet, span and compliance
benches were not run on this attempt, so the f0 window with mismatch and the test mode with mismatch are not
checked.

The five-to-one loop was then taken into the circuit. With it the 30-sample bandpass bench put f0 at 83.2 to
117.6 kHz and Q at 0.953 to 1.088, and the mismatch row of the test mode read 0.05 to 1.56%, and the sign-off run
with the present follower input sizes met every row that was met before, with f0_temperature_drift at 1.64%
(`signoff run signoff/rakiq.toml`). The row is no longer on signoff/pending. With the follower's common gate on its
own source, the tail at 1.95 Ib and the band-pass bias the sign-off run reads 1.82%.