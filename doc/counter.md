# Reciprocal counter

The counter (rtl/rakiq_counter.sv, module rakiq_counter) reads the test-mode oscillation as a code. It counts
10 MHz clock cycles over 8 periods of the comparator output after letting the oscillation settle for 64
periods. Frequencies below the 12-bit range are measured again with a quarter of the clock rate. The block is
synthesisable SystemVerilog with plain scalar and vector ports, and it carries a `timescale` so that it can be
co-simulated in ngspice through d_cosim with Icarus.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | 10 MHz clock, free-running in both modes |
| test_en | input | 1 | high for test mode; low clears the counter and stops its clock |
| comp | input | 1 | comparator output, asynchronous |
| count | output | 12 | result, valid while done is high with timeout and overflow low, in a measurement started after test_en was low for at least 100 ns since power-up |
| range | output | 1 | the result was counted at a quarter of the clock rate |
| done | output | 1 | a result or a timeout is ready; held until test_en falls |
| overflow | output | 1 | the count at a quarter of the clock rate overflowed too; count reads 4095 |
| timeout | output | 1 | 2^17 clock cycles passed without a result |

Every output is 0 while test_en is low. test_en must be low at power-up, or be taken low for at least one clock
cycle (100 ns) before the first measurement (see Power-up).

## Operation

The clock is gated inside the block. A latch takes test_en while clk is low, and its output is ANDed with clk,
so the gated clock has no glitch and stays low in filter mode. Every flip-flop runs on the gated clock.

All state clears asynchronously when test_en falls. The two release flip-flops are cleared by test_en itself,
and their output clears the rest of the block, so that the clear acts at once and is released synchronously,
two gated clock cycles after test_en rises. A clear that waited for a clock edge would never act, because the
gated clock stops as soon as test_en is low. The comparator passes through two flip-flops, and a third one
finds its rising edges. The synchroniser is cleared high, so that a comparator that is already high at the
release is not taken for an edge.

The controller has four one-hot states.

| State | Action | Next |
|---|---|---|
| start | clears the counters and flags | wait, on the next clock |
| wait | counts comparator rises; the first one starts 64 periods | count, on the 65th rise |
| count | counts clock cycles until the 8th rise | hold with the result, or wait again after an overflow |
| hold | keeps count and the flags | only a clear leaves it |

The first count adds one every clock cycle. If it passes 4095, range is set and the count starts again from
the next comparator rise, adding one every fourth clock cycle (a count enable, not a divided clock). If that
count passes 4095 too, overflow is set and count saturates at 4095. A timer starts at the release and sets
timeout and done after 2^17 cycles (13.1 ms) without a result. The frequency follows from the code:

| range | Frequency | Counted range |
|---|---|---|
| 0 | 80 MHz / count | 19.54 kHz and above |
| 1 | 20 MHz / count | 4.88 to 19.54 kHz |

A code is exact to one count (0.125% at 100 kHz and 0.39% at 310 kHz). Below 4.88 kHz the 64 periods of waiting
alone take longer than the timeout, so overflow is only seen when the frequency falls during a measurement.

A measurement takes the time to the first rise, 64 periods of waiting and 8 of counting. With range set, the
first count runs for 409.6 us and the second starts from the next rise.

| Comparator | Code | range | Measurement time |
|---|---|---|---|
| 10 kHz | 2000 | 1 | 7.7 to 7.8 ms (77 periods) |
| 100 kHz | 800 | 0 | 720 to 730 us (72 periods) |
| 310 kHz | 258 | 0 | 232 to 236 us (72 periods) |

### Power-up

The flip-flops have no power-on clear, so the counter relies on test_en. While test_en is low the clear acts on
its level, and every flip-flop is cleared whatever it held at power-up while the gated clock stays stopped. The
chip's test register, which its own power-on reset clears, is expected to hold test_en low at power-up.

With test_en high from power-up no clear comes, and a result cannot be trusted. An unused state code leads to the
start state, which clears the counters and flags, but the synchroniser keeps its power-up contents and can add one
rise to the wait. From wait the counter may start counting after fewer than 64 periods, from count it can finish
with a wrong code, and from hold it keeps done and count as they powered up, with done possibly low for good.
Such a result can show done high with overflow and timeout low, so it looks valid. One clock cycle of test_en low
clears all of it, and the next measurement is correct.

## Testbench

