# Rakiq datasheet

Rakiq realises Iout = Iin3 - (s C2 Iin1 + gm Iin2)/D(s) with D(s) = s² Rf C1 C2 + s C2 + gm, where Iin1, Iin2 and
Iin3 are copies of the input current injected into f, z and the output. C1 (60.4 pF on f) and C2 (15.1 pF on z) are
16 and 4 units of one 3.78 pF MIM, so their ratio is set by count. The bias code sets Ib1 = code × 0.26 iref and
Ib2 = 7/6 Ib1, and every block takes its bias from these two. The performance table, with every row of the
specification, is in the README. The CCFTA core is drawn (doc/layout.png, 104 by 296 um, 30,753 um²), and every
figure of the whole filter is simulated with its capacitance-only extraction and the other blocks as schematics.
No figure in this datasheet comes from the model, which is not built yet.

## Ports of rakiq_top

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iin | current input | electrode current, held at vcm by the input follower (impedance under Input) |
| vcm | voltage input | channel common mode, 0.55 V, loads only the follower amplifier's gate |
| iref | current input | PTAT reference, 250 nA at 27 C, sunk by the DAC's diode at about 0.48 V |
| code[4:0] | static digital | bias code, f0 is 98.1 kHz at code 10 at tt (bandpass bench) |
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
close to code × 10 kHz at low codes and falls 9.7% below it at code 31, while Q rises from 0.98 to 1.07.

| Code | Nominal (kHz) | f0 tt (kHz) | f0 ss_cold (kHz) | f0 ff_hot (kHz) | Q tt | Q ss_cold | Q ff_hot |
|---|---|---|---|---|---|---|---|
| 1 | 10 | 10.7 | 9.4 | 12.2 | 0.978 | 0.978 | 0.980 |
| 2 | 20 | 21.0 | 18.4 | 24.0 | 0.988 | 0.984 | 0.995 |
| 3 | 30 | 31.1 | 27.2 | 35.6 | 0.993 | 0.988 | 1.003 |
| 5 | 50 | 50.8 | 44.3 | 58.3 | 1.001 | 0.995 | 1.014 |
| 10 | 100 | 98.1 | 85.0 | 113.0 | 1.017 | 1.010 | 1.032 |
| 15 | 150 | 143.4 | 123.8 | 165.8 | 1.030 | 1.023 | 1.047 |
| 20 | 200 | 187.2 | 161.1 | 217.2 | 1.042 | 1.034 | 1.060 |
| 25 | 250 | 229.9 | 197.4 | 267.4 | 1.053 | 1.044 | 1.072 |
| 31 | 310 | 279.9 | 239.6 | 326.4 | 1.065 | 1.054 | 1.086 |

![Band-pass f0 and Q against code at tt, ss_cold and ff_hot, extracted core (tuning bench, make datasheet)](datasheet_tuning.png)

At code 10 and tt, f0 moves with temperature and supply as below (temperature bench, with iref scaled as PTAT from
250 nA at 27 C, and the bandpass bench run with `--at vdd=1.62,1.8,1.98`). The span over temperature is 2.58%,
which misses the 2% of the project's own row f0_temperature_drift; that row is on signoff/pending. Over the supply
range f0 moves by 3.0%.

| Condition | f0 (kHz) | Q |
|---|---|---|
| 0 C, 1.8 V | 96.6 | 1.015 |
| 27 C, 1.8 V | 98.1 | 1.017 |
| 70 C, 1.8 V | 99.1 | 1.025 |
| 27 C, 1.62 V | 96.5 | 1.029 |
| 27 C, 1.98 V | 99.5 | 1.005 |

### Supply power

