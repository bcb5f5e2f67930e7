# Crossings of the corners

The three sign-off corners pair slow transistors with the cold end, low supply and high capacitance, and fast
transistors with the hot end, high supply and low capacitance. The crossings below pair them otherwise, to see
whether a block stops working between the corners. They are the corners of benches/crossings.toml, run with the
drawn core's capacitance-only extraction and the other blocks as schematics, once, outside CI. Slow and cold is the
ss_cold corner itself.

## Supply and temperature with each process

`make grid` runs the functions bench, the test mode at codes 1, 10 and 31 and the room by which z's test-mode
swing passes vz at codes 1 and 31 at each end of the supply and temperature ranges with typical, slow and fast
transistors (slow with high capacitance and resistance, fast with low, the PTAT reference at 227.5 nA at 0 C and
285.8 nA at 70 C). Every crossing holds all five templates, the test mode is within 5% of band-pass f0 at every
code, and the room is at least 24.9 mV against the comparator's 12.7 mV offset at 3 sigma. The figures are from one
run of `make grid` on the netlist before the port gate switches became nfet_01v8_lvt devices (the design
failures, port switch under its threshold); it was not run again.

| Crossing | Functions | High-pass, band-stop at 10 f0 | All-pass ripple | Notch | Band-pass f0, codes 1, 10, 31 | Test mode against f0, codes 1, 10, 31 | Start, codes 1, 10, 31 (periods) | z's room past vz, codes 1, 31 |
|---|---|---|---|---|---|---|---|---|
| tt, 1.62 V, 0 C | 5 | +0.52, +0.19 dB | 0.97 dB | 26.4 dB | 10.19, 93.9, 268.2 kHz | -1.53, -1.18, +0.53% | 1.0, 1.0, 2.7 | 25.5, 30.6 mV |
| tt, 1.62 V, 70 C | 5 | +0.40, +0.09 dB | 0.69 dB | 36.1 dB | 10.19, 95.9, 284.2 kHz | -1.15, -0.40, +2.19% | 1.0, 1.9, 4.5 | 32.3, 36.4 mV |
| tt, 1.98 V, 0 C | 5 | +0.56, +0.26 dB | 1.02 dB | 40.1 dB | 10.53, 96.8, 275.5 kHz | -2.11, -1.81, -0.56% | 2.2, 2.2, 3.4 | 25.7, 30.0 mV |
| tt, 1.98 V, 70 C | 5 | +0.38, +0.09 dB | 0.74 dB | 29.8 dB | 10.49, 98.4, 289.5 kHz | -1.78, -1.10, +0.92% | 2.2, 3.0, 4.7 | 31.9, 35.4 mV |
| ss, 1.62 V, 0 C | 5 | +0.67, +0.34 dB | 0.87 dB | 26.4 dB | 9.11, 84.0, 239.3 kHz | -1.08, -0.79, +0.20% | 1.0, 1.0, 2.7 | 24.9, 29.3 mV |
| ss, 1.62 V, 70 C | 5 | +0.42, +0.10 dB | 0.55 dB | 41.2 dB | 9.11, 85.8, 253.9 kHz | -0.72, +0.08, +2.79% | 0.9, 2.9, 4.5 | 31.0, 34.1 mV |
| ss, 1.98 V, 0 C | 5 | +0.70, +0.39 dB | 0.94 dB | 33.5 dB | 9.44, 86.7, 246.3 kHz | -1.59, -1.32, -0.08% | 2.2, 2.2, 2.1 | 25.1, 28.4 mV |
| ss, 1.98 V, 70 C | 5 | +0.41, +0.11 dB | 0.61 dB | 25.7 dB | 9.40, 88.1, 258.9 kHz | -1.39, -0.71, +1.37% | 1.1, 3.0, 4.6 | 30.1, 32.8 mV |
| ff, 1.62 V, 0 C | 5 | +0.23, -0.10 dB | 1.07 dB | 26.2 dB | 11.47, 105.6, 302.3 kHz | -2.02, -1.67, +0.10% | 1.1, 1.0, 3.7 | 25.9, 31.7 mV |
| ff, 1.62 V, 70 C | 5 | +0.28, -0.02 dB | 0.91 dB | 29.1 dB | 11.49, 107.8, 320.2 kHz | -1.63, -0.91, +1.56% | 1.1, 0.9, 4.6 | 28.5, 39.2 mV |
| ff, 1.98 V, 0 C | 5 | +0.27, -0.02 dB | 1.13 dB | 33.8 dB | 11.85, 109.0, 310.3 kHz | -2.75, -2.34, -1.06% | 2.2, 2.2, 3.4 | 26.1, 32.0 mV |
| ff, 1.98 V, 70 C | 5 | +0.25, -0.03 dB | 0.92 dB | 29.1 dB | 11.82, 110.7, 326.1 kHz | -2.17, -1.63, +0.39% | 2.2, 3.1, 4.4 | 26.3, 38.4 mV |

