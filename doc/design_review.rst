Design review
=============

The plan was reviewed before design, by reviewers who had only the specification, the locked limits and the
plan, working concrete cases by reading and arithmetic. A second reading of the plan added cases S1 and S2. The
table keeps each failing case, its severity, the fix (or the reason for none), and the test or run that covers it
with its result. Results are from `signoff run signoff/rakiq.toml`, in which the CCFTA core is its extracted
layout and the other blocks are schematics, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R1
     - Iin3 = 2 Iin1 puts D - s C2/2 in the all-pass numerator, which falls to 0.5 at f0.
     - high
     - The doubled copy goes to port 1 in all-pass (Iin1 = 2 Iin3), a departure from one sentence of the
       specification.
     - functions bench, referred to the source current: the all-pass phase at f0 is within its 30 deg of -180
       deg at every corner; its magnitude is on signoff/pending at ff_hot (C1 below).
   * - R2
     - A reversed zc copy or an inverting follower gives HP gain 2 at dc, BS 2 at f0, AP 3, and an all-pass
       phase of 0 at f0.
     - high
     - z and zc both remove If, x adds gm (v(z) - v(vz)) into f, every follower port pushes +Iin.
     - polarity bench (dc steps into the core), rows z_copy_sign, zc_copy_sign and x_transconductance: z copy
       0.980 to 0.983, zc copy 0.981 to 0.983, x +10.7 to +11.2 uS over the three corners. functions bench: 5
       at tt. The planted fault swapped_pair_inputs (schematic and layout script alike) is caught by
       x_transconductance.
   * - R3
     - The source returned to the 10 kOhm-fed vcm pin puts 1.9 mV on vcm, which the pair turns into current
       into f; the notch bottoms at -20.6 dB.
     - medium
     - The source returns to the ideal vcm node, vcm feeds only the follower amplifier's gate, the pair and
       comparator use vz.
     - notch bench with the 10 kOhm in place: 26.6 to 47.3 dB over the corners (stretch row, 26.6 dB at
       ff_hot). coupling bench at code 31, row vcm_coupling: 0.59 to 0.61 Ohm from the source current to
       v(vcm) at 300 kHz.
   * - R4
     - Pair gates at vcm leave the tail 0.06 to 0.10 V at ss, 0 C, so Ib2 is 34% low at code 31.
     - high
     - vz comes from a two-diode replica, about V_GS + 0.3 V.
     - headroom bench, row core_headroom: least drain room 190 mV at ss_cold (the pair's drain at code 31),
       tail 0.40 and 0.44 V at codes 10 and 31. span bench: 239.6 kHz at code 31, ss_cold.
   * - R5
     - At code 31 the loop's diode branch needs 1.644 V at ss, 0 C.
     - medium
     - The pfet diode's gate and drain sit at vss, so the branch is two diodes under the ib1 source.
     - `make devices` (devices bench, schematic): stack 1.332 V at ss_cold, code 31, 0.288 V left for the
       source (doc/devices.md).
   * - R6
     - The follower amplifier at 0.25 Ib has 96 to 135 nV/rtHz, which the 50 pF source turns into 44 to 89 times
       2q Ib of noise.
     - high
     - The second follower's amplifier runs at 1.95 Ib with loads of 1/10 in strong inversion.
     - dynamic_range bench per-device listing: the amplifier's pair and loads carry about half of the output
       noise at ff_hot. The row is met, 40.57 dB at ss_cold (doc/dynamic_range.md).
   * - R7
     - The loop's own noise is high-passed and flat above f0; unfiltered sources and nfet_01v8 flicker take the
       range to 37.7 dB.
     - high
     - Low gm/I mirrors, no nfet_01v8 in the signal copies, noise budget from the per-device listing.
     - dynamic_range bench at every corner: 2.59 to 3.22 nA rms; dynamic range 38.4 to 41.9 dB, met.
   * - R8
     - Matching of the loop, the z copy and the pair load adds 6.2, 6.2 and 4.5% of Q at 3 sigma with 20 um2
       devices.
     - high
     - The translinear quad, the Ib1 and Ib2 branches and the nfet sensor with its copies at 150 um2 and more.
       The pfet sensor and its copies stay at 75 um2 and the pair load at 75 um2, and the follower's copies
       are 2/2 for their speed; the lost matching is covered by the 30-sample runs.
     - bandpass bench, 30 samples at each corner on the extracted core: Q from 0.907 to 1.022 (3 sigma about
       the mean). Term by term (`make q_budget`, doc/q_budget.md, on an earlier netlist): corner spread 4.1%
       from the model (3.6% on the transistors) against 5%, mismatch 6.4% at 3 sigma from the kit's
       coefficients against 4.8% from 30 samples at tt, against 7%.
   * - R9
     - The MIM low corner with its perimeter term and mismatch give 26.7% f0 error at ff_hot.
     - high
     - Same device areas, C1 and C2 from 3.78 pF units, f0 centred near 98 kHz at tt, the temperature drift
       cut (C6).
     - bandpass bench, 30 samples on the extracted core: f0 from 80.7 kHz (ss_cold, mean - 3 sigma) to 115.3
       kHz (ff_hot, mean + 3 sigma), 7.6% and 7.8% inside the limits. C1 and C2 read from the netlist: 60.4 and
       15.1 pF at tt, 67.7 and 16.9 pF at cap high, 53.5 and 13.4 pF at cap low.
   * - R10
     - A free-running counter clock and an f-stage under-counted at 4.5 Ib put power at 26 uW.
     - high
     - The counter's clock is gated by test_en (with the counter), the comparator output is tied low in filter
       mode, power budgeted branch by branch.
     - power bench: 24.07 uW at tt (all-pass), branch currents in its log. The counter is not in the power
       bench, whose transient would then carry the clock's edges. The clock_gate bench runs the cells that the
       flow placed on clk and test_en (input buffer, latch, and gate, the tree's root and leaves) on the kit's
       transistors with the 10 MHz clock running: 0.096 to 0.352 uW in filter mode (row counter_filter_power,
       0.5 uW), and the clk pin takes 12 fF from the chip's clock driver. OpenROAD's report_power on the
       routed counter (flow bench, tt) gives 0.285 uW in filter mode (doc/counter.md).
   * - R11
     - With the electrode removed, the follower's margin falls to 17 to 26 deg.
     - medium
     - A 7 pF MIM on iin through a triode that tracks Ib, and an amplifier gain flat to a few MHz, so the
       source capacitance is the dominant pole.
     - loop bench, codes 1, 10, 31, three corners: 61.1 to 62.6 deg with 50 pF (locked row), 48.8 deg or more
       with none and 70.1 deg or more with 100 pF (rows follower_stability_no_source and _heavy).
   * - R12
     - The counter had no timeout, reset or synchronised test_en.
     - medium
     - Synchronised test_en clearing all state, timeout of 2^17 cycles.
     - counter bench (Icarus): comparator stuck low, stuck high and a single edge time out after 2^17 cycles;
       test_en high at time zero, rising at six seeded clock phases and falling mid-count; a reset test that
       fails on any unknown output. 0 failures of 126 checks.
   * - R13
     - Eight periods at 10 MHz into 12 bits floor at 19.5 kHz.
     - medium
     - Repeat with a count enable every fourth clock cycle and set range.
     - counter bench: 8.9 kHz reads 2247 and 17.9 kHz 1117 with range set, 19.6 kHz 4081 (4081.6 exactly),
       100 kHz 800, 310 kHz 258.
   * - R14
     - A 32-period wait lets a slow start be counted.
     - medium
     - The counter waits 64 periods.
     - The counter waits 64 periods. The testmode_counter bench co-simulates it with the transistors through
       d_cosim at every corner and compares its code with the comparator's eight periods before done (row
       testmode_counter, within one count): 816 against 816.36 at tt, 941 against 940.73 at ss_cold and 713
       against 713.23 at ff_hot. The counter bench replays the comparator
       edges recorded from that run. The testmode bench shows the oscillation settled within 2.2 periods, and
       within 11.7 periods from a quiet start.
   * - R15
     - The test-mode transient with the counter in ngspice was not in the CPU budget.
     - low
     - Budget about 3 minutes a corner.
     - A real-edged clock holds the time step near a nanosecond for the whole run. 30 us of the test mode took
       110 s against 17 s with the clock as events (scratch decks at tt), and the full run had not ended after
       signoff's 30 minutes at tt. The testmode_counter bench therefore gives the counter its clock as events
       (3.8 minutes of CPU at tt), the clock_gate bench runs the real-edged clock through the gate's cells at
       every corner (30 s), and `make testmode_clock` runs the whole measurement with the real-edged clock
       outside CI.
   * - S1
     - The counter's clock stops while test_en is low, so its synchronised clear never acts and a second test
       returns the first result.
     - high
     - Clear asynchronously from raw test_en, release through the synchroniser; two measurements in the bench.
     - counter bench: 800 at 100 kHz, test_en low for 50 us with the clock running, then 258 at 310 kHz with
       done low at the start; the gated clock does not toggle while test_en is low. The planted fault
       clear_on_gated_clock gives 83 failures.
   * - S2
     - The f0 rows can pass on a schematic core although the specification asks for the extracted one.
     - medium
     - span and bandpass must run with the extracted rakiq_ccfta and fail when it is missing or stale.
     - rakiq_ccfta has its layout key in signoff/rakiq.toml, so span, bandpass and every other bench simulate
       its extraction, which `signoff run` makes from the GDS that `make layout` builds; spec/table.md lists
       rakiq_ccfta among the extracted cells. signoff/rakiq_ccfta.toml: DRC clean, LVS match.

First cut
---------

The first cut was reviewed after it landed, by reading its netlists, benches and run and by rerunning benches with
scratch decks, and the revised plan (P1 to P5) was read once more before the follower was rebuilt.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - C1
     - Every AC bench divided the output by the pin current, which hides the follower's lag against the 50 pF
       source; referred to the source current one function of five passed at tt.
     - high
     - The decks meter the source's Norton current (vnorton) and write output, source and pin currents under
       their names; rakiq_meas refuses any other order and divides by the source. Templates unchanged.
     - pytest: a record whose pin current differs from the source in magnitude and phase gives the source's f0
       and q, and the high-pass fails when divided by the pin. functions bench on the source current: 5 of 5 at tt, ss_cold and ff_hot.
   * - C2
     - The reference's 100 MOhm returned to vdd fed the pin 5% more than iref.
     - high
     - The 100 MOhm returns through a dc block to ground, which also holds the pin's level through a supply
       ramp; f0 recentred (I_LSB = 0.26 iref).
     - bandpass bench prints iref_pin_na: 250.0, 227.5 and 285.8 nA at tt, ss_cold and ff_hot. f0 window in R9.
   * - C3
     - Loop gain 3.5 at 100 kHz with the 50 pF source: 14.6 deg of lag and 1.65% port second harmonic.
     - high
     - The second follower (doc/follower.md): a 2 Ib common gate with 1 Ib returned at its drain, a pair at
       1.95 Ib with a gain of about 18 flat to a few MHz, fast copy lines.
     - loop bench: loop gain 10.5 to 11.7 at 100 kHz (18 was the aim). follower bench: ports 1 and 2 lag 4.8 to
       5.6 deg (row follower_phase, 3 deg, missed), gain within 0.16 dB at 100 kHz and 0.40 dB at 1 MHz (met).
       functions bench on the source current: 5 of 5 at tt, ss_cold and ff_hot.
   * - C4
     - The core alone gave 0.96% second harmonic at 0.46 Ib at ss_cold.
     - high
     - The loop scaled four to one with 165/1.2 pfet units, so the two followers' slopes match near 30 C; ib1
       held by 10 pF. The loop was later taken to five to one for the f0 drift over temperature.
     - core bench, row core_hd2: 0.18, 0.42 and 0.63% at tt, ss_cold and ff_hot in the present sign-off run
       (0.24, 0.61 and 0.41% with four to one), met; row f0_temperature_drift 1.82% against 2%.
   * - C5
     - The DAC's reference chain carried a fifth of the output noise.
     - medium
     - The output units' gates take the reference line through 0.5 MOhm of nfet links and 10 pF.
     - dynamic_range per-device listing: output noise fell from 2.58, 2.35 and 2.88 nA to 2.19, 1.96 and 2.50
       nA with the first follower (doc/dynamic_range.md, attempt 8, schematic).
   * - C6
     - f0 rose 6.6% from 0 to 70 C at tt with the PTAT reference.
     - medium
     - The loop scaled four to one, and then five to one, lets the followers' current fall against Ib1 as the
       pfet's slope falls.
     - temperature bench, row f0_temperature_drift (span over 0 to 70 C): 95.4, 96.5 and 97.1 kHz with five
       to one, a span of 1.82% against 2%, met (2.6% with four to one; doc/open_rows.md).
   * - C7
     - The f-stage's flipped-follower sensor loop had no bench, and the comparator's positive feedback was not
       stated.
     - medium
     - sensor_loop bench with a Tian probe at tsp. The comparator's diode and cross-coupled loads are now built
       of one pfet unit, one unit against two, so their positive-feedback gain is 0.5 and the first stage's gain
       doubles with no latch or hysteresis. The earlier loads of 1 um against 2 um gave 0.85 to 0.89 through the
       narrow-width effect (scratch operating points, not kept).
     - sensor_loop bench, row sensor_stability: 58.1 to 62.8 deg at codes 1, 10 and 31 over the corners.
       powerup bench, row powerup_settle: settled within 708 to 867 us of a 10 us supply ramp. No block is
       self-biased: every current comes from iref through the DAC.
   * - C8
     - Departures from the block descriptions were not in the review: Ib2 = 7/6 Ib1, x and zc outputs without
       cascode, a multi-tanh doublet, a test-mode correction pair.
     - medium
     - The zc output is cascoded (xmcnc at vz). The x output is not: its conductance is 0.5% of 1/Rf and a
       cascode would leave about 0.1 V across the pair at ff_hot. Ib2 = 7/6 Ib1 stays because the loop's slope
       is not n UT; the doublet and the correction pair stay for THD and the test-mode frequency.
     - compliance bench, row iout_compliance: the band-pass peak gain moves 0.60 to 0.94% with iout from 0.2 to
       1.4 V (6.9% before the cascode).
   * - C9
     - The test-mode frequency was never run with mismatch, and the start was counted from the kick at test_en.
     - low
     - A 10-sample run at tt and a quiet start from the test-mode operating point with a 1 nA kick.
     - testmode bench, row osc_frequency_mismatch: 0.13 to 2.55% over 10 samples at tt. testmode_quiet bench,
       row osc_start_quiet: 9.9 to 11.7 periods from the kick. The drawn core first silenced the test mode at tt
       and ff_hot, because its 7.5 um sensor fingers moved the copy ratio; the copies now use the same finger
       (doc/failures.md).
   * - C10
     - Documents drifted from the netlists and runs, and five design benches ran outside CI.
     - low
     - Each figure names its run. headroom, polarity, step and coupling have rows; devices and the crossings are
       make targets (`make devices`, `make crossings`).
     - README and datasheet figures against spec/table.md of the sign-off run.
   * - P1
     - A loop gain of 18 through the amplifier alone needs about 300 MHz of gain-bandwidth with no source.
     - high
     - Gain raised in the input device (2 Ib common gate) and the plan solved in one table (doc/follower.md).
     - loop bench at 0, 50 and 100 pF: every margin 48.8 deg or more.
   * - P2
     - Gate-line poles near 3 MHz leave 0.77% copy-chain second harmonic with no source.
     - high
     - Copy lines of 2/2 nfets and a 60/0.5 pfet mirror.
     - follower bench, row follower_copy_hd2: 0.45 to 0.53% on ports 1 and 2 and 1.41 to 1.73% on port 3,
       missed. The notch and all-pass were not run with samples.
   * - P3
     - At 10 f0 the high-pass and band-stop are carried by port 3, so the follower's 1 MHz response is the
       template.
     - high
     - Follower specified at 1 MHz.
     - follower bench: 0.40 dB or less at 1 MHz, copy chain 0.27 dB or less, met.
   * - P4
     - A faster follower widens the band of its amplifier's noise.
     - high
     - Noise budget rebuilt from the per-device listing.
     - dynamic_range: noise 2.73 to 3.31 nA rms, range 40.6 to 41.6 dB.
   * - P5
     - A pfet class-AB input has no headroom at ss_cold, code 31.
     - medium
     - nfet-only input.
     - step bench and the scratch operating point of F1.

Follower plan
-------------

The plan of the second input follower (doc/follower.md) was given to one reviewer with only the specification and
the architecture, before the block was built. The reviewer worked cases by arithmetic and with scratch decks of
single stages at tt, ss_cold and ff_hot. The fixes below were taken into the build.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - F1
     - An nfet booster with its gate on iin has 29 to 65 mV left under its source at ss_cold, code 31 (V_GS 0.485
       to 0.521 V at 2 Ib), so no servo can set its level and iin can't be held at vcm. The plan's scratch deck
       held the booster's source at 0.49 V, so iin sat far above vcm.
     - high
     - A pfet booster (gate on iin, source near 0.55 V + V_SG), or a grounded booster source with the servo on
       its load. The servo is closed in every deck.
     - No booster was built: the nfet common gate is driven by a small pfet pair whose gates sit on iin and
       vcm. step bench, row follower_input_level: iin within 0.63 mV of vcm at every corner. A scratch operating
       point (not kept) at ss_cold, code 31, with +-0.46 Ib of dc input left every analog device saturated.
   * - F2
     - A pfet_01v8 gate line of 0.3 pF has its pole at 5.8 MHz (gm 11 uS at 0.63 uA), not 10 MHz, and the copy
       chain alone gives 0.73% second harmonic at 0.46 Ib (0.71 to 0.74% over the corners) against 0.25%.
     - high
     - Gate lines of 0.1 pF or less including the devices (0.23% in the reviewer's run), a chain biased at 1.7
       Ib, or buffered gate lines.
     - follower bench, rows follower_hd2 and follower_copy_hd2: ports 1 and 2 read 0.54 to 0.60% with the
       source and 0.45 to 0.53% without; port 3 reads 1.41 to 1.82%. Both rows are missed and on
       signoff/pending.
   * - F3
     - With F2 the port and core second harmonics add to 1.48% at 0.46 Ib, and the booster adds 1.3 nA rms of
       noise, so the range at ss_cold is about 35 dB. The sink and source at 6 Ib and 5 Ib are missing from the
       noise budget.
     - high
     - Fix F2, take the 15 pF off iin, and count the sink, source and flicker in the budget.
     - dynamic_range bench: 40.6 dB at ss_cold, 41.3 dB at tt, 41.6 dB at ff_hot, met; the 1%-THD input is
       0.70 to 0.74 Ib and the noise 2.73 to 3.31 nA rms.
   * - F4
     - 12.7 Ib in the follower is 14.4 uW, and the filter 27.6 uW at tt against 25 uW.
     - high
     - The low-power variant (common gate 4 Ib, booster 1 Ib) with current found in the first cut's overrun; the
       1 MHz target recorded as unmet if the power can't pay for it.
     - power bench: 24.07 uW at tt, with the follower at 8.7 Ib. The 1 MHz target was met without the booster
       (next row).
   * - F5
     - The copy chain adds 1.7 deg and 0.2 dB, so the port lags 4.5 deg at 100 kHz (target 3 deg) and reads
       -1.07 dB at 1 MHz (target 0.5 dB).
     - medium
     - Remove the 15 pF and 10 kOhm from iin and set the crossover with no source at the drive node; faster gate
       lines.
     - follower bench, rows follower_gain_1m and follower_copy_1m: at most 0.40 dB and 0.27 dB at 1 MHz, met.
       Row follower_phase: ports 1 and 2 lag 4.8 to 5.6 deg and port 3 6.9 to 8.3 deg at 100 kHz, missed.
   * - F6
     - A pfet diode at L 1 um or more needs 1.07 V at ss_cold, so the input stack reaches 1.72 V against 1.62 V,
       and the common gate's gate sits at 1.22 to 1.26 V, which leaves the booster's load 0.36 to 0.40 V.
     - medium
     - pfet diode at L 0.5 um with W/L of 80 or more, or a low-voltage cascode diode; the sizes written into the
       plan.
     - The pfet mirror is 60/0.5 with 100/0.5 low-voltage cascodes. Scratch operating point as in F1; headroom
       of the core's branches in the headroom bench.

Second landing
--------------

The design that first met every binding row was reviewed by reading its netlists, layout script, benches, model,
logic and documents, by a clean-clone CI run and by scratch runs. The figures in the last column are from the runs
named there, with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - D1
     - The port copies are nfet_01v8_lvt 2/2 (about 7% sigma port to port), and 1 of 10 samples held all five
       templates at tt (2 of 10 at ss_cold and ff_hot). No row ran the functions with mismatch.
     - high
     - Port copies and their diode at nfet_01v8_lvt 2/4, a phase lead on the core's zc copy for the all-pass's
       nominal ripple, and the functions bench on one chip a sample. Three enlargements and a trim mode were
       worked (doc/matching.md). The trim mode did not hold its review (T1 to T10) and was not built.
     - signoff run: functions_mismatch 6, 4 and 7 of 10 at tt, ss_cold and ff_hot, missed and on
       signoff/pending; 30-sample rows at tt, mean and 3 sigma: high-pass at f0/10 -16.3 dB (-30 dB), notch 13.9
       dB (20 dB), all-pass ripple 1.89 dB (1.5 dB), low-pass -1.0047 to +0.98 dB, band-stop -1.37 to +1.60 dB,
       all on signoff/pending.
   * - D2
     - The follower's pair (pfet 32/0.5) gives iin 2.7 mV sigma about vcm, 8.1 mV at 3 sigma against 5 mV.
     - medium
     - Amplifier pair 64/0.5 in two fingers, with the reference sink that centres iin (1.02/20 as built) and the
       damping triode that holds the no-source margin (3.75/0.6 as built).
     - signoff run: follower_input_level_3sigma -4.49 to +4.39 mV over 30 samples at tt (input_level bench),
       met; nominal -0.39 to +0.63 mV over the corners; no-source margin 48.8 deg at ff_hot, met.
   * - D3
     - The counter powered up with test_en high keeps what its flops hold, and a stale or wrong code shows done
       high with overflow and timeout low. The testbench passed only because Icarus starts at X.
     - medium
     - test_en must be low at power-up or for one clock cycle before the first measurement, stated in the ports
       tables of doc/counter.md and the datasheet.
     - counter bench: 24 runs start from each state and from seeded random register values set at time zero;
       with test_en low every output clears within 1 ns and the next code is 258 at 310 kHz; with test_en high
       the outputs stay known and one cycle of test_en low restores 258. failures 0 of 483 checks.
   * - D4
     - Nothing checked the 64-period wait: waits of 60, 62, 63 or 65 passed all checks.
     - medium
     - The testbench and the testmode_counter post time done against the 73rd comparator rise after release,
       from the pins and the analog waveform alone, within 1 to 4 clock cycles.
     - planted fault wait_63: counter bench 41 failures of 442 checks, caught. Waits of 60, 62 and 65 in scratch
       copies: 41 failures each. testmode_counter: done 2.45, 2.54 and 2.95 cycles after rise 73 at tt, ss_cold,
       ff_hot.
   * - D5
     - The test mode was run at code 10 only; at code 31 the comparator was 2.35% from band-pass f0, and the
       datasheet's trim steps claimed 5% at any code.
     - medium
     - Rows osc_frequency_code1 and osc_frequency_code31 at every corner, mismatch runs at ss_cold and ff_hot
       (make testmode_offset), and trim steps that rest on them.
     - signoff run: +0.33 to +0.61% at code 1, +0.66 to +0.70% at code 10 and +1.73 to +2.47% at code 31
       over the corners, met. Code 31 at ss_cold, 10 samples (make testmode_offset): +0.60 to +3.32%, mean
       +1.82%, sigma 0.70%, with the test copy on the sensors' driven nodes (-4.27% nominal before).
   * - D6
     - THD was measured in low-pass only, while port 3's second harmonic limits the high-pass, band-stop and
       all-pass.
     - low
     - Bench function_distortion and make function_distortion: the 1%-THD input of each function at each
       corner.
     - make function_distortion, recorded in the datasheet's Distortion section.
   * - D7
     - The core's schematic drew each sensor as one wide device while its layout and the test copies use 7.5 um
       fingers.
     - low
     - The schematic takes the layout's 7.5/5 fingers for the sensors and their copies, each a separate
       instance.
     - testmode at tt on the schematic core: 0.850% against 0.995% on the extracted core, with the test block
       and core of that time; LVS match.
   * - D8
     - The ccfta_block bench biased Rf at 2.5 iref against the DAC's 2.6 iref at code 10, and two comments were
       off by large factors.
     - low
     - The bench takes the DAC's own ratio (10 iref/3.846), and the comments give about 342 kOhm for a link at
       ff_hot, code 1, and a pole near 150 kHz for the 10 pF on ib1.
     - ccfta_block at tt: Rf 23.52 kOhm (24.41 kOhm before), within 20 to 35 kOhm.
   * - D9
     - Several figures appear with several values, and the documents keep history.
     - low
     - Not done here: the generated README and datasheet tables are planned with the drawn macro.
     - none yet, listed on signoff/pending
   * - D10
     - At power-up the output overshoots to about 15 times its final value for over 100 us.
     - low
     - The powerup bench prints each code's output peak against its settled value at every corner, and the
       datasheet states it. The output is not held off, because the next stage is not specified.
     - signoff run, powerup bench: the output's peak is 7.5 to 36.4 times its settled value over the codes and
       corners (datasheet, Start-up).

Matching plan
-------------

The Matching section of the architecture was given, with the specification and the locked limits, to one reviewer
who had no part in it, before the copies were sized.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - M1
     - The budget left out the follower's pfet mirror (m) and the core's zc copy (c). With the all-pass at 1.38 of
       its 1.5 dB at ff_hot, about 30% of samples fail with perfect port copies.
     - high
     - Budget per template with m, d, c and e3 (doc/matching.md), the all-pass's nominal ripple lowered by a
       phase lead on the zc copy, the mirror and the core's pfet copies tried larger.
     - signoff run: all-pass nominal ripple 0.87 to 0.92 dB over the corners (1.10 to 1.42 dB before), 1.87
       dB at 3 sigma at tt; a mirror of 120/0.5 gave no gain and cost 0.75 dB of dynamic range at ss_cold
       (doc/matching.md, attempt 3).
   * - M2
     - A split-path copy needs the full class-A bias in both paths, about 3.5 uW more than is left.
     - high
     - Dropped.
     - none
   * - M3
     - A static trim of port 3 has no observable on the pins, mends the high-pass alone and leaves part of its
       error at 70 C.
     - high
     - Planned only as a trim mode with the comparator as observable. That plan was reviewed (T1 to T10 below)
       and not built.
     - none; the trim mode was not built
   * - M4
     - A port taken from a capacitor's own current cannot make the notch.
     - medium
     - Not used.
     - none
   * - M5
     - Ten samples show only 74% yield at 95% confidence, and the CPU of the new rows was not counted.
     - medium
     - Rows of the project's own print each template's mean and 3 sigma over 30 samples at tt, and the
       functions bench runs one filter through its five functions in about 10 s instead of 27 s.
     - functions bench: about 10 s a run against 27 s with five instances; the step bench's 30 samples moved to the
       input_level bench's operating point (6 s a run against about 2 minutes).

Trim plan
---------

The Matching section of doc/matching.md planned a trim mode once enlarged copies were shown not to close the
function templates. The plan was given to one reviewer with only the specification, the architecture, the locked
limits and the plan, who worked its cases by arithmetic. The plan did not hold, so the trim mode was not built and
functions_mismatch stays on signoff/pending with its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - T1
     - A range of +-8% covers 1.26 sigma of m + a3 (6.35% sigma), so 21% of dice have no code for port 3 and 33
       to 48% have one of the four codes at an end. 4 sigma needs about +-28%, a trim copy of half a unit, 60% more
       gate on each port (about 9 ns of lag against a 7 ns allowance) and 0.88 uW of unsteered current. 64
       minimum-size cascodes split the current with about 28% error a unit, 1.1 LSB at the middle code.
     - high
     - None built. Recorded as a reason the trim does not close the budget.
     - none; the trim mode was not built
   * - T2
     - The comparator integrates the port's whole DC current, so the search nulls the bias sources' error and the
       core's z offset (10.5 nA sigma, a 1.4 V ramp on C2 in 2 ms against the 87 mV of the residual) with twice the
       weight of the step.
     - high
     - A search with the step off and one with it on, the code set to 3 t_on - 2 t_off. Not built.
     - none; the trim mode was not built
   * - T3
     - The 24 trim bits have no pins or storage on the specification's pins, and the counter's outputs do not
       show the sign of a single ramp on z.
     - high
     - A load port, a register and a sign latch would depart from the specification's pins. Not built.
     - none; the trim mode was not built
   * - T4
     - kzc/kz (0.86% sigma) can't be observed on z, and the search removes port 3's 1% centring, so the trimmed
       high-pass at f0/10 holds 2.0 to 2.2 sigma, not 4.8.
     - high
     - Read e at iout in high-pass, or enlarge the core's z and zc copies about 2.5 times. Not built.
     - none; the trim mode was not built
   * - T5
     - The unsteered share of each trim copy goes to the supply, up to 0.56 uW at the low-end code, which leaves
       less than 0.5 uW spare.
     - medium
     - Return it to a bias branch. Not built.
     - none
   * - T6
     - A transient trim search for every sample of functions_mismatch is about 720 runs of 2 ms, about 15 minutes of
       CI.
     - medium
     - Codes from DC operating points inside the functions bench. Not built.
     - none
   * - T7
     - The 5 mV input-offset margin was 0.14 mV in the plan, because the load's share of the offset does not scale
       with the pair.
     - medium
     - Size the pair and load from samples.
     - signoff run: follower_input_level_3sigma -4.49 to +4.39 mV over 30 samples at tt (input_level bench),
       met; nominal -0.39 to +0.63 mV over the corners; no-source margin 48.8 deg at ff_hot, met.
   * - T8
     - The all-pass budget reaches 4 sigma only with 0.5 dB of nominal ripple at ff_hot, which the plan needed but
       did not design, and the plan's 5.6% sigma does not follow from independent terms (7.8%).
     - medium
     - Design the lower ripple first, and take each template's sigma from the samples directly.
     - signoff run: nominal ripple 0.87 to 0.92 dB; 3 sigma from the 30 samples directly (ap_ripple_3sigma,
       1.89 dB)
   * - T9
     - 3 ns more lag costs 0.41 dB of dynamic range at ss_cold, not 0.16 dB.
     - low
     - Take the figure from the dynamic_range bench.
     - signoff run: 40.57 dB at ss_cold with the 2/4 copies, the zc lead, the follower's 1.95 Ib tail and its
       band-pass bias
   * - T10
     - Enlarged copies need about 15 times the current at constant lag, not 76, and DEM at 10 MHz draws about
       2.3 uW, not 4 uW. Both rejections stand.
     - low
     - doc/matching.md corrected.
     - none needed

Supply and temperature crossings
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - X1
     - Slow or typical transistors at 70 C left the follower's pair 53 mV of drain room; three functions failed.
     - high
     - Common gate on its own source, 2.75/0.3; 1.25 um zero-sink units; tail 1.95 Ib.
     - functions_slow_hot, osc_frequency_code31_slow_hot; make grid.
   * - X2
     - Fast transistors at 0 C: band-pass range 37.05 dB; follower and core second harmonics add when cold.
     - high
     - Band-pass runs the follower's copy chain at 2 Ib.
     - dynamic_range_fast_cold; dynamic_range at every crossing.
   * - X3
     - Code 1 at 1.98 V: z's swing passed vz by 12.9 mV, barely over the comparator's 12.7 mV 3-sigma offset.
     - high
     - A duty-cycle servo sets the offset sink at f, centring z on the comparator's threshold.
     - testmode_room rows, comparator_offset_3sigma; 24.9 mV least.
   * - X4
     - Code 31, band-pass, ss_cold: port 1's gate switch sat 96 mV under its threshold on the 2 Ib gate line.
     - high
     - Gate switches are nfet_01v8_lvt 0.42/0.35.
     - port_switch_drive; 177 mV at ss_cold.