Power is the average supply current times vdd from 50 to 100 us of a transient with test_en low (power_modes bench
at tt, the power bench's method). It includes the reference current and the output bias that flows into the load
diode. Power scales with the code, because every bias is a multiple of Ib.

| Function | fsel | Code 1 (uW) | Code 10 (uW) | Code 31 (uW) |
|---|---|---|---|---|
| low-pass | 000 | 2.54 | 21.39 | 65.14 |
| band-pass | 001 | 2.53 | 21.41 | 65.22 |
| high-pass | 010 | 2.78 | 23.77 | 72.45 |
| band-stop | 011 | 2.66 | 22.58 | 68.80 |
| all-pass | 100 | 2.77 | 23.79 | 72.53 |

| Case | fsel | test_en | Power (uW) |
|---|---|---|---|
| muted, code 10 | 101 | low | 20.20 |
| code 0 | 001 | low | 0.46 |
| test mode, code 10 | 001 | raised at 5 us | 25.97 |

At code 0 the supply delivers 255 nA, of which 250 nA is the reference current. The test-mode figure is averaged
over the same window, which opens 45 us after test_en rises.

### Input

The impedance of the iin pin is v(iin) over the current into the pin (input_impedance bench at tt, band-pass). It
falls roughly as 1/Ib with the code, because the follower's common gate and amplifier are biased from Ib.

| Frequency | Code 1 | Code 10 | Code 31 |
|---|---|---|---|
| 100 Hz | 7.44 kOhm, 14 deg | 776 Ohm, 2 deg | 279 Ohm, 1 deg |
| 1 kHz | 14.5 kOhm, 14 deg | 879 Ohm, 18 deg | 284 Ohm, 7 deg |
| 10 kHz | 15.7 kOhm, 2 deg | 1.89 kOhm, 14 deg | 507 Ohm, 27 deg |
| 100 kHz | 16.3 kOhm, 12 deg | 1.99 kOhm, 2 deg | 742 Ohm, 5 deg |
| 1 MHz | 30.8 kOhm, 12 deg | 2.2 kOhm, 18 deg | 740 Ohm, 9 deg |
| 10 MHz | 32.6 kOhm, -5 deg | 4.66 kOhm, 39 deg | 1.38 kOhm, 30 deg |

![Magnitude and phase of the impedance at iin, codes 1, 10 and 31, tt, extracted core (input_impedance bench, make datasheet)](datasheet_input.png)

At code 10 the pin receives 99.9% of the electrode current at 100 kHz, lagging by 3.6 deg, and 97.5% at 1 MHz,
lagging by 40 deg, because the source's 50 pF takes the rest (pin current over Norton current in the noise bench's
ac record). This share is why every transfer figure is referred to the Norton current.

### Output

The output is a current into the load diode. Its bias, the level that it sets on the diode, the output impedance
with iout held at that level, and the band-pass peak-gain change with iout held from 0.2 to 1.4 V are given below
for band-pass at code 10 (output and compliance benches).

| Corner | Bias (nA) | Diode level (V) | abs(Zout) at 1 kHz | abs(Zout) at 100 kHz | abs(Zout) at 1 MHz | Peak-gain change, 0.2 to 1.4 V (%) |
|---|---|---|---|---|---|---|
| tt | 541 | 0.589 | 49.6 MOhm | 11.3 MOhm | 729 kOhm | 0.81 |
| ss_cold | 492 | 0.622 | 49.1 MOhm | 9.53 MOhm | 705 kOhm | 0.94 |
| ff_hot | 619 | 0.549 | 48.4 MOhm | 11.9 MOhm | 732 kOhm | 0.60 |

The bias current with iout held by a voltage source is below (output bench, dc sweep in 50 mV steps). It rises
below 0.2 V. Less than about 0.2 V below vdd the output leaves saturation and the current falls steeply (at tt it is
8% below its 1.4 V value at 1.65 V).

| Corner | 0.1 V | 0.2 V | 0.6 V | 1.0 V | 1.2 V | 1.4 V |
|---|---|---|---|---|---|---|
| tt | 592 nA | 564 nA | 541 nA | 533 nA | 529 nA | 525 nA |
| ss_cold | 546 nA | 520 nA | 493 nA | 485 nA | 480 nA | 475 nA |
| ff_hot | 669 nA | 637 nA | 618 nA | 610 nA | 606 nA | 602 nA |

The project's row iout_compliance, at most 2% at every corner, is met.

### Distortion

Low-pass THD (harmonics 2 to 9) for a 10 kHz tone at code 10 and tt, from a transient of the transistors with two
periods to settle and four coherent periods kept (distortion bench). The 1%-THD amplitude is 0.89 Ib peak, and the
distortion rises steeply above 0.8 Ib.

