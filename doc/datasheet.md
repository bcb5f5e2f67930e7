# Rakiq datasheet

Rakiq realises Iout = Iin3 - (s C2 Iin1 + gm Iin2)/D(s) with D(s) = s² Rf C1 C2 + s C2 + gm, where Iin1, Iin2 and
Iin3 are copies of the input current injected into f, z and the output. C1 (60.4 pF on f) and C2 (15.1 pF on z) are
16 and 4 units of one 3.78 pF MIM, so their ratio is set by count. The bias code sets Ib1 = code × 0.26 iref and
Ib2 = 7/6 Ib1, and every block takes its bias from these two. The performance table, with every row of the
specification, is in the README. The CCFTA core is drawn (doc/layout.png, 106 by 327 um, 34,600 um²), and every
figure of the whole filter is simulated with its capacitance-only extraction and the other blocks as schematics.
Every figure names its run. The Verilog-A model's figures are in their own section and say so.

## Ports of rakiq_top

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iin | current input | electrode current, held at vcm by the input follower (impedance under Input) |
| vcm | voltage input | channel common mode, 0.55 V, loads only the follower amplifier's gate |
| iref | current input | PTAT reference, 250 nA at 27 C, sunk by the DAC's diode at about 0.48 V |
| code[4:0] | static digital | bias code, f0 is 96.5 kHz at code 10 at tt (tuning bench) |
| fsel[2:0] | static digital | function select, table below |
| test_en | static digital | test mode |
| iout | current output | 5/6 Ib1 of bias plus Iout, into a diode-connected nfet_01v8 (W 2 um, L 1 um), 541 nA at code 10 at tt (under Output) |
| comp | digital output | comparator, z against vz, held low while test_en is low |

| fsel | Function | Port 1 (f) | Port 2 (z) | Port 3 (out) |
|---|---|---|---|---|
| 000 | low-pass, -1 at dc | off | Iin | off |
| 001 | band-pass, -1 at f0 | Iin | off | off |
| 010 | high-pass | Iin | Iin | Iin |
| 011 | band-stop | Iin | off | Iin |
| 100 | all-pass, -180 deg at f0 | 2 Iin | off | Iin |
| 101 to 111 | mute | off | off | off |

When test_en is high every port is muted and the test block's bias (ibt) is switched on. Code 0 turns every bias
off, and only the reference diode draws current.

## Operating conditions

| Quantity | Value |
|---|---|
| vdd | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| iref | PTAT, 250 nA at 27 C (227.5 nA at 0 C, 285.8 nA at 70 C) |
| vcm | 0.55 V |
| Electrode source | current source behind 1 MOhm in parallel with 50 pF, returned to the node that drives vcm |
| Load on iout | diode-connected nfet_01v8, W 2 um, L 1 um |

## Characteristics

The corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, cap high, iref 227.5 nA) and ff_hot (ff, 1.98 V,
70 C, cap low, iref 285.8 nA). Every transfer figure is Iout over the Norton current of the electrode source, never
over the current that reaches the pin. An amplitude given in Ib is a fraction of the nominal Ib1 of the code at that
corner (code × 0.26 iref, 0.65 uA at code 10 at tt).

Every figure in this section comes from `make datasheet`, with the CCFTA core as the capacitance-only extraction of
its layout and the follower, DAC and test block as schematics (extracted core). The target runs each bench at one
corner as `signoff sim -j 1 signoff/rakiq.toml BENCH --corner CORNER --samples 0 --out build/datasheet/BENCH.CORNER`,
and then `python3 -m rakiq_meas.datasheet build/datasheet doc`, which writes the tables to build/datasheet/tables.md
and the plots to doc/. The text above each table names its bench and corners. The runs are not part of CI, and
they use no mismatch samples.

### Tuning

Band-pass f0 and Q follow the code as below (tuning bench, every code from 1 to 31 at each corner). At tt f0 is
close to code × 10 kHz at low codes and falls 9.7% below it at code 31, while Q rises from 0.943 to 0.976.