The test mode runs highest against f0 at code 31 and 70 C with 1.62 V, +2.79% with slow transistors, and lowest at
code 1 with fast transistors at 1.98 V and 0 C, -2.75%. The oscillation does not pass the follower, so these figures are the test block's and the core's own,
and the project's row osc_frequency_code31_slow_hot holds the slow case at every sign-off run.

The follower's amplifier pair drains into the common gate's gate, so its drain room is the pair's v_sg less the
common gate's v_gs. The pfet's v_sg falls as it warms, so the room is least at 70 C. The figures below are the
room at code 10 from scratch operating points (ngspice on a copy of the functions bench's deck, extracted core,
scripts not kept), for the follower as built and for the follower before its common gate was put on its own source
and lengthened (the design failures, follower losing its regulation when hot). Codes 1 and 31 are within 4 mV of
code 10. The kit's skewed fs models (the nfet_01v8_lvt threshold higher and the pfet_01v8 threshold lower than
typical) at 1.98 V and 70 C, a corner that no requirement names, give the least room of all. There the functions
bench holds all five templates (high-pass -0.01 dB and band-stop -0.31 dB at 10 f0, all-pass ripple 0.50 dB;
`signoff sim benches/crossings.toml functions --corner fs_1v98_70c --samples 0`, run before the test block's
centring servo) and the test mode reads -1.32% at code 10 and +1.09% at code 31 (`signoff sim benches/crossings.toml
testmode testmode_code31 --corner fs_1v98_70c --samples 0`). A scratch run of the same deck with the former follower
passed one template of five there.

As built, with the former follower in parentheses:

| Transistors | 1.62 V, 0 C | 1.62 V, 70 C | 1.98 V, 0 C | 1.98 V, 70 C |
|---|---|---|---|---|
| tt | 317 mV (178 mV) | 215 mV (93 mV) | 328 mV (206 mV) | 225 mV (119 mV) |
| ss | 302 mV (134 mV) | 201 mV (53 mV) | 314 mV (158 mV) | 211 mV (70 mV) |
| ff | 330 mV (228 mV) | 228 mV (148 mV) | 341 mV (263 mV) | 238 mV (181 mV) |
| fs | | | | 135 mV (31 mV) |

## Band-pass range at each crossing

The dynamic_range bench was run once at each crossing of supply and temperature, at slow and cold and fast and hot
with the other capacitance, at fast transistors with high capacitance at 0 C, and with the fs models at 1.98 V and
70 C (`make range_crossings`, which runs `signoff sim benches/crossings.toml dynamic_range` at those corners, code 10,
extracted core; the as-built column is from one `signoff sim` of that bench at those corners with the functions
bench beside it, on the netlist before the port gate switches became lvt devices, and the former column from the
same bench on the netlist before the band-pass bias; neither was run again). Before the
follower's band-pass bias (the design failures, band-pass range lost when cold) the same bench missed at four cold
crossings; with it the range holds at every one. The least is 38.39 dB at ff, 1.98 V, 0 C with low capacitance,
the corner that the row dynamic_range_fast_cold holds.

| Crossing | Before | As built |
|---|---|---|
| tt, 1.62 V, 0 C | 38.40 dB | 39.66 dB |
| tt, 1.62 V, 70 C | 42.13 dB | 41.87 dB |
| tt, 1.98 V, 0 C | 37.92 dB | 39.35 dB |
| tt, 1.98 V, 70 C | 42.29 dB | 42.09 dB |
| ss, 1.62 V, 0 C, cap high | 39.25 dB | 40.60 dB |
| ss, 1.62 V, 70 C, cap high | 42.54 dB | 42.25 dB |
| ss, 1.98 V, 0 C, cap high | 38.70 dB | 40.19 dB |
| ss, 1.98 V, 70 C, cap high | 42.85 dB | 42.63 dB |
| ff, 1.62 V, 0 C, cap low | 37.52 dB | 38.67 dB |
| ff, 1.62 V, 70 C, cap low | 41.65 dB | 41.44 dB |
| ff, 1.98 V, 0 C, cap low | 37.05 dB | 38.39 dB |
| ff, 1.98 V, 70 C, cap low | 41.69 dB | 41.57 dB |
| ss, 1.62 V, 0 C, cap low | 37.57 dB | 38.81 dB |
| ff, 1.98 V, 70 C, cap high | 42.89 dB | 42.67 dB |
| ff, 1.98 V, 0 C, cap high | 38.81 dB | 40.22 dB |
| fs, 1.98 V, 70 C | not run | 42.28 dB |

