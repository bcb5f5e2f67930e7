# Input follower

The follower holds iin at vcm with a regulated common gate and copies the electrode current into the three ports of
the core. An nfet_01v8_lvt common gate of 1.375/0.15 carries 2 Ib from the input sink, and a pfet return source feeds
1 Ib of it at its drain, so the pfet mirror above still carries Ib minus the electrode current. A pfet pair at
1.75 Ib compares iin with vcm and drives the common gate's gate. A diode from the drive node into a 12.8 pF
capacitor sets the amplifier's gain to about 20 above 15 kHz, flat to a few MHz, so the source capacitance is the
loop's dominant pole and the loop gain is 10 at 100 kHz. A series triode and 7 pF on iin damp the loop
when no source capacitance is present. The pfet mirror feeds an nfet mirror with four copies, and each port pairs
an nfet copy with a pfet source that cancels its bias. Port 3 carries a 1.4 pF delay on its cascode source, which
matches the lag of the drawn core's sensors and keeps the all-pass within its ripple.

The booster amplifier of the earlier plan was not built. Its nfet booster had no room under its source at ss_cold,
code 31 (Design review, Follower plan, F1), and the first cut's pfet pair, made small and fast, gives the same gain
without a servo. A common gate at 6 Ib did not fit the power row (F4 of the same section).

## Ports

| Port | Function |
|---|---|
| vdd, vss | supply |
| iin | electrode current, held at vcm |
| vcm | reference of the amplifier's pair, a gate load only |
| ibf | bias current Ib from the DAC, sunk by a diode of two 4/20 units |
| fsel0, fsel1, fsel2 | function select, decoded as below |
| test_en | high mutes every port |
| p1, p2, p3 | port currents into f, z and out |
| sense | the amplifier's input, tied to iin in rakiq_top and probed by the loop bench |

| fsel | Function | Port 1 | Port 2 | Port 3 |
|---|---|---|---|---|
| 000 | low-pass | off | Iin | off |
| 001 | band-pass | Iin | off | off |
| 010 | high-pass | Iin | Iin | Iin |
| 011 | band-stop | Iin | off | Iin |
| 100 | all-pass | 2 Iin | off | Iin |
| 101 to 111 | mute | off | off | off |

A disabled port has its copy's gate and its source's gate pulled to the rails, so neither the copy nor the source
draws current.

## Devices

| Group | Devices | Size (W/L, um) | Current at code 10 |
|---|---|---|---|
| bias | ibf diode, feed, input sink units | nfet_01v8_lvt 4/20 each | Ib, 0.5 Ib, 2 Ib |
| bias | pfet diode; return, tail, port sources | pfet_01v8 15/5; 30/5, 52.5/5, 30/5 | 0.5 Ib; Ib, 1.75 Ib, Ib |
| bias | cascode feed into an nfet_01v8 4/20 diode | pfet_01v8 3.75/5 | 0.125 Ib |
| input | common gate | nfet_01v8_lvt 1.375/0.15 | 2 Ib |
| input | damping triode, capacitor | nfet_01v8 3/0.6, MIM 60 by 60 (7 pF) | none |
| amplifier | pair, own n-well at tail, two fingers | pfet_01v8 64/0.5 | 0.875 Ib each |
| amplifier | load diode and copy | nfet_01v8_lvt 1/10 | 0.875 Ib |
| amplifier | zero diode; zero sink; reference sink | nfet_01v8_lvt 0.42/0.5; two 0.42/20 in series; 1.15/20 | 0.02 Ib; 0.12 Ib |
| amplifier | zero capacitor | MIM 80 by 80 (12.8 pF) | none |
| pfet mirror | diode and copy, low-voltage cascodes | pfet_01v8 60/0.5, cascodes 100/0.5 | Ib |
| nfet mirror | diode and four copies, low-voltage cascodes | nfet_01v8_lvt 2/4, cascodes 40/1 | Ib each |
| port 3 | delay capacitor on the cascode source | MIM 26.3 by 26.3 (1.4 pF) | none |
| logic | switches, inverters, gates | minimum static CMOS | none |

The follower draws 8.5 Ib in high-pass and all-pass at code 10, without the DAC's Ib into its bias diode.

## Results