| Code | Nominal (kHz) | f0 tt (kHz) | f0 ss_cold (kHz) | f0 ff_hot (kHz) | Q tt | Q ss_cold | Q ff_hot |
|---|---|---|---|---|---|---|---|
| 1 | 10 | 10.3 | 9.1 | 11.8 | 0.942 | 0.937 | 0.949 |
| 2 | 20 | 20.4 | 18.0 | 23.3 | 0.946 | 0.937 | 0.959 |
| 3 | 30 | 30.3 | 26.6 | 34.6 | 0.948 | 0.938 | 0.964 |
| 5 | 50 | 49.7 | 43.5 | 56.7 | 0.951 | 0.940 | 0.971 |
| 10 | 100 | 96.5 | 84.0 | 110.7 | 0.958 | 0.947 | 0.979 |
| 15 | 150 | 141.6 | 122.6 | 163.2 | 0.964 | 0.953 | 0.984 |
| 20 | 200 | 185.6 | 160.0 | 214.8 | 0.969 | 0.958 | 0.988 |
| 25 | 250 | 228.6 | 196.5 | 265.7 | 0.972 | 0.961 | 0.990 |
| 31 | 310 | 279.4 | 239.4 | 326.1 | 0.975 | 0.962 | 0.990 |

![Band-pass f0 and Q against code at tt, ss_cold and ff_hot, extracted core (tuning bench, make datasheet)](datasheet_tuning.png)

At code 10 and tt, f0 moves with temperature and supply as below (temperature bench, with iref scaled as PTAT from
250 nA at 27 C, and the bandpass bench run with `--at vdd=1.62,1.8,1.98`). The span over temperature is 1.82%, within the 2% of the project's own row f0_temperature_drift. Over the supply
range f0 moves by 2.9%.

| Condition | f0 (kHz) | Q |
|---|---|---|
| 0 C, 1.8 V, PTAT iref | 95.4 | 0.953 |
| 27 C, 1.8 V, PTAT iref | 96.5 | 0.958 |
| 70 C, 1.8 V, PTAT iref | 97.1 | 0.969 |
| 27 C, 1.62 V | 95.1 | 0.969 |
| 27 C, 1.8 V | 96.5 | 0.958 |
| 27 C, 1.98 V | 97.9 | 0.948 |

### Supply power

