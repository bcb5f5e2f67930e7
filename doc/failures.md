# Design failures

Each entry gives what failed, the cause found, and the fix. Figures are from schematic runs with `signoff sim` or
`signoff run` on signoff/rakiq.toml unless stated.

## Band-pass Q of 1.24 and peak gain of 1.2 at the first cut
The core alone, with ideal bias currents, gave Q = 1.24 and a band-pass peak of 1.21 at tt, and Q = 1.01 when both
capacitors were made ten times larger. The mirrors and sensors of the f-stage add a delay of a few degrees at f0,
and that delay takes damping out of the loop. Halving the mirror areas helped by a few percent only. The fix is a
2.5 pF MIM from z to f, which adds the lost damping back. Both the delay and 1/gm scale with Ib in weak inversion,
so one capacitor serves every code (band-pass peak 0.98 to 1.04 over codes 1, 10 and 31 in the core run).

## Notch of 17.6 dB and band-stop missing its template
The same excess phase left the band-pass peak gain 8% high, so Iin3 - H_bp did not cancel at f0. The z-to-f
capacitor fixed most of it. The rest came from port 3, which reaches the output directly while the filtered current
passes the sensors: a 1 pF MIM on port 3's cascode source gives it a matching lag. The notch was 33.5 to 38.6 dB after this change and is 32.3 to 35.8 dB in the final run.

## All-pass ripple of 1.53 to 1.62 dB at ff_hot
The all-pass magnitude rose above its 1.5 dB template at 1.5 to 3 f0, where the band-pass contribution lagged the
direct path of port 3. The port-3 lag above fixed it (1.0 to 1.24 dB at the three corners, in the run that
followed).

## High-pass and all-pass templates at 10 f0
The first templates asked for the high-pass phase within 20 degrees of 0 at 10 f0 and an all-pass phase drop of
360 degrees from f0/10 to 10 f0. The follower alone lags about 10 degrees at f0 and about 100 degrees at 10 f0 on
the schematic, so these checks measured the follower's bandwidth, which has no limit in the specification, rather
than the function. The templates now hold the phase against the ideal response at 3 f0 (45 degrees, so a wrong
sign, 180 degrees away, still fails), the all-pass phase at f0 within 30 degrees, and the magnitude at 10 f0 as
before. This was a change of measurement, made before any template had passed, and it is recorded here because it
made the functions figure pass.

## Test-mode oscillator that did not start
The first negative-damping copy subtracted fixed bias currents (k Ib1 less 0.15 Ib) from k Ip2 and k In2 on each
side. The narrow bias devices ran 16 to 50% off their ratios, both sides sat clipped, and the small-signal gain was
below 1. The copy now forms k (Ip2 - In2) at one node with a 0.3 Ib offset. That offset is exact at dc, because the
z integrator holds If at 0, and the clipping window no longer depends on bias ratios.

## Test-mode frequency 9 to 10% below f0
The copy reaches f through the sensors' delay, which acts as extra capacitance on f. A small pair in the test
block, biased only in test mode, adds 0.3 Ib2 worth of gm and pulls the frequency back (0.24 to 1.32% error in the final run).

## Filter-mode power of 24.8 uW at tt
The first integration drew 24.8 uW against 25 uW. The replica current (ibr) was halved, the flipped-follower loop
current with it, and the DAC's ratios were set so that Ib1 = code × iref/4 and Ib2 = 7/6 Ib1. Power was then 21.3 uW, and 22.1 uW once the transconductor became a doublet.

## Second harmonic of 1.75% at 0.2 Ib in the band-pass
The 1%-THD input was below 0.2 Ib, so the dynamic range came out at 27 to 28 dB. Two sources were found. The pin
current already carried 0.75% second harmonic (the class-A common-gate input through the 50 pF source), and the core
added 0.9%. In the core, v(f) against If had a quadratic term of 0.048 per Ib, because the loop's pfet follower,
with its well on its source, had an effective slope of 46.7 mV against 35.7 mV for the nfet. Tying the pfet
follower's well to y (the loop's own dc level) brings its slope to 36.7 mV and the quadratic term to 0.009 per Ib,
and the core's second harmonic fell to 0.32%. The follower's part is still open (see doc/dynamic_range.md).

## Operating point lost in a scratch bench
A scratch test with a stand-in follower left the follower's loop nodes floating. ngspice fell back to a transient
operating point from zero volts and the filter came up with every bias off, silently. The stand-in now ties every
port, and the benches take idle currents from transients.

