# Rakiq datasheet

Rakiq realises Iout = Iin3 - (s C2 Iin1 + gm Iin2)/D(s) with D(s) = s² Rf C1 C2 + s C2 + gm, where Iin1, Iin2 and
Iin3 are copies of the input current injected into f, z and the output. C1 (60.4 pF on f) and C2 (15.1 pF on z) are
16 and 4 units of one 3.78 pF MIM, so their ratio is set by count. The bias code sets Ib1 = code × 0.26 iref and
Ib2 = 7/6 Ib1, and every block takes its bias from these two. The performance table is in the README. The CCFTA
core is drawn (doc/layout.png, 104 by 296 um, 30,753 um²), and every figure of the whole filter is simulated with
its capacitance-only extraction and the other blocks as schematics.

## Ports of rakiq_top

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iin | current input | electrode current, held at vcm by the input follower |
| vcm | voltage input | channel common mode, 0.55 V, loads only the follower amplifier's gate |
| iref | current input | PTAT reference, 250 nA at 27 C, sunk by the DAC's diode at about 0.48 V |
| code[4:0] | static digital | bias code, f0 is 98.1 kHz at code 10 at tt (bandpass bench) |
| fsel[2:0] | static digital | function select, table below |
| test_en | static digital | test mode |
| iout | current output | 5/6 Ib1 of bias plus Iout, into a diode-connected nfet_01v8 (W 2 um, L 1 um) |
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