Power is the average supply current times vdd from 50 to 100 us of a transient with test_en low (power_modes bench
at tt, the power bench's method). It includes the reference current and the output bias that flows into the load
diode. Power scales with the code, because every bias is a multiple of Ib. Band-pass draws about as much as
high-pass and all-pass, because its follower chain runs at 2 Ib with the current that ports 2 and 3 leave idle.

| Function | fsel | Code 1 (uW) | Code 10 (uW) | Code 31 (uW) |
|---|---|---|---|---|
| low-pass | 000 | 2.56 | 21.67 | 66.12 |
| band-pass | 001 | 2.80 | 24.00 | 73.29 |
| high-pass | 010 | 2.80 | 24.05 | 73.45 |
| band-stop | 011 | 2.68 | 22.86 | 69.79 |
| all-pass | 100 | 2.79 | 24.07 | 73.54 |

| Case | fsel | test_en | Power (uW) |
|---|---|---|---|
| mute, code 10 | 101 | 0 | 20.48 |
| code 0 | 001 | 0 | 0.46 |
| test mode, code 10 | 001 | 1 | 27.77 |

At code 0 the supply delivers 255 nA, of which 250 nA is the reference current. The test-mode figure is averaged
over the same window, which opens 45 us after test_en rises.

### Input

The impedance of the iin pin is v(iin) over the current into the pin (input_impedance bench at tt, band-pass). It
falls roughly as 1/Ib with the code, because the follower's common gate and amplifier are biased from Ib.

| Frequency | Code 1 | Code 10 | Code 31 |
|---|---|---|---|
| 100 Hz | 4.75 kOhm, 17 deg | 466 Ohm, 3 deg | 162 Ohm, 1 deg |
| 1 kHz | 12.1 kOhm, 25 deg | 542 Ohm, 23 deg | 166 Ohm, 10 deg |
| 10 kHz | 14.7 kOhm, 4 deg | 1.55 kOhm, 23 deg | 348 Ohm, 37 deg |
| 100 kHz | 15.4 kOhm, 13 deg | 1.78 kOhm, 4 deg | 631 Ohm, 8 deg |
| 1 MHz | 35.2 kOhm, 22 deg | 1.98 kOhm, 21 deg | 646 Ohm, 11 deg |
| 10 MHz | 38.7 kOhm, -12 deg | 6.14 kOhm, 42 deg | 1.29 kOhm, 42 deg |

![Magnitude and phase of the impedance at iin, codes 1, 10 and 31, tt, extracted core (input_impedance bench, make datasheet)](datasheet_input.png)

At code 10 the pin receives a little less than the electrode current and lags it, more so as the frequency rises,
because the source's 50 pF takes the share that the input impedance leaves it. This share is why every transfer
figure is referred to the Norton current.

### Output

The output is a current into the load diode. Its bias, the level that it sets on the diode, the output impedance
with iout held at that level, and the band-pass peak-gain change with iout held from 0.2 to 1.4 V are given below
for band-pass at code 10 (output and compliance benches).

| Corner | Bias (nA) | Diode level (V) | abs(Zout) at 1 kHz | abs(Zout) at 100 kHz | abs(Zout) at 1 MHz | Peak-gain change, 0.2 to 1.4 V (%) |
|---|---|---|---|---|---|---|
| tt | 541 | 0.589 | 49.5 MOhm | 10.4 MOhm | 686 kOhm | 0.80 |
| ss_cold | 492 | 0.622 | 49 MOhm | 8.95 MOhm | 666 kOhm | 0.94 |
| ff_hot | 619 | 0.549 | 48.4 MOhm | 11.1 MOhm | 683 kOhm | 0.60 |

The bias current with iout held by a voltage source is below (output bench, dc sweep in 50 mV steps). It rises
below 0.2 V. Less than about 0.2 V below vdd the output leaves saturation and the current falls steeply (at tt it is
8% below its 1.4 V value at 1.65 V).

| Corner | 0.1 V | 0.2 V | 0.6 V | 1.0 V | 1.2 V | 1.4 V |
|---|---|---|---|---|---|---|
| tt | 592 nA | 564 nA | 541 nA | 533 nA | 529 nA | 525 nA |
| ss_cold | 547 nA | 521 nA | 493 nA | 484 nA | 480 nA | 475 nA |
| ff_hot | 669 nA | 637 nA | 618 nA | 610 nA | 606 nA | 602 nA |

The project's row iout_compliance, at most 2% at every corner, is met.

### Distortion

Low-pass THD (harmonics 2 to 9) for a 10 kHz tone at code 10 and tt, from a transient of the transistors with two
periods to settle and four coherent periods kept (distortion bench). The 1%-THD amplitude is 0.89 Ib peak, and the
distortion rises steeply above 0.8 Ib.

| Amplitude (Ib peak) | THD (%) | HD2 (%) | HD3 (%) | abs(Iout/Iin) |
|---|---|---|---|---|
| 0.10 | 0.019 | 0.019 | 0.00128 | 1.0016 |
| 0.20 | 0.0386 | 0.0382 | 0.00545 | 1.0016 |
| 0.30 | 0.0595 | 0.0579 | 0.0136 | 1.0015 |
| 0.45 | 0.0977 | 0.0898 | 0.038 | 1.0014 |
| 0.60 | 0.157 | 0.128 | 0.0891 | 1.0011 |
| 0.80 | 0.334 | 0.212 | 0.244 | 1.0005 |
| 0.90 | 1.11 | 0.571 | 0.651 | 0.9971 |
| 1.00 | 5.39 | 2.99 | 3.09 | 0.9790 |
| 1.20 | 11.6 | 8.3 | 6.79 | 0.9240 |

![Low-pass THD, HD2 and HD3 against amplitude, 10 kHz, code 10, tt, extracted core (distortion bench, make datasheet)](datasheet_distortion.png)

The 1%-THD input of each function, as a fraction of the nominal Ib at code 10, with the tone in that function's
passband (`make function_distortion`, extracted core, the three corners):

| Function | Tone | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| low-pass | 10 kHz | 0.87 | 0.90 | 0.86 |
| band-pass | 100 kHz | 0.73 | 0.71 | 0.71 |
| high-pass | 300 kHz | 0.13 | 0.12 | 0.15 |
| band-stop | 10 kHz | 0.84 | 0.76 | 0.85 |
| all-pass | 100 kHz | 0.16 | 0.15 | 0.11 |

The high-pass and all-pass take port 3's current straight to the output, and port 3's delay gives a second
harmonic that grows with the tone's frequency, so those functions reach 1% at 0.11 to 0.16 Ib. The band-stop at 10
kHz passes port 3 at a tenth of f0 and keeps most of the low-pass's range.

The dynamic range of the specification is a band-pass figure at f0 (dynamic_range bench), and it is in the README.

### Noise

The band-pass output noise at code 10 and tt comes from .noise, and the input-referred density is the output
density over abs(Iout/Iin) on the same frequency grid, so it is referred to the Norton current (noise bench). The
output noise integrated from 1 kHz to 1 MHz is 2.98 nA rms. The figures include the source model's 1 MOhm, which
alone gives 0.129 pA/rtHz at the input.

| Frequency | Output (pA/rtHz) | abs(Iout/Iin) | Input-referred (pA/rtHz) |
|---|---|---|---|
| 1 kHz | 2.08 | 0.0112 | 186 |
| 10 kHz | 1.67 | 0.112 | 14.9 |
| 30 kHz | 1.8 | 0.349 | 5.15 |
| 100 kHz | 4.14 | 1.01 | 4.08 |
| 300 kHz | 3.01 | 0.355 | 8.48 |
| 1 MHz | 2.79 | 0.105 | 26.4 |

![Output and input-referred noise density, band-pass, code 10, tt, extracted core (noise bench, make datasheet)](datasheet_noise.png)

The output density is nearly flat from 1 kHz to 1 MHz, with its peak at f0, so outside the passband the
input-referred density rises as the response falls.

### Start-up

After a supply ramp from 0 to vdd in 10 us, the band-pass filter settles onto its operating point in the times
below, counted from the end of the ramp (powerup bench, in `signoff run`). Settled means that iout stays within 2% of a copy powered
from the start, and f and z within 2 mV of theirs. Code 1, with the smallest bias currents, is the slowest.

| Corner | iout, code 1 (us) | iout, code 10 (us) | iout, code 31 (us) | Every node, every code (us) |
|---|---|---|---|---|
| tt | 773 | 183 | 73 | 773 |
| ss_cold | 910 | 129 | 75 | 910 |
| ff_hot | 728 | 204 | 77 | 728 |

At power-up the output current swings far beyond its settled value before the bias settles. The peak of iout
against its settled value, from the same runs (powerup bench, `signoff run`, extracted core):

| Corner | Code 1 | Code 10 | Code 31 |
|---|---|---|---|
| tt | 1.93 uA, 35.7 times | 8.42 uA, 15.6 times | 15.2 uA, 9.1 times |
| ss_cold | 1.78 uA, 36.2 times | 8.42 uA, 17.1 times | 14.1 uA, 9.2 times |
| ff_hot | 1.64 uA, 26.4 times | 7.84 uA, 12.7 times | 14.3 uA, 7.4 times |

A next stage that would saturate on such a swing must ignore iout for the settling times above. The output is
not held off inside the macro.

### Runs

The 22 runs of `make datasheet` took 69.5 CPU minutes, with two simulations at a time on a machine running other
simulations. The longest are the test-mode transients (524 to 636 s each), testmode_quiet (451 s), the power-up
transients (236 to 288 s) and the distortion sweep (470 s). The CPU time of every run is at the end of build/datasheet/tables.md.

| Bench | Corners | Deck |
|---|---|---|
| tuning | tt, ss_cold, ff_hot | benches/tuning.sp |
| temperature | tt | benches/temperature.sp |
| bandpass, `--at vdd=1.62,1.8,1.98` | tt | benches/bandpass.sp |
| power_modes | tt | benches/power_modes.sp |
| input_impedance | tt | benches/input_impedance.sp |
| output | tt, ss_cold, ff_hot | benches/output.sp |
| compliance | tt, ss_cold, ff_hot | benches/compliance.sp |
| distortion | tt | benches/distortion.sp |
| noise | tt | benches/noise.sp |
| powerup | tt, ss_cold, ff_hot | benches/powerup.sp |
| testmode | tt, ss_cold, ff_hot | benches/testmode.sp |
| testmode_quiet | tt | benches/testmode_quiet.sp |

The tuning, power_modes, input_impedance, output, distortion and noise benches have no rows, so signoff run
never simulates them. `signoff sim` exits 1 when a row is missed, so the target accepts the temperature run when
the row's figure has reached its values.csv.

## Test mode and trim

With test_en high the ports are muted, the test copy drives Q negative, and the filter oscillates near its
band-pass f0. The comparator's output (comp) goes to the counter, whose clock runs only while test_en is high.
The counter waits 64 comparator periods, then counts 10 MHz cycles over 8 periods. The test copy reads the core's
sensor nodes ahead of their gates' phase lead (tsn_drain and tsp_drain), as the zc copy does.

The comparator compares z with vz. A centring servo in the test block sets the sink that removes the test
copy's offset at f so that comp is high for half of each period, which centres z's swing on the comparator's own
threshold whatever the dc errors at f and the comparator's offset. It starts from its filter-mode state with the
sink near zero and settles within about ten periods (a scratch transient at code 31, ff_hot).

The oscillation runs 0.8 to 2.2% below band-pass f0 at codes 1 and 10 and 0.2 to 0.5% above it at code 31
(testmode, testmode_code1 and testmode_code31 benches in `signoff run`, extracted core). z's swing passes vz on its
nearer side by the room in the table (testmode_room_code1 and testmode_room_code31, `signoff run`), against the
comparator's input offset of -12.71 to +12.09 mV at 3 sigma (comparator bench, 30 samples at tt):

| Code | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | band-pass f0, oscillation | 10.35, 10.18 kHz | 9.11, 9.01 kHz | 11.82, 11.57 kHz |
| 1 | difference | -1.67% | -1.07% | -2.17% |
| 1 | z's room past vz at 1.62 and 1.98 V | 28.5, 28.7 mV | 24.9, 25.1 mV | 28.5, 26.4 mV |
| 10 | band-pass f0, oscillation | 96.53, 95.34 kHz | 83.97, 83.31 kHz | 110.71, 108.91 kHz |
| 10 | difference | -1.22% | -0.79% | -1.63% |
| 31 | band-pass f0, oscillation | 279.4, 281.0 kHz | 239.4, 239.8 kHz | 326.1, 327.4 kHz |
| 31 | difference | +0.54% | +0.18% | +0.39% |
| 31 | z's room past vz at 1.62 and 1.98 V | 32.9, 32.0 mV | 29.3, 28.4 mV | 39.2, 38.4 mV |
| 10 | start from test_en, periods | 1.02 | 0.97 | 3.07 |
| 10 | counter code, against the comparator's 8 periods | 839, -0.17 counts | 960, -0.32 counts | 735, +0.50 counts |
| 10 | done after test_en | 760 us | 869 us | 675 us |

Started from the test-mode operating point with a 1 nA kick, the oscillation takes 1.5 to 2.1 periods to settle
(testmode_quiet). With 10 mismatch samples at code 10 and tt the difference is 0.25 to 2.32% (testmode_samples in
`signoff run`), and with 10 samples at code 31 and ss_cold z's room is 18.6 to 33.1 mV (testmode_room_mismatch).
`make testmode_offset`, which repeats the code-10 samples at ss_cold and ff_hot and runs 10 samples at code 31 and
ss_cold, has not been run on the present test block. Scratch runs of the testmode_room_code1 deck at code 1 with
the ten draws that the netlist gave before its port gate switches became lvt devices gave 15.9 to 28.7 mV at ss,
1.98 V, 0 C and 16.5 to 35.6 mV at ff, 1.98 V, 70 C, cap high. In the counter bench, done rises 2 to 4 clock
cycles after the 73rd comparator rise (2.42, 2.62 and 2.72 cycles in testmode_counter).

A tester trims the bias code against f0 as follows:
1. Hold test_en low at power-up, or for at least one clock cycle (100 ns) before the first measurement.
2. Set the trial code (10 for the 100 kHz code) and run clk at 10 MHz. fsel has no effect in test mode.
3. Raise test_en and wait for done. A measurement takes the time to the first comparator rise, 64 periods of
   waiting and 8 of counting (about 0.75 ms at 100 kHz). done comes after 2^17 clock cycles (13.1 ms) at the
   latest.
4. Reject the part if timeout is set (no oscillation) or overflow is set (the frequency fell below 4.88 kHz during
   the measurement).
5. The test-mode frequency is 80 MHz / count with range low, and 20 MHz / count with range high. Divide it by one
   plus the difference of the table above at that code (about -1.2% at code 10 and +0.5% at code 31, at tt) to
   estimate f0.
6. f0 is not proportional to the code (at code 31 it is 7% under 3.1 times its code-10 value at tt). Measure at the
   estimated code and its neighbours, and keep the code whose corrected reading is nearest the target.
7. Lower test_en between measurements and at the end. The counter clears at once and its clock stops, and the
   filter returns to the function that fsel selects.

The error left after trim is half a code step (5% at code 10) plus the reading's error against f0, which the
samples above put within 2.4% at code 10 and tt (10 samples), before the correction of step 5. No run of the
present test block gives that error at code 31 with mismatch.

## Counter

The counter (rtl/rakiq_counter.sv) is synthesisable SystemVerilog, hardened by the kit's stock OpenROAD flow on
sky130hd (flow/run.sh), 100.8 by 100.8 um with 3920 um² of cells.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | 10 MHz clock, free-running in both modes |
| test_en | input | 1 | high for test mode; low clears the counter at once and stops its clock |
| comp | input | 1 | comparator output, asynchronous, synchronised inside |
| count | output | 12 | result, valid while done is high with timeout and overflow low, in a measurement started after test_en was low for at least 100 ns since power-up |
| range | output | 1 | the result was counted at a quarter of the clock rate |
| done | output | 1 | a result or a timeout is ready, held until test_en falls |
| overflow | output | 1 | the count at a quarter of the clock rate overflowed too, count reads 4095 |
| timeout | output | 1 | 2^17 clock cycles passed without a result |

| Comparator | count | range | Measurement time |
|---|---|---|---|
| 10 kHz | 2000 | 1 | 7.7 to 7.8 ms |
| 100 kHz | 800 | 0 | 720 to 730 us |
| 310 kHz | 258 | 0 | 232 to 236 us |

A code is exact to one count. The clear is released two clock cycles after test_en rises. test_en must be low at
power-up, or low for at least one clock cycle (100 ns) before the first measurement. With test_en high from
power-up the flip-flops keep whatever they held, and a stale or wrong code can show done high with timeout and
overflow low. done rises 2 to 3 clock cycles after the 73rd comparator rise that follows the release (64 periods of
waiting, then 8 counted), which the testbench and the testmode_counter bench check within 1 to 4 cycles. Timing of the routed block with a 100 ns
clock and a 5% derate, each corner in a session of its own (flow bench): setup slack 39.64 ns (slow) and
39.86 ns (fast), hold slack 0.41 ns (slow) and 0.17 ns (fast), 0 routing violations. The counter bench in
Icarus runs 483 checks with no failure, 24 of its runs starting from each state and from seeded random register
values set at time zero, and its recorded case replays the comparator edges of the testmode_counter
run at tt. doc/counter.md gives its operation and cases.

In filter mode the counter's clock stops at its gate. The gate's cells with the running 10 MHz clock draw 0.13 uW
at tt (0.10 to 0.35 uW over the corners, clock_gate bench), so the filter-mode total at tt is 24.07 + 0.13 =
24.20 uW against 25 uW. The clk pin presents about 12 fF, which costs the chip's clock driver 0.39 uW at 10 MHz.
OpenROAD's estimate for the routed counter in test mode at 100 kHz is 49.9 uW (doc/counter.md).

## Behavioural model

model/rakiq.va models the filter by its equations, with Rf, gm, the port and copy gains, the lags and the terminal
parasitics taken at each corner from block runs (doc/model.md). Against the transistors the model's band-pass f0 is
within 0.10%, 0.11% and 0.63% at tt, ss_cold and ff_hot (model bench in `signoff run`, row model_f0, 3%). The
model's all-pass phase at f0 is 12.6, 10.8 and 13.2 deg from -180 deg, which misses the specification's 10 deg
stretch row, as the transistors do (16.4 deg at tt on the netlist before the five-to-one loop). The model's records
of THD and dynamic range against amplitude (`make model_records`, present netlist) and its long spectrum are in
doc/model.md; they are figures of the model. The model's dynamic range is 40.7, 38.4 and 41.7 dB at tt, ss_cold
and ff_hot, 0.5 and 2.2 dB under the transistors' dynamic_range bench at tt and ss_cold and 0.2 dB over it at ff_hot.

## Pin limits and layout

| Pin | Limit |
|---|---|
| vdd | 1.62 to 1.98 V |
| vcm | 0.55 V from a source of 10 kOhm or less; 1.07 to 1.27 Ohm of signal per ampere of electrode current at 300 kHz, code 31 |
| iref | PTAT, 250 nA at 27 C, no DC through any source impedance |
| iin | electrode source of 1 MOhm and 0 to 100 pF; signal up to 0.11 Ib peak for 1% THD in every function (0.85 Ib in low-pass at 10 kHz), code 10 (Distortion) |
| iout | 0.2 V to about vdd - 0.2 V; the peak gain changes by at most 0.93% from 0.2 to 1.4 V |
| code, fsel, test_en | static CMOS levels, 0 and vdd |
| clk | 10 MHz CMOS clock, about 12 fF |
| comp | inverter output, loaded by the counter's input (25 fF in the benches) |

The CCFTA core is 106 by 327 um (34,600 um², doc/layout.png). The counter is 100.8 by 100.8 um with 3920 um² of
cells (flow bench). C1 and C2 are 20 units of 3.78 pF MIM (about 1,900 um² each, 38,000 um² in all), and the
follower, DAC and test block are not drawn yet, so their area is not given.

## Blocks

| Block | Cell | Design |
|---|---|---|
| Input follower | rakiq_follower | nfet common gate at 2 Ib on its own source in a deep n-well, with 1 Ib returned at its drain, regulated to vcm by a pfet pair at 1.95 Ib whose gain of about 18 is flat to a few MHz, low-voltage cascode mirrors (pfet then nfet, so no port inverts), unit and doubled copies cancelled by matched pfet sources, gate switches, static CMOS decoding, 7 pF on iin through a triode nfet that tracks Ib, 1.4 pF of delay on port 3 (doc/follower.md) |
| CCFTA core | rakiq_ccfta | translinear loop of an nfet_01v8_lvt and a pfet_01v8 diode fed by ib1, the pfet diode's gate and drain at vss, scaled five to one (nfet diode five times its follower, pfet follower five times its diode) so f0 holds with the PTAT reference; followers to f sensed by an nfet diode and a flipped-follower pfet near vdd; cascoded z and zc copies; nfet_01v8_lvt multi-tanh doublet on z against vz into f; vz from a two-diode replica; 3 pF from z to f; drawn in common centroid (layout/rakiq_ccfta.tcl) |
| Bias DAC | rakiq_dac | iref into four nfet units, 31 switched units in binary groups into one pfet diode, self-cascoded pfet quarter units for each output (ib1 6, ib2 7, ibf 6, ibt 6 switched by test_en, ibr 2, iob 5, against 6 in the diode) |
| Test block | rakiq_test | a copy of k (Ip2 - In2), k = 1.5 from the sensors' own 7.5/5 fingers and cascoded, clipped near 0.25 Ib, back into f; a centring servo, a charge pump driven by comp on one 3.78 pF unit and a pfet pair, that sets the sink removing the copy's offset so that comp is high for half of each period; a pair adding 0.3 Ib2 of gm in test mode only; a two-stage comparator with an inverter output |

## Design notes

Both pfets of the translinear loop share one n-well tied to y. The loop's nfet has its body on its source (deep
n-well). With these and the pfet units of 165/1.2, the two followers have the same slope at f near 30 C, so If
against v(f) is odd there. Rf reads 23.5, 24.3 and 23.0 kOhm at tt, ss_cold and ff_hot with the DAC's Ib1 at code 10 (ccfta_block
bench of signoff/rakiq_ccfta.toml, extracted core), about 31 mV / (2 Ib1) at tt rather than n UT / (2 Ib1).
The specification's expression Q = 0.5 √((Ib2/Ib1)(C1/C2)) assumes n UT / (2 Ib1), so Ib2 is set to 7/6 Ib1 to centre Q with C1/C2 = 4. This
departs from the specification's Ib1 = Ib2.

The sensors and mirrors of the core add a delay that, in weak inversion, scales as 1/Ib like every gm. The 4 pF
from z to f restores the damping that the delay removes, a triode nfet ahead of each sensor's gate gives the
zc copy and the test copy a phase lead over that delay, the test block's extra pair restores the gm that the
copy's delay takes from the test-mode frequency, and the 1.4 pF on port 3's cascode source gives the direct path the
same lag as the filtered one. Each is one fixed capacitor or ratio for every code.

## Schematic conventions

Every transistor carries junction areas for a single finger: ad = as = 0.29 W and pd = ps = 2 (W + 0.29), in um
and um². Every internal net carries a plain capacitor to vss as its wire load: 2 fF for a local net, 10 fF for a
net that spans a block (a gate line shared by four or more devices, a bias line), and 20 fF for a net between
blocks in rakiq_top. These capacitors model wiring, not devices, so they are not kit MIMs. The one that models a device is the follower's 20 fF from iin to vdd, the common gate's p-well against its deep n-well. The drawn core carries
none, because its extraction gives its wiring. Mismatch-critical devices are separate instances with no m=.