## Follower lag of 12 deg at f0 and 3% second harmonic on its ports
The follower's class-A mirrors had gate lines of about 1 pF with poles near 1 to 2 MHz at the 100 kHz code. They
lagged 12 degrees at f0, and the gate-charging current, which goes as dI/(Ib - Iin), put 1.9% second harmonic on
the ports at 0.35 Ib with no source at all. The copies were made small (30 and 37.5 um2) so the poles sit at 3 and
6 MHz. The faster mirrors then showed a 2.2 dB peak near 1 MHz from the input capacitor against the rising input
impedance, and a triode nfet in series with the input capacitor, its gate on the amplifier's tail so that its
resistance tracks Ib, damps it.

## Transfer figures divided by the pin current
Every AC bench divided the output current by the current that reached the iin pin. That current has already lost
the share that the source's 50 pF takes, and the share grows with frequency and with the follower's input
impedance, so the benches hid the follower's lag. The decks now meter the source's Norton current with a 0 V
source in series with isig, and write the output, source and pin currents in that order. rakiq_meas refuses a
record whose columns are not named so and divides by the source. The templates, tolerances and frequency points
were not changed. On the corrected benches (`signoff run`, schematic) the functions figure fell from 5 to 1 at tt
and to 1 to 2 over the corners: the band-pass phase at f0 reads -200.1 deg, high-pass and band-stop are 7.2 dB low
at 10 f0 and the all-pass departs 7 dB from flat. The notch fell from 32.3 to 35.8 dB to 26.5 to 29.4 dB.

## Reference pin fed 5% more than iref
The fixture's 100 MOhm output impedance of the reference source returned to vdd, so about 12 nA of dc flowed
through it into the iref pin on top of {iref}. It now returns through a dc block, and the bandpass bench prints the
current delivered into the pin (iref_pin_na, 250.0 nA at tt). Band-pass f0 at tt fell from 97.3 to 92.7 kHz
(`signoff sim ... bandpass`, schematic), and the 30-sample f0 at ss_cold from 77.1 to 73.8 kHz, below the 75 kHz
limit.

## Band-pass f0 rising 8% from 0 to 70 C with the PTAT reference
With iref scaled as T/300.15 K, band-pass f0 at code 10 read 89.4, 92.7 and 96.5 kHz at 0, 27 and 70 C (the
`temperature` bench, tt, schematic). The core alone with ideal PTAT bias showed the cause: Rf fell 12% over the
range while gm rose 3%. The nfet_01v8_lvt follower's slope stays near 1.39 UT, but the pfet_01v8 follower's falls
from 1.51 to 1.25 UT between 0 and 70 C at every process corner, so the loop's slope is not n UT. The fix scales
the loop: the nfet diode is four units of the nfet follower and the pfet follower four units of the pfet diode.
The followers' quiescent current is then Ib1 times 4 to the power (n_p - n_n)/(n_p + n_n), which falls with
temperature as the pfet's slope does, and Rf holds. The `temperature` figure went to 1.6% (largest departure from
27 C, 96.3, 97.8 and 99.0 kHz), against 4.1% before. Three units gave a span of 2.7%.

## Core second harmonic of 0.96% at ss_cold
The core alone (`core` bench, ideal port current into f at f0, 0.46 Ib) gave 1.01% at ss_cold, 0.66% at tt and
0.57% at ff_hot. Most of it is the loop's quadratic term from unequal follower slopes: the pfet's slope is above the
nfet's when cold and below it when hot, so the sign of the term turns over near the temperature where they match.
The first cut matched them above 70 C. The pfet's size sets the crossing: 165/1.2 units put it near 30 C, where
300/0.5 units with the four-to-one loop had left it below 0 C (0.73% at ss_cold, 1.43% at ff_hot). The ib1 line,
which is the nfet follower's gate, moved with f through that gate and through the pfet follower's well, and a
10 pF MIM from ib1 to vss in the DAC holds it. With both the core gives 0.19% at tt, 0.52% at ss_cold and 0.57% at
ff_hot. Sensor areas from 25 to 225 um2 and the z-to-f capacitor moved the figure by 0.15% or less.

## Band-pass f0 spread of 7.4% at 3 sigma
The first 30-sample run after the loop change gave sigma 2.0 kHz on 82 kHz at ss_cold. Enlarging one group of
devices at a time showed the transconductor's pair as the largest share: in the multi-tanh doublet an offset in
either pair moves gm to first order, where a plain pair moves it to second order. Its devices went from 40/1 and
10/1 to 60/1.5 and 15/1.5, the tails from 30/5 to 60/10, the nfet sensor and copies from 15/5 to 30/5 and the DAC's
nmos units from 2/20 to 4/20. Sigma is now 1.2 to 1.4 kHz. Larger nfet sensors (60/10) cut it further but slowed
the sensor pole and raised Q to 1.23, and 3.3 times the DAC's pmos area changed nothing.