benches/counter/rakiq_counter_tb.sv runs in Icarus (`make counter`, or `sh benches/counter/run.sh`, the command of
the counter bench). Every run starts at time zero, and the runs' figures are added. One run starts with test_en
high and the registers unknown, one with test_en low followed by every other case, and 24 start from a set
power-up state. A code is checked against the exact count (8 periods at 10 MHz, or at 2.5 MHz with range) within
one count. Unknown (X or Z) outputs are counted on every output change and every clock edge, from time zero in
the reset and power-up cases and after the second clock when test_en is high with the registers unknown. Every
case ends with test_en low, where the outputs must clear within 1 ns and the gated clock must not toggle.

The rise of done is timed in every measurement against the comparator rises, from the pins alone. The
synchroniser first samples comp on the third clock rise after test_en, and done must rise 1 to 4 clock cycles
after the 73rd comparator rise from that sample (the design takes 2 to 3). When the first count passes 4095, the
divided count starts from the first rise more than 4096 cycles after the 65th, and done follows its 8th rise, or
4 x 4096 cycles after its start when overflow is set. A divided count with a rise within 3 clock cycles of the end of
the first count fails rather than guess. A wait one period longer or shorter moves done by a whole comparator period,
at least 32 clock cycles at 310 kHz.

| Case | Checked |
|---|---|
| test_en high at time zero | 310 kHz reads 258, no unknown output after the second clock |
| reset | outputs cleared and known from time zero, no gated clock edge in filter mode, then 800 at 100 kHz |
| power-up, test_en low | state start, wait, count, hold, 0000 or an unused code, and seeded random counters, flags, synchroniser and gate latch set at time zero: outputs cleared within 1 ns and known, no gated clock edge, then 258 at 310 kHz |
| power-up, test_en high | the same states: outputs known while the comparator runs for 20 periods, then test_en low for one clock cycle and 258 at 310 kHz |
| comparator stuck low, stuck high, single edge | no result before 2^17 cycles, then done and timeout within 8 more |
| random phase | six measurements at 310 kHz with test_en rising at seeded random phases of the clock |
| test_en falling mid-count | outputs cleared at once, then a fresh 258 at 310 kHz |
| two measurements | 800 at 100 kHz, held, then test_en low for 50 us with the clock running, then 258 at 310 kHz with done low at the start |
| frequencies | 8.9 kHz (2247, range), 17.9 kHz (1117, range), 19.6 kHz (4081 or 4082), 100 kHz (800), 310 kHz (258) |
| overflow | 100 kHz during the wait, then 4 kHz: overflow, range and 4095 |
| recorded edges | comparator rises from the transistor test-mode run, against the periods between them |

The power-up states are set by assigning the flip-flops and the gate latch at time zero, before test_en takes its
level, with seeds 5501 and 8803. The release flip-flops are set released, because a zero there would clear the
rest as test_en low does.

The recorded case tests/cases/counter/comp_edges.txt holds the comparator's 91 rising edges after test_en from
the testmode_counter bench at tt with the extracted core (95.66 kHz mean), and it is made by `make edges`, which
runs `signoff sim signoff/rakiq.toml testmode_counter --corner tt` and `python -m rakiq_meas.edges`. The
testbench replays them from the record's test_en time and checks the code against the periods that the counter
sees, within one count.

`signoff sim signoff/rakiq.toml counter` gives failures = 0 and checks = 483 in 4.5 s of CPU time. Two planted
faults are [[fault]] entries in signoff/rakiq.toml, run by `signoff run`. Each was applied with `patch -p1` to a
copy of the project, where the same command gives:

| Fault | Slip | Result |
|---|---|---|
| tests/faults/clear_on_gated_clock.patch | the clear taken on the gated clock | failures = 220 of 414 |
| tests/faults/wait_63.patch | a wait of 63 periods | failures = 41 of 442 |

Waits of 60, 62 and 65 periods, set by hand in copies, give 41 failures each.

## Implementation

flow/run.sh runs the stock OpenROAD flow for sky130hd in build/flow and then times the routed design
(`make flow`, or the flow bench). The flow reads the RTL with the slang front end and repairs at two corners
(CORNERS = slow fast). The SDC (flow/rakiq_counter.sdc) sets a 100 ns clock, 10 ns input and output delays and
a 5% derate, early and late, on cells and nets. The flow uses HOLD_SLACK_MARGIN = 0.1 ns, NUM_CORES = 2 and
OR_SEED = 7. The clock tree is built on the gated net alone, with clkbuf_4, because buffers between clk and the
gate would toggle in filter mode.

| Corner | Liberty | Setup slack | Hold slack |
|---|---|---|---|
| slow | ss, 100 C, 1.60 V | 39.642 ns | 0.410 ns |
| fast | ff, -40 C, 1.95 V | 39.864 ns | 0.173 ns |

