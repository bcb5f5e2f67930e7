# Rakiq

Rakiq is a current-mode tunable biquad for the bio-impedance channel of a wearable body-composition chip, on
SKY130. One current-controlled current follower transconductance amplifier (CCFTA) and two grounded MIM capacitors
give low-pass, band-pass, high-pass, band-stop and all-pass responses. A 5-bit code tunes f0 from about 10 kHz to
over 200 kHz, and a test mode turns the filter into an oscillator at f0 with a comparator output, whose period a
counter is to read (the counter is not built yet). It runs from 1.62 to 1.98 V over 0 to 70 C.

```
              iref ──► DAC (5-bit, Ib = code·iref/4) ──► ib1, ib2, vz, ibf, ibt, output bias
                                                    │
 electrode ──► iin ─► input follower ─┬─ port 1 ──► f ──┬── C1 60 pF        ┌──► iout
 (1 MΩ ∥ 50 pF)      (fsel, test_en)  ├─ port 2 ──► z ──┼── C2 15 pF        │
                                      └─ port 3 ────────┼───────────────────┤
                                                        │                   │
                               CCFTA core: translinear f-stage (Rf = 1/(2 gm)),
                               z and zc copies of If, transconductor gm (z against vz)
                                                        │
                    test block: negative-damping copy into f, comparator z against vz ──► comp
```

## Results

Every figure below comes from `signoff run signoff/rakiq.toml` on the schematic (no layout is drawn yet), at the
corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, cap high) and ff_hot (1.98 V, 70 C, cap low). A range gives the
smallest and largest value over the three corners, and the mismatch rows give mean ± 3 sigma of 30 fixed-seed
samples.

| Row | Limit | Result | Status |
|---|---|---|---|
| Functions meeting their template, tt | 5 | 5 | met |
| Functions meeting their template, every corner | 5 | 5 | met |
| Band-pass f0 at code 1 | ≤ 20 kHz | 9.41 to 13.05 kHz | met |
| Band-pass f0 at code 31 | ≥ 200 kHz | 230.4 to 329.2 kHz | met |
| Band-pass f0 at code 10, with mismatch | 75 to 125 kHz | 77.07 to 122.18 kHz | met |
| Band-pass Q at code 10, with mismatch | 0.85 to 1.15 | 0.929 to 1.090 | met |
| Low-pass THD, 10 kHz at 0.3 Ib | ≤ 1% | 0.29 to 0.35% | met |
| Band-pass dynamic range | ≥ 38 dB | 33.75 to 35.76 dB | pending |
| Filter-mode power, tt | ≤ 25 uW | 22.1 uW | met |
| Test-mode start | ≤ 50 periods | 1.02 to 1.08 | met |
| Test-mode frequency against band-pass f0 | ≤ 5% | 0.24 to 1.32% | met |
| Follower phase margin, 50 pF source | ≥ 45 deg | 70.2 to 99.5 deg | met |
| Band-stop notch depth (stretch) | ≥ 30 dB | 32.3 to 35.8 dB | met |
| Model against transistors, all-pass phase (stretch), counter, flow | | not built | pending |

![The five responses at the 100 kHz code, tt, schematic (made by make)](doc/functions.png)

The list of what is not met or not built is signoff/pending, which CI prints.

## Use

The project needs the tool `signoff` (the project's sign-off command, installed on the machine), ngspice and the
SKY130 kit under PDK_ROOT. Only a last line of `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that every
failure is on the pending list.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, simulates the five functions at the typical corner and plots them to doc/functions.png |
| `make test` | runs the measurement tests, `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `signoff sim signoff/rakiq.toml BENCH --corner tt` | one bench at one corner, while designing |

## Layout of the repository

| Path | Content |
|---|---|
| spice/ | the hand-written blocks: rakiq_follower, rakiq_ccfta, rakiq_dac, rakiq_test, and rakiq_top with the capacitors |
| benches/ | ngspice decks, one for each bench, and rakiq_bench.spice with the source, reference, pin and load conventions |
| rakiq_meas/ | measurement scripts (f0, Q, templates, THD, noise, dynamic range, phase margin, oscillation) and the bench post scripts |
| tests/ | pytest tests of the measurement scripts, generated cases in tests/cases/, planted faults in tests/faults/ |
| signoff/ | rakiq.toml, the locked limits (a copy of the shared lock), and the pending list |
| doc/ | datasheet, device table, design review, dynamic-range attempts, design failures |