## Q of 1.06 from the pfet follower's drain junctions
Four pfet follower units of 300/1.4 put their drain junctions on tsn, the nfet sensor's node, and slowed it; Q at tt
went from 1.00 to 1.06. Units of 165 um width keep Q at 1.00 to 1.04 over the corners. The z-to-f capacitor is
3 pF, raised from 2.5 pF for the larger pair.

## Output gain moving 7% with the iout voltage
Between 0.2 and 1.4 V on iout the band-pass peak gain moved 7.3% at ss_cold (`compliance` bench). The zc copy's
nfet side drained straight into out, and its long device still has a few volts of Early voltage. A cascode with its
gate on vz now holds the copy's drain at the sensor's level, and the change is 0.6 to 0.9%. Below 0.4 V the
cascode leaves saturation and the gain falls by 1%.

## Operating point lost at ss_cold with the reference-line filter
A single nfet_01v8 of 0.42/20 between pg and the filtered line left the operating point unsolvable at ss_cold (gmin
and source stepping both failed), and three of them in series did too. Five links of 1/10 in series converge at
every corner and still give about 0.5 MOhm with the 10 pF capacitor.

## Departures from the block descriptions
| Block | Specification or plan | Built | Reason |
|---|---|---|---|
| f-stage | MTL diode and follower of equal size | nfet diode four units of the nfet follower, pfet follower four units of the pfet diode | holds Rf against the pfet's falling slope, so f0 holds with the PTAT reference |
| Transconductor | cascoded x output | x not cascoded | its output conductance is 0.5% of 1/Rf (tt and ff_hot, core with ideal bias), and a cascode on the pair's drains biased from vz would leave about 0.1 V across the pair at ff_hot, judged from the node levels |
| z and zc copies | cascoded | both sides cascoded, the nfet cascodes on vz | the zc nfet cascode was added for the compliance row |
| DAC | I_LSB about iref/4 | I_LSB = 0.26 iref | the reference units are 3.846 um wide, which centres f0 in its window |
| DAC | no filtering | pg filtered to the output units, ib1 decoupled by 10 pF | the reference chain gave 18% of the output noise |

## Follower loop latched with a cascode on the amplifier's output
A pfet cascode between the pair's input-side drain and the drive node, with its gate a diode drop below the tail,
left the pair with no drain room at tt, and the operating point settled with iin at 0.07 V and the drive node at
ground (scratch operating point, schematic). The second follower has no cascode there. Its drive node is kept small
instead, with a 1/0.15 common gate and a 32/0.5 pair.

## Follower common gate in triode at ss_cold
A pfet mirror of 10/1 needed 1.04 V of source-gate voltage at ss_cold, which left the common gate 30 mV of drain
room at code 10 and cut the loop gain at 100 kHz from 12 to 3 (scratch AC, schematic). The mirror is 60/0.5, and
the common gate keeps 19 mV over its saturation voltage at ss_cold, code 31, with -0.46 Ib of input.

## Follower regulation lost at ff_hot, code 31
Load devices of 0.42/20 under a 2 Ib tail needed 1.44 V at ff_hot, code 31, which took the pair's reference side out
of saturation, and iin sat 106 mV above vcm (scratch operating point, schematic). Loads of 1/10 sit at 0.86 V there.

## Follower port offset from a stacked bias feed
Halving the pfet bias branch with two 4/20 units in series left the pfet sources 22% of Ib short of the copies, and
every port carried that as DC at tt, code 10 (scratch operating point, schematic). The feed is one unit again and
the saving was taken from the cascode feed.

## Follower power with 2 Ib through the pfet mirror
Sending the common gate's whole 2 Ib through the pfet mirror, with the extra Ib returned at the nfet diode, brought
the ports' second harmonic to 0.35% with the source, but the filter drew 25.25 uW at tt against the 24 uW left for
it (power bench, schematic). The return source now feeds the common gate's drain, and the pfet mirror carries Ib.

## All-pass ripple on the extracted core
With the drawn core, whose sensor lines carry their extracted capacitance, the filtered path lags port 3's direct
path by 3.4 to 7.5 degrees at f0, and the all-pass rose to 1.52 dB at 1.7 f0 at ff_hot against 1.5 dB (functions
bench, extracted core, 1 pF delay). Port 3's delay on its cascode source is 1.4 pF, which brings the ripple to
1.38 dB at ff_hot. A larger delay takes the band-stop's 10 f0 level past its 1 dB template at ff_hot, so the
margin stays small on both sides.

