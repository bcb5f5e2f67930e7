# Band-pass dynamic range

The specification's row asks for 38 dB at the 100 kHz code: the 1%-THD input amplitude at f0 against the output
noise integrated from 1 kHz to 1 MHz. The `dynamic_range` bench runs `.noise` with a per-device listing, then ten
input amplitudes from 0.05 to 1.2 Ib at f0, and its post script interpolates the 1%-THD point. The row is met at the
sign-off corners and at every crossing of supply and temperature (section Present circuit). The attempts below
brought it there; each names the run that gave its figure, all on the schematic.

| Attempt | Change | Result |
|---|---|---|
| Baseline | first integrated filter | 27.1 to 28.1 dB over tt, ss_cold and ff_hot (signoff run, first integration) |
| 1 | the loop's pfet follower well tied to y, so If against v(f) is odd | core second harmonic 0.90% to 0.32% at 0.2 Ib (core-only transient); filter 30.3 dB at tt, 29.7 dB at ss_cold (`signoff sim ... dynamic_range`) |
| 2 | the transconductor as a multi-tanh doublet (4:1 pairs, tails of 0.8 Ib2 each) | core THD at 0.5 Ib 1.10% to 0.81%, third harmonic 0.66% to 0.12% (core-only transient); filter 30.2 dB at tt, because the input follower's second harmonic still sets the 1%-THD point; power 21.3 to 22.1 uW |
| 3 | the follower's input branch at 2 Ib, its amplifier's zero current lowered, 40 pF on iin for margin | pin-current second harmonic at 0.35 Ib from 1.39% to 0.13% (follower-alone transient), but the follower's noise rose from 31 to 75 times 2q Ib and the port current kept 1.9% second harmonic; filter 31.0 dB at tt and 31.6 dB at ff_hot, and the extra lag cost the high-pass and all-pass templates, so the change was not kept |
| 4 | the follower's copies made small (nfet 6/5, pfet 75/0.5) so their gate lines' poles move to 3 and 6 MHz, a triode nfet in series with a 7 pF input cap for damping, more amplifier gain at 200 kHz | port second harmonic at 0.35 Ib from 3.02% to 1.35% with the source, follower lag at 100 kHz from 12 to 4.6 deg, follower noise 31.2 to 29.7 times 2q Ib (follower-alone runs); filter 33.8 dB at ss_cold to 35.8 dB (signoff run) |
| 5 | a cascode on the amplifier's input-side drain, with its gate a diode drop below the tail, and more high-frequency gain | best variant: port second harmonic 0.62 to 0.81% at 0.35 Ib (follower-alone runs), but the margin with no source capacitance fell to 29.9 deg at ff_hot, code 31, and the noise rose to 33 to 40 times 2q Ib, so it was not kept |
| Reference | the first cut on the benches referred to the source's Norton current | 34.7 dB at tt, 33.8 dB at ss_cold, 35.8 dB at ff_hot (`signoff sim ... dynamic_range`, schematic, cells as committed) |
| 6 | the core's loop scaled three to one (nfet diode against follower, pfet follower against diode) for the temperature drift, nfet sensors and copies 30/5 | 38.1 dB at tt, 37.6 dB at ss_cold, 37.6 dB at ff_hot (`signoff sim ... dynamic_range`, schematic); the core alone gave 0.78, 0.62 and 1.23% second harmonic at 0.46 Ib, and the follower's second harmonic partly cancels the core's, so this figure leans on that cancellation |
| 7 | the loop four to one with pfet units of 165/1, the pair and tails enlarged, the zc copy cascoded, 3 pF from z to f, DAC nmos units 4/20 | 36.6 dB at tt, 35.3 dB at ss_cold, 38.5 dB at ff_hot (`signoff sim ... dynamic_range`, schematic); core alone 0.41, 0.62 and 0.73% |
| 8 | attempt 7 with pfet units of 165/1.2, the DAC's reference line filtered (0.5 MOhm and 10 pF to the output units' gates), ib1 held by 10 pF, I_LSB = 0.26 iref | 39.0 dB at tt and 37.8 dB at ss_cold; at ff_hot THD is 0.87% at the search's largest step (0.5 Ib), where the range is already 40.6 dB, so the post finds no 1% point (`signoff sim ... dynamic_range`, schematic). Output noise 2.19, 1.96 and 2.50 nA rms against 2.58, 2.35 and 2.88 nA in attempt 7; core alone 0.19, 0.52 and 0.57% |
| 9 | the second follower: common gate at 2 Ib with 1 Ib returned at its drain, a small pfet pair at 1.75 Ib with a gain of 20 flat to a few MHz, nfet copies of 2/2 | loop gain 10 at 100 kHz, port second harmonic at 0.46 Ib 0.46 to 0.51% with the source (follower bench); band-pass THD 0.45% at 0.7 Ib at ff_hot, so the bench's amplitude list, which stops at 0.7 Ib, finds no 1% point and gives no figure; a copy of the deck with 0.85, 1.0 and 1.2 Ib added gives 41.4 dB at tt, 39.4 dB at ss_cold and 42.2 dB at ff_hot, with 2.86, 2.55 and 3.20 nA rms of noise (`signoff sim`, schematic) |