The first table is from the schematic of the whole filter with port 3's earlier 1 pF delay, from `signoff sim` on
a copy of signoff/rakiq.toml that holds the new benches and rows, at code 10 unless stated. The follower bench
meters each port into the core's own node, and a second copy with no source capacitance gives the copy chain alone.

| Figure | tt | ss_cold | ff_hot | Target | Run |
|---|---|---|---|---|---|
| Port 1 and 2, phase at 100 kHz | -5.0, -5.1 deg | -5.2, -5.2 deg | -5.0, -5.1 deg | within 3 deg | follower |
| Port 3, phase at 100 kHz | -6.8 deg | -7.2 deg | -6.5 deg | within 3 deg | follower |
| Largest gain error at 100 kHz | 0.13 dB | 0.13 dB | 0.12 dB | 0.3 dB | follower |
| Largest gain error at 1 MHz | 0.12 dB | 0.18 dB | 0.45 dB | 0.5 dB | follower |
| Copy chain and port 3's delay at 1 MHz, largest | 0.28 dB | 0.36 dB | 0.12 dB | 0.5 dB | follower |
| Port 1 and 2 second harmonic at 0.46 Ib, 50 pF | 0.51% | 0.50% | 0.46% | 0.4% | follower |
| Port 3 second harmonic at 0.46 Ib, 50 pF | 1.33% | 1.38% | 1.15% | 0.4% | follower |
| Port 1 and 2 second harmonic, no source | 0.43% | 0.45% | 0.39% | 0.25% | follower |
| Port 3 second harmonic, no source | 1.24% | 1.33% | 1.08% | 0.25% | follower |
| Loop gain at 100 kHz, 50 pF | 10.0 | 10.0 | 9.8 | | loop |
| Phase margin, 50 pF, codes 1, 10, 31 | 67.8 deg | 66.5 deg | 71.6 deg | 45 deg | loop |
| Phase margin, no source, codes 1, 10, 31 | 67.9 deg | 64.4 deg | 64.1 deg | 45 deg | loop |
| Phase margin, 100 pF, codes 1, 10, 31 | 76.0 deg | 75.4 deg | 79.7 deg | 45 deg | loop |
| iin against vcm, no source | 0.50 mV | -0.54 mV | 1.82 mV | 5 mV | step |
| Functions meeting their template | 5 | 5 | 5 | 5 | functions |
| Filter power, worst function | 23.78 uW | | | 24 uW | power |
| Band-pass dynamic range | 41.4 dB | 39.4 dB | 42.2 dB | 38 dB | dynamic_range, amplitudes to 1.2 Ib |
| Band-stop notch depth | 36.6 dB | | | 30 dB | notch |
| Band-pass f0 and Q, no mismatch | 98.1 kHz, 1.014 | | | | bandpass |
| Power-up settling | 747 us | 867 us | 713 us | 2000 us | powerup |

The dynamic range comes from a copy of the dynamic_range deck whose amplitude list ran on to 0.85, 1.0 and 1.2
Ib, the list that the bench itself now uses. The margins are the smallest over
codes 1, 10 and 31. Scratch operating points (schematic, scripts not kept)
put iin within 4.1 mV of vcm at codes 1, 10 and 31 over the three corners. A scratch operating point at ss_cold,
code 31, with 0.46 Ib and -0.46 Ib of DC input (scratch script, not kept) leaves every analog device in saturation,
the least margins being 19 mV on the common gate and 19 mV on the tail source. The lower half of the zero sink's
stacked pair runs in triode, as the lower half of any stacked long device does.

### Extracted core

The second table is from `signoff sim` on a scratch copy of signoff/rakiq.toml,
with the capacitance-only extraction of the drawn core, the schematic of the other blocks and the 1.4 pF delay, at
code 10, no mismatch unless stated. The notch is from the notch bench, whose sweep is finer than the functions
bench's. The dynamic range is the bench as it stands.

