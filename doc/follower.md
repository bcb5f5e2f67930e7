# Input follower

The follower holds iin at vcm with a regulated common gate and copies the electrode current into the three ports of
the core. An nfet_01v8_lvt common gate of 2.75/0.3 carries 2 Ib from the input sink, and a pfet return source feeds
1 Ib of it at its drain, so the pfet mirror above still carries Ib minus the electrode current. A pfet pair at
1.95 Ib compares iin with vcm and drives the common gate's gate. A diode from the drive node into a 12.8 pF
capacitor sets the amplifier's gain to about 18 above 15 kHz, flat to a few MHz, so the source capacitance is the
loop's dominant pole and the loop gain is 10.5 to 11.7 at 100 kHz. A series triode and 7 pF on iin damp the loop
when no source capacitance is present. The pfet mirror feeds an nfet mirror with four copies, and each port pairs
an nfet copy with a pfet source that cancels its bias. In band-pass, where port 1 is the only port on, the return
source is off and port 1's second pfet source on, so the pfet mirror, the nfet diode and port 1's copy carry 2 Ib
less the electrode current (Band-pass bias). Port 3 carries a 1.4 pF delay on its cascode source, which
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
draws current. Port 1's second source is switched the same way, on in the all-pass and in the decoded band-pass
state (port 1 on, port 3 off). The return source is switched at its source by a pfet in series from vdd, off in
that band-pass state, so its gate stays on pbias with the port sources' gates.

An enabled copy's gate reaches the nfet mirror's gate line through a gate switch, an nfet_01v8_lvt of 0.42/0.35
with its gate at vdd. The line stands highest at code 31 in band-pass, where the chain runs at 2 Ib, and there the
switch keeps 177 mV of v_gs over its v_th with its body effect at ss_cold, 428 mV at tt and 679 mV at ff_hot
(port_switches bench, row port_switch_drive at 160 mV, `signoff run`); a regular-vt switch sits under its
threshold there. A longer lvt switch has more drive and puts more gate on the line, which lags the ports.

## Devices

| Group | Devices | Size (W/L, um) | Current at code 10 |
|---|---|---|---|
| bias | ibf diode, feed, input sink units | nfet_01v8_lvt 4/20 each | Ib, 0.5 Ib, 2 Ib |
| bias | pfet diode; return, tail, port sources | pfet_01v8 15/5; 30/5, 58.5/5, 30/5 | 0.5 Ib; Ib (none in band-pass), 1.95 Ib, Ib |
| bias | cascode feed into an nfet_01v8 4/20 diode | pfet_01v8 3.75/5 | 0.125 Ib |
| input | common gate, body on its source in a deep n-well | nfet_01v8_lvt 2.75/0.3 | 2 Ib |
| input | damping triode, capacitor | nfet_01v8 3.75/0.6, MIM 60 by 60 (7 pF) | none |
| amplifier | pair, own n-well at tail, two fingers | pfet_01v8 64/0.5 | 0.975 Ib each |
| amplifier | load diode and copy | nfet_01v8_lvt 1/10 | 0.875 Ib, 0.95 Ib |
| amplifier | zero diode; zero sink; reference sink | nfet_01v8_lvt 0.42/0.5; five 1.25/20 in series; 1.02/20 | 0.025 Ib; 0.1 Ib |
| amplifier | zero capacitor | MIM 80 by 80 (12.8 pF) | none |
| pfet mirror | diode and copy, low-voltage cascodes | pfet_01v8 60/0.5, cascodes 100/0.5 | Ib (2 Ib in band-pass) |
| nfet mirror | diode and four copies, low-voltage cascodes | nfet_01v8_lvt 2/4, cascodes 40/1 | Ib each (diode and port 1 2 Ib in band-pass) |
| port 3 | delay capacitor on the cascode source | MIM 26.3 by 26.3 (1.4 pF) | none |
| bias | return source's switch, in series at its source | pfet_01v8 20/0.15 | Ib (none in band-pass) |
| logic | port gate switches | nfet_01v8_lvt 0.42/0.35 | none |
| logic | source and off switches, inverters, gates | minimum static CMOS | none |