The third attempt located the remaining cause. The follower's copies are class A, and each mirror's gate line has a
pole near 1 MHz at the 100 kHz code. The current that charges a gate line goes as dI/(Ib - Iin), so the port
current carries a second harmonic of about (f/f_pole)(Iin/Ib)/2, 1.9% at 0.35 Ib, even with no source capacitance.
The fourth attempt made the copies faster, which left the amplifier's gain-bandwidth as the limit on the pin
current's distortion (0.75% at 0.35 Ib). The 1%-THD input is now about 0.32 Ib at tt. The fifth attempt showed
that the follower's single gain stage cannot raise its gain at 100 to 300 kHz without raising it at 3 to 15 MHz,
where the margin with no source capacitance is set, and that its faster mirrors still give 0.54 to 0.66% with no
source. A follower with a second gain stage or class-AB copies is the next step; it was not tried.

Output noise after attempt 5 was 2.34 nA rms at ss_cold, 2.65 nA at tt and 3.07 nA at ff_hot, about 30 times 2q Ib
over 1 MHz. The largest shares at tt are the follower amplifier's pair (7.2% and 6.7%), the f-stage's nfet follower,
zc copy and sensor (5.3%, 5.1% and 5.1%), then the loop's diodes and the follower's loads. With this noise the
1%-THD point has to move from 0.32 Ib to about 0.5 Ib for 38 dB.

Attempt 9, the second input follower, moved the 1%-THD input to 0.57 Ib at ss_cold, 0.71 Ib at tt and 0.76 Ib at
ff_hot. The noise rose with it, from 2.19, 1.96 and 2.50 nA rms in attempt 8 to 2.86, 2.55 and 3.20 nA, because
the smaller amplifier's pair and its 1/10 loads now carry about half of the output noise at ff_hot (per-device
listing of the dynamic_range bench). The bench's amplitude list now runs to 1.2 Ib. 

## Present circuit

The band-pass output's second harmonic is the sum of the core's own term and port 1's. The core's is least near
30 C and changes sign there, while port 1's, a class-A copy's lag term, does not, so the two cancel when warm and
add when cold. With fast transistors at 1.98 V and 0 C the range read 37.05 dB (the design failures, band-pass
range lost when cold). In band-pass the follower's copy chain now runs at 2 Ib (the input follower, band-pass
bias), which takes port 1's second harmonic at 0.5 Ib from 0.64% to 0.24% there.

In the sign-off run of the present circuit on the extracted core (`signoff run signoff/rakiq.toml`) the row is met:
41.3 dB at tt, 40.6 dB at ss_cold and 41.6 dB at ff_hot, with 2.98, 2.73 and 3.31 nA rms of noise and the 1%-THD
input at 479, 413 and 541 nA (0.74, 0.70 and 0.73 Ib). The project's row dynamic_range_fast_cold reads 38.39 dB
at ff, 1.98 V, 0 C with low capacitance, the least of every crossing (the corner crossings, band-pass range at
each crossing).

The follower's regulation amplifier is the largest noise source: at ff, 1.98 V, 0 C its loads and pair give 36%
and 21% of the output noise power (per-device listing of the bench). Two 0.42/20 triode nfets under the loads took
the output noise there from 3.10 to 2.81 nA rms in a scratch .noise run on a copy of the bench's deck; that change
was not tried against the loop's margins and is not in the circuit.