The range is lowest at 0 C with fast transistors, where the core's own second harmonic is large and adds to the
follower's. At 0 C the band-pass bias raises it by 1.1 to 1.5 dB; at 70 C it lowers it by 0.1 to 0.3 dB, because
the smaller follower term no longer cancels as much of the core's. The noise moves by less than 0.01 nA rms between
the two columns, so the change is in the 1%-THD input. The functions bench, run beside it, holds all five templates
at each of these corners.

## Other crossings

| Crossing | functions | Band-pass f0, Q | Test-mode error, start | Core HD2 at 0.46 Ib | Follower at 1 MHz, HD2 | Power-up settling |
|---|---|---|---|---|---|---|
| fast and hot at low supply (ff, 70 C, 1.62 V, cap low) | 5 (band-stop -0.71 dB at 10 f0) | 110.0 kHz, 1.057 | 0.87%, 2.1 periods | 0.45% | -0.44 dB, 1.39% | 626 us |
| slow and cold, low capacitance (ss, 0 C, 1.62 V, cap low) | 5 (band-stop +0.43 dB at 10 f0, all-pass ripple 1.47 dB) | 106.4 kHz, 1.058 | 1.99%, 1.2 periods | 0.51% | +0.61 dB, 1.53% | 738 us |
| fast and hot, high capacitance (ff, 70 C, 1.98 V, cap high) | 5 (band-stop -0.34 dB at 10 f0) | 90.2 kHz, 0.987 | 0.01%, 2.1 periods | 0.38% | -0.36 dB, 1.72% | 839 us |

None of this table is from the present follower. The functions and follower columns, and the band-pass of the
first row, are from a former follower (common gate 1.375/0.15, damping triode 1.5/0.6), each from
`signoff sim benches/crossings.toml BENCH --corner CROSSING -j 1 --samples 0`. The other columns are from
`make crossings` with the input sizes before that (1/0.15 and 3/0.6). The core's column at slow and cold with low
capacitance is from the core with its loop scaled five to one
(`signoff sim benches/crossings.toml core --corner ss_cold_cap_low -j 1 --samples 0`); the core's other
figures are from the former four-to-one loop. These crossings have not been rerun since, except the follower bench at slow and cold with low capacitance
(below); the grid above covers the same supplies and temperatures with the circuit before its port gate switches
became lvt devices.

One figure missed at these crossings with the former follower: at slow and cold with low capacitance its ports
peaked 0.61 dB at 1 MHz against 0.5 dB. The present follower still misses there, with 0.58 dB on port 3 and 0.55 dB
on port 1 (`signoff sim benches/crossings.toml follower --corner ss_cold_cap_low`, high-pass, extracted core, run
with the lvt port gate switches), and
it is listed on signoff/pending as crossing_slow_cap_low_follower.

## Follower at 1 MHz

With the former input sizes the follower's ports fell 0.82 dB at 1 MHz at fast and hot with 1.62 V, and 0.68 dB
with high capacitance, against 0.5 dB. The band-stop, which port 3 alone carries at 10 f0, then fell 1.17 dB at
the low supply against its 1 dB template. The figures below are from operating points and AC runs on copies of the
follower bench's deck (port 1, 50 pF source).

