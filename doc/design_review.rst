Design review
=============

The plan was reviewed before design, by reviewers who had only the specification, the locked limits and the
plan, working concrete cases by reading and arithmetic. A second reading of the plan added cases S1 and S2. The
table keeps each failing case, its severity, the fix (or the reason for none), and the test or run that covers it
with its result. Results are from schematic runs of signoff/rakiq.toml.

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
     - functions bench: all-pass meets its template at all three corners, phase at f0 -200 to -204 deg.
   * - R2
     - A reversed zc copy or an inverting follower gives HP gain 2 at dc, BS 2 at f0, AP 3, and an all-pass
       phase of 0 at f0.
     - high
     - z and zc both remove If, x adds gm (v(z) - v(vz)) into f, every follower port pushes +Iin.
     - polarity bench (dc steps into the core): z copy 0.981, zc copy 0.993 to 0.997 (both remove If), x
       +9.6 to +9.9 uS, at tt, ss_cold and ff_hot. functions bench: 5 at tt. The planted fault
       swapped_pair_inputs is caught by the functions row.
   * - R3
     - The source returned to the 10 kOhm-fed vcm pin puts 1.9 mV on vcm, which the pair turns into current
       into f; the notch bottoms at -20.6 dB.
     - medium
     - The source returns to the ideal vcm node, vcm feeds only the follower amplifier's gate, the pair and
       comparator use vz.
     - notch bench with the 10 kOhm in place: 32.3 to 35.8 dB at the three corners. coupling bench at code 31:
       notch 24.8 to 27.5 dB, and 19 to 62 Ohm from Iin to v(vcm) at 300 kHz, so 0.3 Ib at code 31 puts under
       40 uV on vcm.
   * - R4
     - Pair gates at vcm leave the tail 0.06 to 0.10 V at ss, 0 C, so Ib2 is 34% low at code 31.
     - high
     - vz comes from a two-diode replica, about V_GS + 0.3 V.
     - headroom bench: tail 0.39 V (code 10) and 0.43 V (code 31) at ss_cold. span bench: 230.4 kHz at code 31,
       ss_cold.
   * - R5
     - At code 31 the loop's diode branch needs 1.644 V at ss, 0 C.
     - medium
     - The pfet diode's gate and drain sit at vss, so the branch is two diodes under the ib1 source.
     - devices bench: stack 1.259 V at ss_cold, code 31, 0.361 V left for the source (doc/devices.md).
   * - R6
     - The follower amplifier at 0.25 Ib has 96 to 135 nV/rtHz, which the 50 pF source turns into 44 to 89 times
       2q Ib of noise.
     - high
     - The amplifier runs at 1.5 Ib, its loads in strong inversion.
     - dynamic_range bench per-device listing: the amplifier pair and loads are about 19% of the output noise
       at tt. The row is missed for distortion (doc/dynamic_range.md).
   * - R7
     - The loop's own noise is high-passed and flat above f0; unfiltered sources and nfet_01v8 flicker take the
       range to 37.7 dB.
     - high
     - Low gm/I mirrors, no nfet_01v8 in the signal copies, noise budget from the per-device listing.
     - dynamic_range bench at every corner: 2.3 to 3.1 nA rms; dynamic range 33.8 to 35.8 dB, pending.
   * - R8
     - Matching of the loop, the z copy and the pair load adds 6.2, 6.2 and 4.5% of Q at 3 sigma with 20 um2
       devices.
     - high
     - The translinear quad, Ib1 and Ib2 branches at 150 um2 and more. The sensor, its copies and the pair load
       are at 75 um2, because at 150 um2 their poles raised Q to 1.24, and the follower's copies are at 30 and 37.5
       um2 for their speed; the lost matching is covered by the 30-sample runs.
     - bandpass bench, 30 samples at each corner: Q from 0.929 to 1.090 (ss_cold, mean + 3 sigma). Not run: the
       term-by-term split.
   * - R9
     - The MIM low corner with its perimeter term and mismatch give 26.7% f0 error at ff_hot.
     - high
     - Same device areas, C1 and C2 from 3.78 pF units, f0 centred near 96 kHz at tt.
     - bandpass bench, 30 samples: f0 from 77.1 kHz (ss_cold, mean - 3 sigma) to 122.2 kHz (ff_hot, mean +
       3 sigma). The same bench reads C1 and C2 from the netlist: 60.4 and 15.1 pF at tt, 67.7 and 16.9 pF at cap
       high (ss_cold), 53.5 and 13.4 pF at cap low (ff_hot).
   * - R10
     - A free-running counter clock and an f-stage under-counted at 4.5 Ib put power at 26 uW.
     - high
     - The counter's clock is gated by test_en (with the counter), the comparator output is tied low in filter
       mode, power budgeted branch by branch.
     - power bench: 22.1 uW at tt (all-pass), branch currents in its log. The counter's gated netlist is not in
       the bench yet.
   * - R11
     - With the electrode removed, the follower's margin falls to 17 to 26 deg.
     - medium
     - A 10 pF MIM on iin and a zero in the amplifier make the source capacitance the dominant pole.
     - loop bench, codes 1, 10, 31, three corners: 70.2 to 99.5 deg with 50 pF, 46.7 to 81.5 deg with none
       (lowest at ff_hot, code 31), 78.6 to 92.8 deg with 100 pF. step bench (0.3 Ib step, no source
       capacitance, high-pass): iin peaks 3.2 to 6.1 mV above its final value and decays with no undershoot at
       the three corners.
   * - R12
     - The counter had no timeout, reset or synchronised test_en.
     - medium
     - Synchronised test_en clearing all state, timeout of 2^17 cycles.
     - Comes with the counter (pending).
   * - R13
     - Eight periods at 10 MHz into 12 bits floor at 19.5 kHz.
     - medium
     - Repeat with the clock divided by 4 and set range.
     - Comes with the counter (pending).
   * - R14
     - A 32-period wait lets a slow start be counted.
     - medium
     - The counter waits 64 periods.
     - Comes with the counter; the testmode bench shows the oscillation settled within 1.1 periods.
   * - R15
     - The test-mode transient with the counter in ngspice was not in the CPU budget.
     - low
     - Budget about 3 minutes a corner.
     - Comes with the counter. The testmode transient alone takes about 35 s a corner.
   * - S1
     - The counter's clock stops while test_en is low, so its synchronised clear never acts and a second test
       returns the first result.
     - high
     - Clear asynchronously from raw test_en, release through the synchroniser; two measurements in the bench.
     - Not built yet (pending counter_clear).
   * - S2
     - The f0 rows can pass on a schematic core although the specification asks for the extracted one.
     - medium
     - span and bandpass must run with the extracted rakiq_ccfta and fail when it is missing or stale.
     - Not built yet (pending extracted_f0_rows); ss_cold sits at 77.1 kHz against 75 kHz on the schematic.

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
     - (follower build)
   * - F2
     - A pfet_01v8 gate line of 0.3 pF has its pole at 5.8 MHz (gm 11 uS at 0.63 uA), not 10 MHz, and the copy
       chain alone gives 0.73% second harmonic at 0.46 Ib (0.71 to 0.74% over the corners) against 0.25%.
     - high
     - Gate lines of 0.1 pF or less including the devices (0.23% in the reviewer's run), a chain biased at 1.7
       Ib, or buffered gate lines.
     - (follower build)
   * - F3
     - With F2 the port and core second harmonics add to 1.48% at 0.46 Ib, and the booster adds 1.3 nA rms of
       noise, so the range at ss_cold is about 35 dB. The sink and source at 6 Ib and 5 Ib are missing from the
       noise budget.
     - high
     - Fix F2, take the 15 pF off iin, and count the sink, source and flicker in the budget.
     - (follower build)
   * - F4
     - 12.7 Ib in the follower is 14.4 uW, and the filter 27.6 uW at tt against 25 uW.
     - high
     - The low-power variant (common gate 4 Ib, booster 1 Ib) with current found in the first cut's overrun; the
       1 MHz target recorded as unmet if the power can't pay for it.
     - (follower build)
   * - F5
     - The copy chain adds 1.7 deg and 0.2 dB, so the port lags 4.5 deg at 100 kHz (target 3 deg) and reads
       -1.07 dB at 1 MHz (target 0.5 dB).
     - medium
     - Remove the 15 pF and 10 kOhm from iin and set the crossover with no source at the drive node; faster gate
       lines.
     - (follower build)
   * - F6
     - A pfet diode at L 1 um or more needs 1.07 V at ss_cold, so the input stack reaches 1.72 V against 1.62 V,
       and the common gate's gate sits at 1.22 to 1.26 V, which leaves the booster's load 0.36 to 0.40 V.
     - medium
     - pfet diode at L 0.5 um with W/L of 80 or more, or a low-voltage cascode diode; the sizes written into the
       plan.
     - (follower build)