## Test mode silent on the extracted core
With the drawn core the comparator went high once after test enable and then stayed low at tt and ff_hot. The
oscillation was there, but z swung from -16.7 to -3.3 mV about vz and never crossed it (scratch transient at tt,
extracted core). The layout draws the sensors as 7.5/5 fingers, while the test copies were single 42/5 and 21/5
devices. The kit's narrow-width effect gives the wide device more current per um, so the pfet copy ratio fell from
1.40 to 1.33 and the idle current at u rose from 0.35 to 0.48 Ib, 0.07 Ib under the ceiling, which shifted z by the
extra dc into f and halved the swing (scratch operating point, extracted core against schematic core). The copies
are now six and three of the sensors' own finger (k = 1.5), every tbn copy is one 1/4 unit, and a cascode at vz
holds the nfet copies' drains at the sensor's level, which took a further 5% error out. The idle current at u is
0.21 to 0.25 Ib across the corners, against a 0.25 Ib cancel and a 0.75 Ib ceiling. The comparator's 2 um diode
and 1 um cross load had a cross gain of 0.88 rather than 0.5 for the same reason, and both are now 1/2 units.
In filter mode the idle copies are held off, since their gate load on tsn and tsp had been set by leakage. The
notch bench at tt reads 33.3 dB against 34.4 dB before, because the old pfet copy sat partly on and loaded tsp
with 0.38 pF, against 0.15 pF now (notch bench, extracted core). The same load moves it to 46.3 dB at ss_cold
(38.8 dB before) and 26.8 dB at ff_hot, where it already read 28.0 dB against 30 dB before the change.