The follower draws 8.7 Ib in high-pass, all-pass and band-pass at code 10, without the DAC's Ib into its bias
diode.

## Band-pass bias

Each class-A copy carries its bias less the electrode current, and its gate line charges as dI over that current, so
its second harmonic goes as the current swing over the bias times the copy's lag; it is a dynamic term, and in the
follower bench's deck it falls from 0.50% at 100 kHz to 0.052% at 10 kHz with no source. The band-pass output adds
port 1's term to the core's own, which is least near 30 C and changes sign there, so when cold the two add. In band-
pass the chain therefore runs at 2 Ib: the return source is off, so the whole common-gate current passes the pfet
mirror, and port 1's second source cancels the 2 Ib bias of its single copy. Ports 2 and 3 are off in band-pass, and
their current pays for it: band-pass draws 24.00 uW at tt against the all-pass's 24.07 uW (power bench, extracted
core). The pfet mirror's v_sg rises with its current, and the common gate keeps 87 mV of drain room at ss_cold, code
31, in band-pass, against its v_dsat of 68 mV and 123 mV with the chain at Ib (scratch operating points on a copy of
the dynamic_range bench's deck). At ff, 1.98 V, 0 C and 0.5 Ib, port 1's current into f carries 0.24% of second
harmonic in band-pass against 0.64% with the chain at Ib, and the output 0.72% against 0.95% (scratch transients on
a copy of the dynamic_range bench's deck, extracted core). The other functions keep the chain at Ib, which the power
row requires, so the follower bench, which runs in high-pass, does not see it (Results).

## Drain room

The pair's input device drains into the common gate's gate, so its drain room is the pair's v_sg less the common
gate's v_gs. The pfet's v_sg falls as it warms while a slow nfet's v_gs stays high, so the room is least at 70 C. The
common gate therefore sits on its own source in a deep n-well, which removes its body effect, and is 0.3 um long,
since at the same W/L the lvt device's v_gs falls as its length grows (about 90 mV from 0.15 to 0.3 um at ss, 70 C).
Its W/L keeps the inversion level of a 1.375/0.15 device, whose gm follows the signal less than a
wider one's, so port 3's second harmonic does not rise. The pair keeps 201 mV at ss, 1.62 V, 70 C, and 135 mV with
the kit's fs models at 1.98 V, 70 C (Crossings of the corners, supply and temperature with each process). Its
p-well against the deep n-well adds about 20 fF on iin, which the schematic carries as a capacitor to vdd.

With that room the pair's output conductance stays well under the zero diode's, so the zero diode's current against
the pair's sets the amplifier's gain. The zero sink is five 1.25/20 units in series, wide enough to track the 4 um
bias units across process: it gives 0.025, 0.026 and 0.027 Ib at ss_cold, tt and ff_hot, and the gain reads 18.3,
18.3 and 18.7 (scratch operating points on a copy of the functions bench's deck, extracted core, scripts not kept).
The tail of 1.95 Ib gives the amplifier the bandwidth that the longer gate's capacitance takes, and the reference
sink of 1.02/20 centres iin on vcm.

## Results

The figures below are from `signoff run signoff/rakiq.toml` (`make signoff`) on the present netlists, with the
capacitance-only extraction of the drawn core, the schematic of the follower, DAC and test block, and no mismatch
unless stated. The follower bench meters each port into the core's own node, and a second copy with no source
capacitance gives the copy chain alone. Port 3 is the worst port in every row that names it.

| Figure | tt | ss_cold | ff_hot | Target | Bench |
|---|---|---|---|---|---|
| Ports 1 and 2, phase at 100 kHz | -5.1, -5.2 deg | -5.5, -5.6 deg | -4.8, -4.9 deg | within 3 deg | follower |
| Port 3, phase at 100 kHz | -7.6 deg | -8.3 deg | -6.9 deg | within 3 deg | follower |
| Largest gain error at 100 kHz | 0.16 dB | 0.16 dB | 0.15 dB | 0.3 dB | follower |
| Largest gain error at 1 MHz | 0.36 dB | 0.40 dB | 0.28 dB | 0.5 dB | follower |
| Copy chain and port 3's delay at 1 MHz, largest | 0.13 dB | 0.27 dB | 0.06 dB | 0.5 dB | follower |
| Ports 1 and 2 second harmonic at 0.46 Ib, 50 pF | 0.59% | 0.61% | 0.54% | 0.4% | follower |
| Port 3 second harmonic at 0.46 Ib, 50 pF | 1.70% | 1.81% | 1.49% | 0.4% | follower |
| Ports 1 and 2 second harmonic, no source | 0.50% | 0.53% | 0.45% | 0.25% | follower |
| Port 3 second harmonic, no source | 1.60% | 1.73% | 1.40% | 0.25% | follower |
| Loop gain at 100 kHz, 50 pF, code 10 | 11.1 | 10.5 | 11.7 | | loop |
| Phase margin, 50 pF, codes 1, 10, 31 | 61.1 deg | 62.0 deg | 62.6 deg | 45 deg | loop |
| Phase margin, no source, codes 1, 10, 31 | 55.4 deg | 63.5 deg | 48.8 deg | 45 deg | loop |
| Phase margin, 100 pF, codes 1, 10, 31 | 70.1 deg | 70.5 deg | 72.5 deg | 45 deg | loop |
| iin against vcm, no source | 0.09 mV | -0.39 mV | 0.63 mV | 5 mV | step |
| iin against vcm, mean and 3 sigma of 30 samples | -4.49 to +4.39 mV | | | 5 mV | input_level |
| Functions meeting their template | 5 | 5 | 5 | 5 | functions |
| All-pass ripple | 0.91 dB | 0.87 dB | 0.92 dB | 1.5 dB | functions |
| High-pass and band-stop at 10 f0 | +0.49, +0.19 dB | +0.67, +0.34 dB | +0.25, -0.03 dB | within 1 dB | functions |
| Band-stop notch depth | 40.3 dB | 35.9 dB | 29.1 dB | 30 dB, stretch | notch |
| Filter power, worst function | 24.07 uW | | | 25 uW | power |
| Band-pass dynamic range | 41.3 dB | 40.6 dB | 41.6 dB | 38 dB | dynamic_range |
| Power-up settling | 773 us | 910 us | 728 us | 2000 us | powerup |

The margins are the smallest over codes 1, 10 and 31. The follower bench runs in high-pass, where the chain stays
at Ib, so the band-pass bias does not reach these rows.

## Open points

The phase at 100 kHz misses by 2.6 degrees on ports 1 and 2, and by 5.3 degrees on port 3 with its delay, at
ss_cold. The division against the 50 pF source sets about 3.4 degrees of it (rin of 1.92 kOhm on the model card at
ss_cold before the band-pass bias, when its block runs had the chain at Ib), and the copy chain adds about 1.6
degrees (tau2 of 43.2 ns on the present card). A loop gain of 18
needs about twice the product of the common gate's and the pair's transconductance, which the power row does not
leave.

The second harmonic of ports 1 and 2 comes mostly from the pfet mirror's gate line (0.31% of the 0.43% with no
source, scratch transient on the pfet copy's current, tt). Running the whole 2 Ib through the pfet mirror in every
function brought the ports to 0.35% with the source and 0.28% without, met the functions at every corner, and drew
25.25 uW at tt (follower and power benches, schematic), so it is done only in band-pass (Band-pass bias). Port 3's
delay capacitor sits on a node whose resistance is 1/gm of a class-A device, and it adds about 0.8% of second
harmonic to port 3 per picofarad. Without it the all-pass ripple was 1.59 dB at tt against 1.5 dB (functions,
schematic, before the final sizes).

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

The port copies' and the pair's sizes come from the matching budget (Matching, sections Enlargement and Sizes),
which gives their spread over mismatch samples.
