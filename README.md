# Rakiq

Rakiq is a current-mode tunable biquad for the bio-impedance channel of a wearable body-composition chip, on
SKY130. One current-controlled current follower transconductance amplifier (CCFTA) and two grounded MIM capacitors
give low-pass, band-pass, high-pass, band-stop and all-pass responses. A 5-bit code tunes f0 from about 10 kHz to
over 200 kHz, and a test mode turns the filter into an oscillator at f0 with a comparator output, whose period a
counter reads as a 12-bit code (doc/counter.md). It runs from 1.62 to 1.98 V over 0 to 70 C.

```
              iref ──► DAC (5-bit, Ib = 0.26·code·iref) ──► ib1, ib2, vz, ibf, ibt, output bias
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

Every figure below comes from `signoff run` on signoff/rakiq.toml and signoff/rakiq_ccfta.toml (`make signoff`, part
of `make test`) on the present netlists, a run of 65 minutes on 8 cores with other simulations on the machine. In that run the CCFTA core is the capacitance-only extraction of its drawn layout and the follower, DAC
and test block are schematics, which is why signoff's table reads "on the schematic" for the whole-filter rows. The
corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, cap high) and ff_hot (1.98 V, 70 C, cap low). A range gives the
smallest and largest value over the three corners, and the mismatch rows give mean ± 3 sigma of 30 fixed-seed
samples (10 for the test-mode rows). Every transfer figure is referred to the electrode source's Norton current. The
model rows compare the Verilog-A model with the transistors (doc/model.md). The counter rows come from Icarus and the
OpenROAD flow, and the testmode_counter row from the counter co-simulated with the transistors; those three benches
run at one corner or at every corner as the rows say. The datasheet is [doc/datasheet.md](doc/datasheet.md).

| Row | Limit | Result | Status |
|---|---|---|---|
| Functions meeting their template, tt | 5 | 5 | met |
| Functions meeting their template, every corner | 5 | 5 | met |
| Functions meeting their template, 10 mismatch samples at each corner | 5 in every sample | 6, 4 and 7 of 10 samples at tt, ss_cold, ff_hot | missed |
| Band-pass f0 at code 1 | ≤ 20 kHz | 9.11 to 11.82 kHz | met |
| Band-pass f0 at code 31 | ≥ 200 kHz | 239.4 to 326.2 kHz | met |
| Band-pass f0 at code 10, with mismatch | 75 to 125 kHz | 80.8 to 115.0 kHz | met |
| Band-pass Q at code 10, with mismatch | 0.85 to 1.15 | 0.906 to 1.018 | met |
| Low-pass THD, 10 kHz at 0.3 Ib | ≤ 1% | 0.039 to 0.075% | met |
| Band-pass dynamic range | ≥ 38 dB | 40.57 to 41.57 dB | met |
| Filter-mode power, tt | ≤ 25 uW | 24.07 uW | met |
| Test-mode start from test enable | ≤ 50 periods | 0.97 to 3.07 | met |
| Test-mode frequency against band-pass f0 | ≤ 5% | 0.79 to 1.63% | met |
| Follower phase margin, 50 pF source, codes 1, 10, 31 | ≥ 45 deg | 61.1 to 62.6 deg | met |
| Model against transistors on band-pass f0 | ≤ 3% | 0.10 to 0.63% | met |
| Counter testbench failures (Icarus) | 0 | 0 | met |
| Counter testbench checks | ≥ 20 | 483 | met |
| Counter setup slack, slow and fast Liberty, 5% derate, routed | ≥ 0 ns | 39.642 ns | met |
| Counter hold slack, same | ≥ 0 ns | 0.173 ns | met |
| Counter routing violations after detailed route | 0 | 0 | met |
| Band-stop notch depth (stretch) | ≥ 30 dB | 29.1 to 40.3 dB without mismatch, 13.9 dB at 3 sigma of 30 samples at tt | missed |
| All-pass phase at f0 from the model (stretch) | ≤ 10 deg | 10.8 to 13.2 deg | missed |

Rows of the project's own:

| Row | Limit | Result | Status |
|---|---|---|---|
| Counter's code against the comparator's 8 periods, counter and transistors in one run | ±1 count | -0.32 to 0.50 counts (codes 839, 960, 735) | met |
| Gated clock pulses missing, extra or cut short, real-edged 10 MHz clock | 0 | 0 of 40 | met |
| Counter clock gate and tree root, filter-mode supply power | ≤ 0.5 uW | 0.096 to 0.352 uW | met |
| Power-up settling, codes 1, 10, 31 | ≤ 2000 us | 728 to 910 us | met |
| f0 span over 0 to 70 C, PTAT reference, tt | ≤ 2% | 1.82% | met |
| Core-alone second harmonic at 0.46 Ib | ≤ 0.65% | 0.18 to 0.63% | met |
| Test-mode start from a 1 nA kick | ≤ 50 periods | 1.5 to 2.1 | met |
| Test-mode frequency at code 1 and at code 31 | ≤ 5% | 1.07 to 2.17%, 0.18 to 0.54% | met |
| Test-mode frequency, 10 samples at tt | ≤ 5% | 0.25 to 2.32% | met |
| vcm pin signal per ampere, code 31, 300 kHz | ≤ 100 Ohm | 1.07 to 1.27 Ohm | met |
| Peak-gain change, iout from 0.2 to 1.4 V | ≤ 2% | 0.60 to 0.94% | met |
| Functions meeting their template, ss at 1.62 V, 70 C, cap high | 5 | 5 | met |
| Test-mode frequency at code 31, ss at 1.62 V, 70 C, cap high | ≤ 5% | 2.77% | met |
| Room by which z's test-mode swing passes vz, codes 1 and 31, at 1.62 and 1.98 V | ≥ 13 mV | 24.9 to 28.7 mV, 28.4 to 39.2 mV | met |
| Same room, 10 samples at code 31, ss_cold | ≥ 13 mV | 18.6 to 33.1 mV | met |
| Test-mode comparator's input offset, mean ± 3 sigma of 30 samples at tt | ±13 mV | -12.71 to +12.09 mV | met |
| Band-pass dynamic range, ff at 1.98 V, 0 C, cap low | ≥ 38 dB | 38.39 dB | met |
| Flipped-follower sensor margin, codes 1, 10, 31 | ≥ 45 deg | 48.6 to 52.1 deg | met |
| Least drain room in the core | ≥ 120 mV | 190 mV | met |
| z and zc copy gains | 0.9 to 1.1 | 0.980 to 0.983 | met |
| Transconductance z to f | 5 to 20 uS | 10.7 to 11.2 uS | met |
| Port gate switches' v_gs over v_th, code 31, each function | ≥ 160 mV | 177 to 679 mV | met |
| Follower phase at 100 kHz | ≤ 3 deg | 6.9 to 8.3 deg | missed |
| Follower gain at 100 kHz, at 1 MHz, copy chain at 1 MHz | ≤ 0.3, 0.5, 0.5 dB | 0.16, 0.40, 0.27 dB at most | met |
| Follower port second harmonic, 50 pF and no source | ≤ 0.4%, 0.25% | 1.81%, 1.73% at most (port 3) | missed |
| Follower margin, no source and 100 pF | ≥ 45 deg | 48.8 deg, 70.1 deg at least | met |
| iin against vcm | ±5 mV | -0.39 to 0.63 mV | met |
| iin against vcm, mean and 3 sigma of 30 samples at tt | ±5 mV | -4.49 to 4.39 mV | met |
| Low-pass gain, high-pass at f0/10 and at 10 f0, mean and 3 sigma of 30 samples at tt | ±1 dB, ≤ -30 dB, ±1 dB | -1.0047 to 0.98, -16.3, -1.04 to 1.93 dB | missed |
| Notch depth, band-stop at f0/10 and at 10 f0, same | ≥ 20 dB, ±1 dB, ±1 dB | 13.9, -1.37 to 1.12, -1.33 to 1.60 dB | missed |
| All-pass ripple, same | ≤ 1.5 dB | 1.89 dB | missed |
| rakiq_ccfta alone (signoff/rakiq_ccfta.toml): DRC, LVS, Rf at code 10 | 0 errors, match, 20 to 35 kOhm | clean, match, 23.0 to 24.3 kOhm | met |

The rows that are missed, and the stretch rows, are on signoff/pending with their analysis and attempts
(doc/matching.md, doc/open_rows.md, doc/follower.md, doc/model.md).

![The five responses at the 100 kHz code, tt, extracted core (made by make)](doc/functions.png)

![Layout of the CCFTA core, 106 by 327 um (made by make layout_plot)](doc/layout.png)

Everything that is missed or not built is on signoff/pending, which CI prints.

## Use

The project needs the tool `signoff` (the project's sign-off command, installed on the machine), ngspice, OpenVAF,
Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts under FLOW_HOME, and the SKY130 kit
under PDK_ROOT. Only a last line of `SIGNOFF PASS` means signed off;
`SIGNOFF OPEN` means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, simulates the five functions at the typical corner and plots them to doc/functions.png |
| `make test` | runs the measurement tests, builds the core's layout, runs `signoff run` on each configuration in signoff/, and prints signoff/pending. It takes about 20 minutes on 8 cores; the verdict is the last line of each `signoff run`, before the pending list |
| `make layout`, `make layout_plot` | builds build/layout/rakiq_ccfta.gds from layout/rakiq_ccfta.tcl, and its picture doc/layout.png |
| `make counter`, `make flow`, `make edges` | the counter's Icarus testbench, its OpenROAD flow in build/flow, and the comparator edges of its recorded case from the testmode_counter bench |
| `make rtl`, `make cells` | the counter compiled for ngspice's d_cosim, and the kit's clock-gate cells cut from its library for the clock_gate bench |
| `make testmode_clock` | the counter in the loop with a real-edged clock, once at tt (about 37 minutes of CPU; not part of CI) |
| `make q_budget` | the Q spread term by term (doc/q_budget.md) |
| `make matching` | the follower's and core's copy gains over 30 mismatch samples at tt, each term's mean and sigma (doc/matching.md) |
| `make function_distortion` | the 1%-THD input of every function at the three corners (datasheet, Distortion) |
| `make testmode_offset` | the test mode's frequency against band-pass f0 with 10 mismatch samples at ss_cold and ff_hot, and at code 31 at ss_cold |
| `make devices`, `make crossings`, `make grid`, `make range_crossings` | the device table of doc/devices.md, and the corner crossings, the supply and temperature grid and the band-pass range at each crossing of doc/crossings.md |
| `make model` | compiles the Verilog-A model model/rakiq.va with OpenVAF into build/model/rakiq.osdi |
| `make model_records`, `make model_spectrum` | the model's THD and dynamic range against amplitude at each corner, and its long spectrum (doc/model.md, doc/model_spectrum.png) |
| `make datasheet` | the runs, tables and plots of doc/datasheet.md (about 17 minutes with two simulations at a time; not part of CI) |
| `signoff sim signoff/rakiq.toml BENCH --corner tt` | one bench at one corner, while designing |

## Layout of the repository

| Path | Content |
|---|---|
| spice/ | the hand-written blocks: rakiq_follower, rakiq_ccfta, rakiq_dac, rakiq_test, and rakiq_top with the capacitors |
| benches/ | ngspice decks, one for each bench, rakiq_bench.spice with the source, reference, pin and load conventions, and counter/ with the counter's testbench |
| rakiq_meas/ | measurement scripts (f0, Q, templates, THD, noise, dynamic range, phase margin, oscillation) and the bench post scripts |
| tests/ | pytest tests of the measurement scripts, generated cases in tests/cases/, planted faults in tests/faults/ |
| signoff/ | rakiq.toml (the whole filter), rakiq_ccfta.toml (the drawn core alone), the locked limits (a copy of the shared lock), and the pending list |
| rtl/ | rakiq_counter.sv, the test mode's reciprocal counter |
| flow/ | the counter's OpenROAD flow: run.sh, its configuration, SDC and timing and power script |
| layout/ | rakiq_ccfta.tcl, the Magic script that draws the core from the kit's device generators, and png.py for its picture |
| model/ | rakiq.va, the Verilog-A model of the filter |
| doc/ | datasheet, follower note, device table, design review, dynamic-range attempts, design failures, corner crossings, model, open rows |