## Counter in ngspice: a second analysis and analog outputs
The first test-mode deck with the counter ran the band-pass ac analysis and then the transient. d_cosim's Icarus
simulation runs once per process, so the transient set it up again with no ports ("This VVP simulation has already
run and can not be reused") and the counter saw no inputs. The counter now runs in a deck of its own
(testmode_counter) with the transient alone, and testmode keeps the ac analysis. The next deck bridged the counter's
outputs back to analog nodes for reading. When done and the code changed, the bridge's breakpoint made the analog
step retreat behind Icarus's time and ngspice stopped with "time reversal in Icarus Shim VPI" 0.1 us before the
end of the count (scratch run at tt). Events alone, written by eprvcd, did the same in the sign-off run at tt,
where done fell at another point of the step history. The counter now runs inside a wrapper
(benches/counter/rakiq_counter_cosim.sv) that writes its result to counter.txt when done rises, and d_cosim's one
output is a constant, so nothing comes back into ngspice. In the same deck the output list had range, overflow and
done out of the module's order, which put overflow on the node read as done.

## Real-edged clock in the whole test-mode run
With the counter's 10 MHz clock as a pulse source with 1 ns edges, every edge is a breakpoint, and the transient
took about 40 time points a clock period against 4 with the clock as events. 30 us of the test mode took 110 s
against 17 s (scratch decks at tt), and the full run had not ended after signoff's 30 minutes at tt. The
testmode_counter bench gives the counter its clock as events, the clock_gate bench runs the real-edged clock
through the gate's cells, and `make testmode_clock` keeps the whole real-edged run outside CI.

## Follower falling 0.82 dB at 1 MHz at 1.62 V, fast and hot
At ff, 70 C and 1.62 V the ports fell 0.82 dB at 1 MHz against 0.5 dB, and 0.68 dB at 1.98 V with high
capacitance (`signoff sim benches/crossings.toml follower`, extracted core). The common gate's drain sits one pfet
v_sg under vdd, so at 1.62 V its short channel keeps less of its drain-induced threshold drop. The drive node rose
by 26 mV, the pair's input device lost drain room and gain, and the input impedance rose 10% against the 50 pF
source, while the damping triode took a further 0.2 dB from iin. A wider common gate alone, or less zero-diode
current, lifted the droop but made ss_cold peak past +0.5 dB, since the amplifier lags most there. A common gate of
1.375/0.15 with a damping triode of 1.5/0.6 (3/0.6) gives -0.44 and -0.36 dB at the two crossings and 0.43 dB at
ss_cold. The no-source margin at ff_hot falls from 64.1 to 51.9 deg. The attempts are listed in Crossings of
the corners, Attempts.

## Measurement constants added with the model, counter and datasheet
No existing template, window, tolerance or reference was changed. The constants below are new, each with the
measurement that it belongs to. The counter check accepts a code within one count of the comparator's last eight
periods in clock cycles (COUNTED_PERIODS = 8, the count's own span) and takes done within 8 clock cycles of the
closing edge. The clock-gate check pairs a gated pulse with the clock rise it follows within 5 ns (MATCH_WINDOW)
and calls it cut short below 90% of that clock pulse's width (RUNT_FRACTION). The edges generator needs 64 + 8 + 2
rises, the counter's wait and count with a margin. The model takes its frequency-dependent parameters at 100 kHz
(FIT_HZ) and its gains at 1.5 kHz (LOW_HZ), fits the pair over 0.2 V (PAIR_SPAN_V), and drives f with a 20 mV sine
over four periods (SINE_V, SINE_PERIODS) for the f-stage's even part. BOLTZMANN is the physical constant used for
the source resistor's noise in the datasheet's input-referred density.

## A mismatch sample drawn as five chips
The functions bench held five filters, one for each function, so each mismatch sample drew five chips and asked all
five to pass. The product has one filter with a function select, so a sample is one chip. Five instances in one
matrix also took 27 s a run, against about 10 s for one instance that steps through the functions with alterparam
and reset, which keep the sample's mismatch. With one chip a sample, 4 of 10 samples held all five templates at tt
on the earlier netlist, against 1 of 10 with five chips. The nominal figures are unchanged within 1e-5 dB (the
functions_deck test holds both decks' records to 0.02 dB and 0.2 deg).

## Counter's power-up and wait left unchecked
Icarus starts every register at X and a case statement sends X to its default branch, so the power-up test passed
whatever the flip-flops held. From HOLD, WAIT or COUNT the counter gave a stale or wrong code with done high and
overflow and timeout low. Waits of 60 to 65 periods also passed every check, because the co-simulated row took its
window from the design's own done. The rule is now that test_en is low at power-up or for one clock cycle before
the first measurement. The testbench sets each state and seeded random register values at time zero, and both the
testbench and the testmode_counter post time done against the 73rd comparator rise from the pins alone. Three
testbench slips were met on the way. With seeds 1 and 2 the first $random draws are zero, so the release
flip-flops started cleared and hid the power-up state (seeds 5501 and 8803, release flip-flops started released).
A string case statement gave "%cmp/u operand width mismatch" in Icarus 13 (an if chain instead). A fork and
join_none with an automatic variable in an always block never set the sample time (a clock counter instead).

## Core's pfet copies enlarged to 30/5
Doubling the core's pfet sensor and copies left the zc copy's sigma at 0.81% (0.79% before, core_copies bench, 20
samples at tt) and raised the all-pass ripple at ff_hot from 1.42 to 1.84 dB, since the sensor node tsp carried
more gate. The change was withdrawn. The zc copy's error is set on the nfet side.

## All-pass ripple from the sensors' lag
The 150 um2 nfet sensor and copies put about 2 pF on an 18.5 uS node, and tsp's flipped follower runs at 0.17 Ib,
so the zc copy lagged the filter's current by about 190 ns and the all-pass rose to 1.16, 1.10 and 1.42 dB at tt,
ss_cold and ff_hot. A capacitor from f to tsn carries little current because tsn follows f, a capacitor from f to
dn peaks the flipped follower's loop near 8.6 f0, and one from zp to cn acts on gain. Each sensor's gate now hangs
behind a triode nfet_01v8 2/20 from the node its follower drives, and only the zc copy reads the driven nodes, so
the zc copy leads by the triode's resistance times the gate capacitance. A lead on the nfet half alone left the
halves' second harmonics uncancelled and took the dynamic range at ff_hot to 35.9 dB, and a second triode in
series took the sensor loop's margin to 44.1 deg at ff_hot, code 31. nfet_01v8 is not binned beyond L = 20 um, so
the resistance can't come from one long device. xcx went from 3 to 4 pF to bring the band-pass gain at f0 back to
about 1. The ripple is now 0.63, 0.69 and 0.74 dB.

## Layout straps on 2.2 um fingers
On 2.2 um fingers the drain strap landed next to the gate-contact m1 (an m1.2 spacing error), and at 2.0 um the
drain shorted to vdd in LVS. The layout script now places the body straps last, on top.

## Fault patch lost after the finger split
tests/faults/z_copy_ratio.patch no longer applied once the sensors and copies were drawn as 7.5 um fingers in the
schematic. It was retyped for the fingers, keeping the same 4/3 ratio slip.

## Wider amplifier pair peaking the ports
For the input offset the follower's amplifier pair was widened. At 64/0.5 with loads of 2/20 the ports peaked 1.33
dB at 1 MHz at tt and two of five functions passed, from the drive node's and the mirror pole's capacitance. Pairs
of 96/0.5 and 128/0.5 and loads of 1.4/14 peaked 0.68 to 0.74 dB, and a pair of L 1 um moved iin about 4 mV off vcm
and took the no-source margin at ff_hot to 41 deg. The pair is 64/0.5 drawn in two fingers with the loads kept at
1/10, and the damping triode went from 1.5/0.6 to 3/0.6, which brings the no-source margin at ff_hot, code 31, from
35.8 to 47.1 deg.

## More current in the port copies
Copies of 2.4/2 at 1.2 Ib, fed by halving the bias feed, drew 24.51 uW and passed the same 4 of 10 samples as the
2/2 copies, and the all-pass reached 1.51 dB at ff_hot without mismatch. Copies of 2/4 at the same current passed
7 of 10, since the higher inversion level matches better. A pfet mirror of 120/0.5 lengthened the line and took the
dynamic range at ss_cold to 38.12 dB for no gain in matching.

## Test-mode frequency falling at code 31
The test copy's current into f lagged v(f), which acts as capacitance on f. Near code 31 the sensors, the copy's u
mirror and a 45 um cascode drain reach moderate inversion, so the lag grew faster than 1/f0 and the oscillation fell
4.06% under f0 at ss_cold (mean -3.58%, sigma 0.91% over 10 samples). A smaller u mirror (2/1) and cascode (15/1)
and a wider correction pair (8/1) brought it to -2.14%. The core's zc lead then left the test copy on gate nodes
that lag through a fixed resistance, and code 31 fell to -4.27%. The test copy now reads the sensors' driven nodes
(new core ports tsn_drain and tsp_drain), and code 31 reads +1.60 to +2.40% over the corners.

## Model fit overflow
After the core's port change the model bench stopped at tt with an overflow in cosh: the pair fit took a wild trial
step, and numpy's raise-on-overflow turned it into an exception. An overflowing trial step now counts as a rejected
step, and a test holds it.

## Counter check's constants
The testmode_counter post took the counted window from the last comparator edge before the design's own done and
accepted done up to 8 clock cycles after it (DONE_LATENCY_CYCLES), so a wait of 60 to 65 periods passed. The window
now comes from the analog waveform alone, which is a correction of the reference. WAIT_PERIODS = 64 and
FIRST_COUNT_CYCLES = 4096 are the counter's own wait and the length of a direct count, which place the 65th and 73rd
rises (or, for a divided count, the first rise after 4096 cycles). done must come 1 to 4 clock cycles after the
closing rise (DONE_DELAY_CYCLES), against any time up to 8 cycles after the last edge before, which tightens the
check. CLEAR_CYCLES = 3 makes the check fail, not pass, when a comparator rise falls within 3 clock cycles of the
counter's first sample or of the end of a direct count, where the counter may or may not count it. No constant was
eased.

## Follower losing its regulation when hot
With slow transistors at 1.62 V, 70 C and high capacitance the functions bench passed 2 of 5 templates (high-pass
-9.3 dB and band-stop -9.6 dB at 10 f0, all-pass ripple 9.3 dB), and the test mode read 7.9% above band-pass f0 at
code 31. Typical transistors at 1.62 V and 70 C and slow ones at 1.98 V and 70 C failed the same way, less deeply.
The amplifier's input device drains into the common gate's gate, so its drain room is its own v_sg less the common
gate's v_gs. When hot the pfet's v_sg falls while a slow nfet's v_gs stays high, and the room at code 10 fell to
53 mV (135 mV at ss_cold). The pair left saturation, the amplifier's gain fell from about 19 to 3, and the input
impedance rose until the source's 50 pF took a growing share of the electrode current. The sign-off corners pair
slow transistors with the cold end, so no bench had run slow or typical transistors at 70 C. The rows
functions_slow_hot and osc_frequency_code31_slow_hot now hold that corner.

The common gate now sits on its own source in a deep n-well, which removes its body effect, and is 2.75/0.3 in place
of 1.375/0.15, since at the same W/L the lvt device's v_gs falls as its length grows. Together they take about
150 mV off v_gs at ss, 1.62 V, 70 C, and the pair keeps 201 mV there and 135 mV with the kit's fs models at 1.98 V
(31 mV before). With the pair saturated its output conductance no longer sets the amplifier's gain, and the zero
diode's current does. The zero sink was two 0.42/20 units in series, whose current ran from 0.0145 Ib at ss_cold to
0.021 Ib at ff_hot, so the gain and the ports' peaking at 1 MHz moved with process. It is now five 1.25/20 units,
0.025 to 0.027 Ib at the sign-off corners. The longer gate adds capacitance on the drive node and the body tie
lowers the common gate's gm by about 4%, so the amplifier's tail went from 1.75 to 1.95 Ib (24.06 uW at tt, from
23.84 uW) to hold the ports' phase at 100 kHz and their gain at 1 MHz at ss_cold. The reference sink went to
1.02/20 to recentre iin, and the damping triode to 3.75/0.6 to hold the no-source margin.

Other cuts were tried in scratch runs of the follower bench's and the loop bench's decks (extracted core). The
body tie alone gave 107 mV at ss, 1.62 V, 70 C, where the ports still fell 0.9 dB at 1 MHz, and made ss_cold peak
1.1 dB at 1 MHz once the pair had its room. A common gate of 2.75/0.15 on its own source gave 165 mV, but its weaker
inversion raised port 3's second harmonic at ss_cold from 1.83% to 1.87% in a sign-off run. A pair of 32/1 took its
room from a higher pfet threshold and left the tail source 54 mV at ss_cold, code 31. Figures after the change are
in the corner crossings, supply and temperature with each process, and in the input follower, results. The
fixed-seed mismatch rows moved too, because the three added zero-sink units shift the draw of every device after
them (Matching, measured terms).

## Band-pass range lost when cold
With fast transistors at 1.98 V, 0 C and low capacitance the dynamic_range bench gave 37.05 dB against 38 dB
(`signoff sim benches/crossings.toml dynamic_range --corner ff_1v98_0c`), and typical transistors at 1.98 V, 0 C,
fast ones at 1.62 V, 0 C and slow ones at 1.62 V, 0 C with low capacitance gave 37.92, 37.52 and 37.57 dB. At 0.5 Ib
and f0 the output carried 0.95% of second harmonic, port 1's current into f 0.64%, and with port 1 made an exact
copy of the pin current the core alone gave 0.52% there, 0.66% at ff_hot and 0.19% at tt. The two add when cold
and cancel when warm: the core's term is least near 30 C, where its loop's follower slopes match, and changes sign
there, so the sign-off corners, which pair fast transistors with 70 C, read 41.7 dB. The row dynamic_range_fast_cold now holds that corner.

Port 1's second harmonic is dynamic: in the follower bench's deck it fell from 0.50% at 100 kHz to 0.052% at 10 kHz
with no source. Each class-A copy carries Ib less the electrode current, and its gate line charges as dI over that
current, so its second harmonic goes as the swing over the bias times the lag. Meters in the band-pass deck at
ff, 1.98 V, 0 C put 0.52% of port 1's 0.64% at the pfet mirror's copy and 0.11% in the pin current. In band-pass, where port 1 is the only port on, the return source is now off and
port 1's second pfet source on, so the pfet mirror, the nfet diode and port 1's copy all run at 2 Ib, paid by the
current that ports 2 and 3 leave idle: band-pass draws 24.00 uW at tt, under the all-pass's 24.07 uW. Port 1's
second harmonic fell to 0.24% and the output's to 0.72% at 0.5 Ib, and the bench gave 38.39 dB.

Two cuts that held every function at the same bias were tried first, in scratch runs of the bench's deck with the
follower edited: the return source halved with 0.5 Ib sunk at the nfet diode gave 37.79 dB for 0.5 Ib more in
every function, and the whole 2 Ib through the pfet mirror with Ib sunk at the nfet diode gave 38.09 dB for Ib more,
25.2 uW at tt. With port 1 an exact copy the range would be about 39.8 dB there, so the core's own term is what is
left. Figures after the change are in the corner crossings, band-pass range at each crossing.

## Comparator's room against its own offset
At code 1 and 1.98 V z's test-mode swing passed vz by 12.9 to 13.4 mV on its nearer side at tt, ss_cold and ff_hot
(testmode_room_code1), against a comparator whose input offset reaches 12.7 mV at 3 sigma (comparator bench, 30
samples at tt), so a part with an unlucky comparator would not toggle and its counter would time out. The ten fixed
samples at code 31 and ss_cold passed by 21.2 to 29.0 mV, and 30 more drawn with another seed by 15.8 to 29.2 mV
(`signoff sim ... testmode_room_code31 --corner ss_cold --samples 30 --seed 2`). The swing was 37.6 to 51.2 mV
peak to peak at code 1 and its centre 1.8 to 11.2 mV under vz. The core's dc errors at f already hold z up to
17 mV under vz in filter mode (ff, 1.98 V, code 1), the copy's clipping at -0.25 and +0.5 Ib adds dc of its own,
and the fixed 0.25 Ib cancel at f took up neither.

The cancel is now set by the centring servo: a charge pump driven by comp integrates the duty cycle on one 3.78 pF
unit, and a pfet pair referred to vss turns that voltage into the sink at f, so comp is high for half of each
period and the swing is centred on the comparator's own threshold. The pump's ripple adds a little negative
damping, which widened the swing by 13 to 35%. The least room is now 24.9 mV at code 1 and 28.4 mV at code 31, and
22.4 to 30.6 mV in the ten samples with the draws of that netlist; the test mode runs 0.79 to 1.63% from band-pass f0 at code 10, and 2.79% at code
31 at ss, 1.62 V, 70 C, where it read 4.67% (sign-off run). The swing is now centred on the comparator's threshold
rather than on vz, so the room against vz is the half swing less that sample's comparator offset, and the rows hold
it against the 3-sigma offset besides: the comparator's own margin is the half swing.

Tried first, in scratch runs of the room benches' decks with the test block edited: the same loop with an nfet
pair against vz and its capacitor preset to vz in filter mode, which moved band-pass f0 by -0.6% in filter mode
through the capacitor on vz; a 0.27 pF capacitor floating between the pump node and vz, which left the duty cycle
at 0.45 because the down mirror turned off slowly and z 4 to 8 mV low; a 1 pF floating one, which rippled vz and
put the code-1 oscillation 3.8% above f0; the pump node preset to vss against vz or against tbn, which took 40 to
70 periods to settle; and a symmetric -0.5 and +0.5 Ib clip with no loop, which read 5.53% at code 31 at ss, 1.62 V,
70 C.

## Port switch under its threshold
Each port copy's gate reaches the nfet mirror's gate line through an nfet switch with its gate at vdd. The switches
were regular-vt nfet_01v8 of 0.42/0.15. With the chain at 2 Ib in band-pass the line stands at 0.735 V at code 31,
ss, 1.62 V, 0 C, so port 1's switch had 0.886 V of v_gs against a v_th of 0.982 V with its body effect (-96.4 mV
of drive), and the switches that are on in the other functions had -3.6 mV (port_switches bench). Without mismatch
the subthreshold conductance was enough, but the switch's v_th spreads by 53.4 mV sigma (300 draws of the bench at
ss_cold), and a switch of high v_th leaves the copy's gate behind a large resistance, a pole in the band: in a
scratch AC of the span bench at ss_cold, a 160 mV source in series with port 1's switch's gate took band-pass f0
at code 31 from 239.3 to 202.5 kHz and its peak gain from 1.043 to 0.639; the test mode mutes the ports, so its
oscillation does not depend on the switch. The band-pass rows at code 31 run without mismatch, and the code-31
mismatch rows are test-mode rows, so no row saw it.

The gate switches are now nfet_01v8_lvt of 0.42/0.35: 176.95 mV of drive at ss_cold, code 31, in band-pass, held
by port_switch_drive at 160 mV, and 150.6 to 203.3 mV in 30 samples (`signoff sim signoff/rakiq.toml
port_switches --corner ss_cold --samples 30`). The same 160 mV source leaves band-pass f0 and the peak gain at
239.4 kHz and 1.043 (scratch AC, span bench, ss_cold). The lvt device's v_th falls as it lengthens: 0.42/0.15
gave 73.6 mV of drive, 0.42/0.5 gave 207.0 mV and 2/1 gave 227.0 mV, but their gates load the line. With 2/1 port
3's phase at 100 kHz lagged 0.18 deg more at ss_cold and its second harmonic rose 0.06%, and with 0.42/0.5 the lag
grew 0.017 deg at tt and ff_hot (follower bench). The 0.42/0.35 switch moves port 3's phase by +0.008, -0.006 and
+0.009 deg at tt, ss_cold and ff_hot and its second harmonic by +0.001, +0.007 and +0.001%, and port 3's peak at
1 MHz at ss, 0 C, 1.62 V, cap low from 0.5778 to 0.5782 dB. At ss_cold the second harmonic rises by the same
0.007% on all three ports, so it is the line's own term rather than port 3's switch.

The kit's nfet_01v8 draws its mismatch in its parameter line and nfet_01v8_lvt in its device line, so the change
reordered the fixed draws of every sample: functions_mismatch went from 7, 5 and 9 to 6, 4 and 7 of 10, the ten
room samples at code 31 from 22.4 to 30.6 mV to 18.6 to 33.1 mV, and the 3-sigma rows moved by up to 0.2 dB. With
the former switches driven to 1.3 times the enable level by an ideal source, well on and with the former draws,
the functions rows read as before the change (Matching, Enlargement), and the ten room samples 22.4 to 30.6 mV
(`signoff sim signoff/rakiq.toml testmode_room_code31 --corner ss_cold --samples 10` on the same scratch copy).