Each corner is timed in an OpenROAD session of its own, with that Liberty file alone, the flow's extracted
parasitics (6_final.spef), propagated clocks and the 5% derate. The worst setup path runs from test_en into the
gate latch, which opens when clk falls. The worst hold check at the fast corner is the gate's own (the latch
output against the fall of clk at the AND), and at the slow corner the removal of the clear. Detailed routing ends with
0 violations. The block is 100.8 by 100.8 um with 3920 um2 of cells (506 instances with fill and taps, 63
flip-flops and the gate latch). The flow bench took 113 s and 151 s of CPU time.

## Power

Power is estimated by OpenROAD's report_power on the routed design with the typical Liberty (tt, 25 C, 1.8 V)
and the extracted parasitics, with activities set by hand (flow/sta.tcl). It is not a simulation.

| Mode | Activities | Power |
|---|---|---|
| filter (test_en low, 10 MHz on clk) | inputs and registers static, clock stopped at the gate | 0.285 uW |
| clk pin load in filter mode | 15.1 fF at 1.8 V and 10 MHz, charged by the clock's driver | 0.488 uW |
| test mode at 100 kHz | timer bit n 2^-n per cycle, cycle counter 8/72 of that, comparator 0.02 per cycle | 49.9 uW |

In filter mode the gate latch's clock pin takes 0.271 uW of the 0.285 uW and leakage is 1.7 nW. report_power
counts no cell for the clk pin's wire and pin load, so that figure is computed from the net's capacitance.
Test mode spends 26.6 uW in the flip-flops and 22.2 uW in the clock tree. In filter mode the clock's activity
is stopped at the gate's output by set_sense, because OpenSTA otherwise carries it past the gate, and case
analysis on the gate's enable crashed report_power in this OpenROAD build.

## With the transistors

The testmode_counter bench runs the counter with the whole filter on transistors in one ngspice transient, at every
corner. d_cosim runs rtl/rakiq_counter.sv in Icarus (build/rtl/rakiq_counter.vvp, made by `make rtl`). test_en and
comp reach it through bridges at vdd/2 from the analog pins, and its 10 MHz clock is an event source with 1 ns
edges. A wrapper (benches/counter/rakiq_counter_cosim.sv) writes the result to counter.txt when done rises, so no
event comes back into ngspice. It also writes the time of the third clock rise after test_en, where the
synchroniser first samples comp. The post script finds the comparator rises after that time on the analog waveform,
requires done within 1 to 4 clock cycles of the 73rd, and compares the code with the length of the 65th to 73rd
rises in clock cycles (row testmode_counter, within one count). It fails when a rise lies within 3 clock cycles of
the first sample, because the counter may or may not see it.

Figures from the testmode_counter bench in `signoff run` (the command `signoff sim signoff/rakiq.toml
testmode_counter --corner C` runs one corner), extracted core.

| Corner | Code | From the comparator's periods | done after test_en | done after the 73rd rise |
|---|---|---|---|---|
| tt | 839 | 839.13 | 760.4 us | 2.48 cycles |
| ss_cold | 960 | 960.31 | 868.6 us | 2.66 cycles |
| ff_hot | 735 | 734.49 | 675.5 us | 2.63 cycles |

The clock_gate bench runs a real-edged clock (1 ns edges through 1 kOhm) through the cells that the flow placed on
clk and test_en, on the kit's transistors: test_en's input buffer, the gate's latch and AND, and the tree's root
with its eight leaves. test_en rises and falls once in a low and once in a high phase of the clock, and each of
the 40 pulses that the gate must pass is checked whole, with none missing or added (row clock_gate_pulses).

| Corner | Pulse errors | Filter-mode supply power | clk pin load |
|---|---|---|---|
| tt | 0 of 40 | 0.128 uW | 12.0 fF |
| ss_cold | 0 of 40 | 0.096 uW | 11.7 fF |
| ff_hot | 0 of 40 | 0.352 uW | 12.0 fF |

The filter-mode power is held by the row counter_filter_power (0.5 uW). The pin load is charged by the chip's
clock driver, 0.31 to 0.47 uW at 10 MHz. `make testmode_clock` runs the testmode_counter bench with the
real-edged clock in place of the event source, once at tt, outside CI. It was run once, on the netlist before the
core's five-to-one loop and the present follower input sizes and with the outputs read as events: the code was 822
against 822.46 from the comparator's periods, and the run took 36.6 minutes of CPU. It was not run again after the
counter's result moved into its wrapper.

## Not run

The routed netlist has not been simulated at gate level, and only its clock entry runs on transistors. DRC and
LVS of the counter's layout were not run.