| Figure | tt | ss_cold | ff_hot | Target | Run |
|---|---|---|---|---|---|
| Functions meeting their template | 5 | 5 | 5 | 5 | functions |
| All-pass ripple | 1.14 dB | 1.03 dB | 1.38 dB | 1.5 dB | functions |
| Band-stop level at 10 f0 | -0.22 dB | 0.17 dB | -0.84 dB | within 1 dB | functions |
| Band-stop notch depth | 34.4 dB | 38.6 dB | 27.8 dB | 30 dB | notch |
| Port 3, phase at 100 kHz | -7.5 deg | -8.0 deg | -7.1 deg | within 3 deg | follower |
| Largest gain error at 100 kHz | 0.14 dB | 0.14 dB | 0.13 dB | 0.3 dB | follower |
| Largest gain error at 1 MHz | 0.14 dB | 0.09 dB | 0.45 dB | 0.5 dB | follower |
| Copy chain and port 3's delay at 1 MHz, largest | 0.14 dB | 0.27 dB | 0.06 dB | 0.5 dB | follower |
| Port 3 second harmonic at 0.46 Ib, 50 pF | 1.63% | 1.71% | 1.42% | 0.4% | follower |
| Port 3 second harmonic, no source | 1.54% | 1.66% | 1.34% | 0.25% | follower |
| Phase margin, 50 pF, codes 1, 10, 31 | 67.8 deg | 66.4 deg | 71.6 deg | 45 deg | loop |
| Phase margin, no source, codes 1, 10, 31 | 67.9 deg | 64.4 deg | 64.1 deg | 45 deg | loop |
| Phase margin, 100 pF, codes 1, 10, 31 | 75.9 deg | 75.4 deg | 79.7 deg | 45 deg | loop |
| iin against vcm, no source | 0.50 mV | -0.54 mV | 1.82 mV | 5 mV | step |
| Filter power, worst function | 23.79 uW | | | 24 uW | power |
| Band-pass dynamic range | 40.4 dB | 38.4 dB | 41.9 dB | 38 dB | dynamic_range |

The bandpass bench with 30 mismatch samples at each corner puts f0 between 81.5 and 118.0 kHz and Q between 0.956
and 1.085 at 3 sigma, against 75 to 125 kHz and 0.85 to 1.15. Port 3 is off in band-pass, so its delay does not
enter this row.

Ports 1 and 2 read -5.0 to -5.2 degrees and 0.45% to 0.51% of second harmonic, as in the first table. With the
1 pF delay on the same extracted core the all-pass ripple was 1.29, 1.18 and 1.52 dB, the notch 33.0, 47.3 and
26.6 dB, port 3's phase -7.2 degrees and its second harmonic 1.38% at ss_cold (functions, notch and follower
benches).

### Present input sizes

Both tables above were run with a common gate of 1/0.15 and a damping triode of 3/0.6. At ff and 1.62 V that
follower fell 0.82 dB at 1 MHz, so the common gate is now 1.375/0.15 and the triode 1.5/0.6 (the design failures,
follower falling at 1.62 V). With these sizes the largest gain error at 1 MHz is 0.08, 0.43 and 0.20 dB at tt,
ss_cold and ff_hot, and the smallest phase margin with no source 61.6, 75.3 and 51.9 deg. The functions, power,
dynamic range, THD, core and band-pass rows stay met, and the notch reads 34.7, 38.9 and 28.2 dB
(`signoff sim signoff/rakiq.toml BENCH --corner C -j 1 --samples 0`, extracted core). Crossings of the corners, Attempts, gives every figure.

## Open points

The phase at 100 kHz misses by 2 degrees on ports 1 and 2, and by 5 degrees on port 3 with its delay. The loop
gain of 10 at f0 sets 3.5 degrees of it, and the on-chip input capacitance and the copy chain add 1.5 degrees. A
loop gain of 18 needs about twice the product of the common gate's and the pair's transconductance, which the power
row does not leave.

The second harmonic of ports 1 and 2 comes mostly from the pfet mirror's gate line (0.31% of the 0.43% with no
source, scratch transient on the pfet copy's current, tt). Running the whole 2 Ib through the pfet mirror brought
the ports to 0.35% with the source and 0.28% without, met the functions at every corner, and drew 25.25 uW at tt
(follower and power benches, schematic), so it was not kept. Port 3's delay capacitor sits on a node whose
resistance is 1/gm of a class-A device, and it adds about 0.8% of second harmonic to port 3 per picofarad. Without
it the all-pass ripple was 1.59 dB at tt against 1.5 dB (functions, schematic, before the final sizes).