| Amplitude (Ib peak) | THD (%) | HD2 (%) | HD3 (%) | abs(Iout/Iin) |
|---|---|---|---|---|
| 0.10 | 0.0169 | 0.0169 | 0.00116 | 1.0009 |
| 0.20 | 0.0344 | 0.034 | 0.00494 | 1.0009 |
| 0.30 | 0.0532 | 0.0518 | 0.0123 | 1.0008 |
| 0.45 | 0.0882 | 0.0809 | 0.0347 | 1.0007 |
| 0.60 | 0.144 | 0.117 | 0.0822 | 1.0004 |
| 0.80 | 0.315 | 0.199 | 0.23 | 0.9997 |
| 0.90 | 1.13 | 0.573 | 0.64 | 0.9963 |
| 1.00 | 5.42 | 3.01 | 3.09 | 0.9780 |
| 1.20 | 11.6 | 8.35 | 6.77 | 0.9231 |

![Low-pass THD, HD2 and HD3 against amplitude, 10 kHz, code 10, tt, extracted core (distortion bench, make datasheet)](datasheet_distortion.png)

The dynamic range of the specification is a band-pass figure at f0 (dynamic_range bench), and it is in the README.

### Noise

The band-pass output noise at code 10 and tt comes from .noise, and the input-referred density is the output
density over abs(Iout/Iin) on the same frequency grid, so it is referred to the Norton current (noise bench). The
output noise integrated from 1 kHz to 1 MHz is 2.89 nA rms. The figures include the source model's 1 MOhm, which
alone gives 0.129 pA/rtHz at the input.

| Frequency | Output (pA/rtHz) | abs(Iout/Iin) | Input-referred (pA/rtHz) |
|---|---|---|---|
| 1 kHz | 1.96 | 0.0105 | 186 |
| 10 kHz | 1.52 | 0.106 | 14.3 |
| 30 kHz | 1.61 | 0.33 | 4.87 |
| 100 kHz | 4.27 | 1.03 | 4.14 |
| 300 kHz | 3.04 | 0.342 | 8.9 |
| 1 MHz | 2.4 | 0.0838 | 28.7 |

![Output and input-referred noise density, band-pass, code 10, tt, extracted core (noise bench, make datasheet)](datasheet_noise.png)

The output density stays between 1.45 and 4.33 pA/rtHz from 1 kHz to 1 MHz, so outside the passband the
input-referred density rises as the response falls. Its least value is 3.80 pA/rtHz near 63 kHz.

### Start-up

After a supply ramp from 0 to vdd in 10 us, the band-pass filter settles onto its operating point in the times
below, counted from the end of the ramp (powerup bench). Settled means that iout stays within 2% of a copy powered
from the start, and f and z within 2 mV of theirs. Code 1, with the smallest bias currents, is the slowest.

| Corner | iout, code 1 (us) | iout, code 10 (us) | iout, code 31 (us) | Every node, every code (us) |
|---|---|---|---|---|
| tt | 747 | 206 | 69 | 747 |
| ss_cold | 871 | 196 | 70 | 871 |
| ff_hot | 710 | 151 | 73 | 710 |

When test_en rises at code 10, the comparator period settles within 2% for 8 periods in the number of f0 periods
given below, and the oscillation sits just below band-pass f0 (testmode bench). Started instead from the test-mode
operating point with a 1 nA kick, the oscillation takes 11.5 periods at tt and runs at 97.27 kHz, 0.81% from
band-pass f0 (testmode_quiet bench).

| Corner | Start (f0 periods) | Oscillation (kHz) | Band-pass f0 (kHz) | Difference (%) |
|---|---|---|---|---|
| tt | 0.15 | 97.27 | 98.06 | 0.81 |
| ss_cold | 1.16 | 84.14 | 84.99 | 1.01 |
| ff_hot | 2.16 | 111.93 | 113.01 | 0.96 |

### Runs