| Quantity at 1 MHz | ff, 1.98 V (ff_hot) | ff, 1.62 V | ss, 1.62 V, 0 C (ss_cold) |
|---|---|---|---|
| common gate drain room | 0.72 V | 0.36 V | 0.18 V |
| pair input device drain room | 0.187 V | 0.158 V | 0.145 V |
| amplifier gain, drive against iin | 17.2 | 15.8 | 17.5 |
| input impedance | 2.15 kOhm at 16 deg | 2.35 kOhm at 15 deg | 2.30 kOhm at 20 deg |
| pin against the Norton current | -0.39 dB | -0.72 dB | -0.18 dB |
| common gate against the pin (the damping branch's share) | -0.19 dB | -0.23 dB | +0.12 dB |

The common gate's drain sits one pfet v_sg under vdd, so at 1.62 V it keeps 0.36 V. Its short channel then
loses part of its drain-induced threshold drop, its v_gs grows by 26 mV, and the drive node rises with it. The
pair's input device, between the tail and the drive node, keeps 29 mV less, its output conductance grows by 18% and
the amplifier's gain falls by 8%. The input impedance is then 10% higher against the 3.2 kOhm of the 50 pF source,
and at fast and hot the damping branch (about 18 kOhm with 7 pF) takes a further 0.2 dB from the common gate. With
high capacitance the 7 pF and port 3's 1.4 pF grow, and port 3's copy chain reads -0.28 dB at 1 MHz. At ss_cold
the amplifier lags more, the input impedance is more inductive, and the same network peaks instead. Every gain
that lowers the input impedance raises the ss_cold peak nearly twice as fast as it lifts the low-supply droop, so
the mend combines a wider common gate with a damping triode of twice the resistance, which takes less from iin at
fast and hot and gives less peaking at ss_cold.

## Core second harmonic at slow and cold, low capacitance

The core's second harmonic comes mostly from the loop's quadratic term, because the pfet follower's slope is above
the nfet's when cold (the design failures, core second harmonic at ss_cold). It reads 0.61% at ss_cold and 0.66%
at ss, 0 C with low capacitance, where the capacitors are smaller by the same ratio and f0 rises from 85 to
106 kHz. The bias-side changes below moved it by 0.03% or less, and none brought it below 0.65%. The loop's
scaling, which sets how the followers' currents move against Ib1 as the slopes part, was then taken from four to
one to five to one for the f0 drift over temperature, and that brought the figure to 0.51% at this crossing.

## Attempts

Each attempt was made once with the figure named. Scratch runs are ngspice on a copy of the bench's own deck
(`build/crossings/.../run.sp` from the base run, extracted core, schematic blocks) with the block's lines edited,
and the same rakiq_meas post-processing; they were not kept. The base runs were
`signoff sim benches/crossings.toml follower --corner ff_hot_low_supply -j 1 --samples 0` (0.824 dB) and
`signoff sim benches/crossings.toml core --corner ss_cold_cap_low -j 1 --samples 0` (0.660%).

| Crossing | Attempt | Change | Figure at the crossing | Sign-off corners | Run | Result |
|---|---|---|---|---|---|---|
| fast, low supply and cap high | 1 | common gate 2/0.15, for 50 mV more drain on the pair | 0.397 dB at 1.62 V, 0.42 dB with cap high (scratch AC) | follower at 1 MHz 0.841 dB at ss_cold, 0.20 dB at ff_hot (scratch AC) | `signoff sim benches/crossings.toml follower --corner ff_hot_low_supply`, `signoff sim signoff/rakiq.toml follower --corner ss_cold`, both `-j 1 --samples 0`, on a scratch copy of the worktree | ss_cold peaks, not kept |
| fast, low supply and cap high | 2 | damping triode 1/0.6 with common gate 1.25/0.15 | 0.393 dB at 1.62 V, 0.27 dB with cap high (scratch AC) | no-source margin 45.4 deg at ff_hot, code 31 (was 64.1 deg); 50 pF, no source and 100 pF 63.3, 54.2, 73.6 deg at tt and 64.1, 71.9, 73.7 deg at ss_cold; follower at 1 MHz +0.35 dB at ss_cold (scratch AC) | `signoff sim benches/crossings.toml follower --corner ff_hot_low_supply`, `signoff sim signoff/rakiq.toml loop --corner C`, `-j 1 --samples 0` | 0.4 deg of margin, not kept |
| fast, low supply and cap high | 3 | damping triode 1.5/0.6 with common gate 1.375/0.15 | 0.444 dB at 1.62 V, 0.356 dB with cap high, band-stop -0.71 and -0.34 dB at 10 f0 | in the table below | `signoff sim benches/crossings.toml follower` and `functions` at both crossings, the sign-off benches below | kept |
| slow, cap low | 1 | ib1 decoupling in the DAC 15 pF and 20 pF (10 pF) | 0.660%, 0.682% | | scratch core deck | no change, not kept |
| slow, cap low | 2 | loop current ibr three quarters and one quarter (two) | 0.686%, 0.672% | | scratch core deck | worse, not kept |
| slow, cap low | 3 | ib2 eight quarters (seven), for a lower Q | 0.663%, f0 112.8 kHz | | scratch core deck | no change, not kept |

Scratch AC runs before the attempts showed the trade. Three zero-sink units in series (two) took the low-supply
crossing to +0.04 dB but ff_hot to +0.42 dB. Two-finger pair devices, which halve the drive node's junction, cut
the lag and with it the peaking, and left the low supply at -1.08 dB. A common gate of 1/0.3 read -1.30 dB.

The kept sizes give the figures below at the sign-off corners, each from
`signoff sim signoff/rakiq.toml BENCH --corner C -j 1 --samples 0`, extracted core and schematic blocks. The
figures before the change are those of the follower note (extracted core table).

| Figure | tt | ss_cold | ff_hot | Before, tt, ss_cold, ff_hot | Limit | Bench |
|---|---|---|---|---|---|---|
| Largest gain error at 1 MHz | 0.08 dB | 0.43 dB | 0.20 dB | 0.14, 0.09, 0.45 dB | 0.5 dB | follower |
| Largest gain error at 100 kHz | 0.14 dB | 0.14 dB | 0.13 dB | 0.14, 0.14, 0.13 dB | 0.3 dB | follower |
| Copy chain and port 3's delay at 1 MHz | 0.07 dB | 0.08 dB | 0.12 dB | 0.14, 0.27, 0.06 dB | 0.5 dB | follower |
| Port phase at 100 kHz, largest | 7.2 deg | 7.6 deg | 6.9 deg | 7.5, 8.0, 7.1 deg | 3 deg | follower |
| Port 3 second harmonic, 50 pF | 1.66% | 1.76% | 1.44% | 1.63, 1.71, 1.42% | 0.4% | follower |
| Port 3 second harmonic, no source | 1.54% | 1.67% | 1.34% | 1.54, 1.66, 1.34% | 0.25% | follower |
| Phase margin, 50 pF | 63.7 deg | 63.7 deg | 67.6 deg | 67.8, 66.4, 71.6 deg | 45 deg | loop |
| Phase margin, no source | 61.6 deg | 75.3 deg | 51.9 deg | 67.9, 64.4, 64.1 deg | 45 deg | loop |
| Phase margin, 100 pF | 73.3 deg | 72.6 deg | 77.5 deg | 75.9, 75.4, 79.7 deg | 45 deg | loop |
| Functions meeting their template | 5 | 5 | 5 | 5, 5, 5 | 5 | functions |
| Band-stop level at 10 f0 | -0.04 dB | 0.38 dB | -0.51 dB | -0.22, 0.17, -0.84 dB | within 1 dB | functions |
| All-pass ripple | 1.12 dB | 1.08 dB | 1.36 dB | 1.14, 1.03, 1.38 dB | 1.5 dB | functions |
| Band-stop notch depth | 34.7 dB | 38.9 dB | 28.2 dB | 34.4, 38.6, 27.8 dB | 30 dB, stretch | notch |
| Filter power, worst function | 23.80 uW | | | 23.79 uW | 25 uW, about 0.8 uW of it for the counter | power |
| Band-pass dynamic range | 40.4 dB | 38.3 dB | 42.0 dB | 40.4, 38.4, 41.9 dB | 38 dB | dynamic_range |
| Low-pass THD | 0.053% | 0.025% | 0.079% | | 1% | thd |
| Band-pass f0, Q | 98.1 kHz, 1.017 | 85.0 kHz, 1.010 | 113.0 kHz, 1.033 | | | bandpass |
| Core second harmonic | 0.23% | 0.61% | 0.41% | | 0.65% | core |

The no-source margin at ff_hot falls to 51.9 deg, at code 31, and the ss_cold dynamic range keeps 0.3 dB. Port 3's
second harmonic, already a listed miss, rises by up to 0.05% with the source, and the no-source figures do not move.

The same sizes move the slow, low-capacitance crossing from +0.28 to +0.61 dB at 1 MHz
(`signoff sim benches/crossings.toml follower --corner ss_cold_cap_low -j 1 --samples 0`). The smaller capacitors
there leave the input network with less damping, and it peaks as ss_cold does. Scratch AC runs of the same deck read
+0.28, +0.61, +0.35 and +0.51 dB there for the former sizes, the kept sizes, a 0.42/0.6 triode with the 1/0.15 common
gate, and a 1.5/0.6 triode with a 1.25/0.15 common gate. The 0.42/0.6 triode meets all four corners at 1 MHz in
scratch AC (+0.30 dB at ss_cold, -0.46 dB at the low supply), but the no-source margin at ff_hot fell with every
step in triode resistance (64.1, 57.0, 51.9 and 45.4 deg for 3, 2, 1.5 and 1 um, with common gates of 1 to 1.5 um, scratch and signoff loop
runs), so it
was not run further. None of the sizes tried meets every crossing with a no-source margin above 50 deg.