On the extracted core the delay is a compromise between two templates at ff_hot. The filtered path lags port 3 by
7.5, 3.4 and 5.0 degrees at f0 at tt, ss_cold and ff_hot with 1 pF, so no single value matches every corner, and
each picofarad adds 1.6 degrees at f0 but takes about 1 dB off the band-stop at 10 f0 at ff_hot. The ss_cold
notch, nearly exact with 1 pF, loses depth as the delay grows, while the others gain. The runs below are scratch
runs on the extracted core (functions and notch benches, ff_hot where one corner is given).

| Port 3 delay | All-pass ripple, tt, ss_cold, ff_hot | Band-stop at 10 f0, ff_hot | Notch, tt, ss_cold, ff_hot |
|---|---|---|---|
| 0.5 pF on the cascode source | 1.48, 1.32, 1.70 dB | | 29.9, 27.0, 28.4 dB (functions sweep) |
| 1 pF on the cascode source | 1.29, 1.18, 1.52 dB | -0.49 dB | 33.0, 47.3, 26.6 dB |
| 1.25 pF on the cascode source | 1.20, 1.09, 1.43 dB | -0.69 dB | 34.2, 42.0, 27.4 dB |
| 1.4 pF on the cascode source | 1.14, 1.03, 1.38 dB | -0.84 dB | 34.4, 38.6, 27.8 dB |
| 1.5 pF on the cascode source | 1.10, 0.99, 1.34 dB | -0.94 dB | 34.3, 36.9, 28.0 dB |
| 1.75 pF on the cascode source | 1.00, 0.87, 1.25 dB | -1.21 dB | 33.3, 33.5, 28.4 dB |
| 2 pF on the cascode source | ff_hot 1.16 dB | -1.50 dB | |
| 3 pF on the cascode source | ff_hot 2.29 dB | -2.8 dB | |

The other places tried did worse at ff_hot (functions bench, extracted core). A 0.42/10 triode in the port-3
cascode's gate with 1 pF from gate to source and 2 pF on the source took the all-pass to -5.5 dB at 10 f0. A
0.42/10 or 0.42/20 triode in series with 2 pF left the high-pass at -3.2 and -2.3 dB at 10 f0. A 0.42/10 switch
into 0.3 pF on port 3's copy gate, which would add no second harmonic, gave the same phase at f0 as 1 pF on the
source but -1.16 dB at 10 f0 on the high-pass, since the cap also loads the gate line that every port shares. A
port-3 cascode of 10/1 or 4/1, for less second harmonic per degree, cost port 3 0.4 to 1.1 dB of gain at f0, as
the copy loses its drain room. A lag that holds its level to 10 f0 needs a second-order section or an all-pass
copy, and the power row leaves no current for either.

The small copies cost matching. A scratch run of 30 mismatch samples at tt (a scratch deck, not kept, schematic, the
follower with the DAC and the core, 50 pF source, 100 kHz) gives the figures below against the first cut's follower
in the same deck. The notch and all-pass templates were not run with samples.

| Sigma over 30 samples | This follower | First cut |
|---|---|---|
| Port 1 against port 2, gain at 100 kHz | 0.57 dB | 0.18 dB |
| Port 1 against port 3, gain at 100 kHz | 0.44 dB | 0.19 dB |
| Port 1 against the electrode current | 0.58 dB | 0.25 dB |
| Port 1 DC current | 67 nA | 29 nA |
| iin against vcm | 2.7 mV | 0.8 mV |

Copies of 2/4 halve the port-to-port spread (0.31 dB and 0.24 dB, same run) and add 0.08% of second harmonic, but
port 1 then reads -0.53 dB at 1 MHz at ff_hot and port 3's copy chain +0.63 dB at 1 MHz at ss_cold (scratch AC,
schematic), so they were not kept. The pair of 32/0.5 sets the spread of iin, whose 3 sigma of 8 mV exceeds the
5 mV that holds at the nominal point.

### Present copy and pair sizes

The port copies and their diode are 2/4 and the amplifier pair 64/0.5, for the matching budget (Matching, sections Enlargement and Sizes). With 10 fixed-seed samples at tt the functions bench passes all five templates in 7 samples, against 4 with 2/2 copies. The pair holds iin within -4.47 to +4.42 mV of vcm at 3 sigma over 30 samples at tt, and the damping triode is 3/0.6 to hold the loop's margin with no source at 47.1 degrees at ff_hot, code 31 (loop bench). The figures of the tables above were run before these sizes.