The 22 runs of `make datasheet` took 33.5 CPU minutes, and the target took 17 minutes with two simulations at a
time on a shared machine. The longest are the test-mode transients (195 to 218 s each), the power-up transients
(185 to 202 s) and the distortion sweep (218 s). The CPU time of every run is at the end of
build/datasheet/tables.md.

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
never simulates them. The temperature bench's row is missed, so `signoff sim` exits 1 on it, and the target
accepts that run when the row's figure has reached its values.csv.

## Test mode and counter

In test mode the filter oscillates at f0 and the comparator output comp toggles once per period (start-up and
frequency above). The reciprocal counter that is to read comp is not built yet, so the test procedure with its
codes is not written here.

## Behavioural model

The Verilog-A model and the figures that it is to give (the THD and dynamic-range records against amplitude, and the
all-pass phase at f0) are not built yet.

## Blocks

| Block | Cell | Design |
|---|---|---|
| Input follower | rakiq_follower | nfet common gate at 2 Ib with 1 Ib returned at its drain, regulated to vcm by a pfet pair at 1.75 Ib whose gain of about 20 is flat to a few MHz, low-voltage cascode mirrors (pfet then nfet, so no port inverts), unit and doubled copies cancelled by matched pfet sources, gate switches, static CMOS decoding, 7 pF on iin through a triode nfet that tracks Ib, 1.4 pF of delay on port 3 (doc/follower.md) |
| CCFTA core | rakiq_ccfta | translinear loop of an nfet_01v8_lvt and a pfet_01v8 diode fed by ib1, the pfet diode's gate and drain at vss, scaled four to one (nfet diode four times its follower, pfet follower four times its diode) so f0 holds with the PTAT reference; followers to f sensed by an nfet diode and a flipped-follower pfet near vdd; cascoded z and zc copies; nfet_01v8_lvt multi-tanh doublet on z against vz into f; vz from a two-diode replica; 3 pF from z to f; drawn in common centroid (layout/rakiq_ccfta.tcl) |
| Bias DAC | rakiq_dac | iref into four nfet units, 31 switched units in binary groups into one pfet diode, self-cascoded pfet quarter units for each output (ib1 6, ib2 7, ibf 6, ibt 6 switched by test_en, ibr 2, iob 5, against 6 in the diode) |
| Test block | rakiq_test | a copy of k (Ip2 - In2), k = 1.5 from the sensors' own 7.5/5 fingers and cascoded, clipped near 0.25 Ib, back into f; a pair adding 0.3 Ib2 of gm in test mode only; a two-stage comparator with an inverter output |

## Design notes

Both pfets of the translinear loop share one n-well tied to y. The loop's nfet has its body on its source (deep
n-well). With these and the pfet units of 165/1.2, the two followers have the same slope at f near 30 C, so If
against v(f) is odd there. Rf reads 25.0, 25.9 and 24.2 kOhm at tt, ss_cold and ff_hot with Ib1 = 2.5 iref (ccfta_block
bench of signoff/rakiq_ccfta.toml, extracted core), about 31 mV / (2 Ib1) at tt rather than n UT / (2 Ib1).
The specification's expression Q = 0.5 √((Ib2/Ib1)(C1/C2)) assumes n UT / (2 Ib1), so Ib2 is set to 7/6 Ib1 to centre Q with C1/C2 = 4. This
departs from the specification's Ib1 = Ib2.

The sensors and mirrors of the core add a delay that, in weak inversion, scales as 1/Ib like every gm. The 3 pF
from z to f restores the damping that the delay removes, the test block's extra pair restores the gm that the
copy's delay takes from the test-mode frequency, and the 1.4 pF on port 3's cascode source gives the direct path the
same lag as the filtered one. Each is one fixed capacitor or ratio for every code.

## Schematic conventions

Every transistor carries junction areas for a single finger: ad = as = 0.29 W and pd = ps = 2 (W + 0.29), in um
and um². Every internal net carries a plain capacitor to vss as its wire load: 2 fF for a local net, 10 fF for a
net that spans a block (a gate line shared by four or more devices, a bias line), and 20 fF for a net between
blocks in rakiq_top. These capacitors model wiring, not devices, so they are not kit MIMs. The drawn core carries
none, because its extraction gives its wiring. Mismatch-critical devices are separate instances with no m=.
