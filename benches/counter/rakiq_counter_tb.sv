`timescale 1ns/1ps

module rakiq_counter_tb;

  localparam real CLOCK_NS = 100.0;
  localparam int TIMER_CYCLES = 1 << 17;
  localparam int WAIT_PERIODS = 64;
  localparam int COUNT_PERIODS = 8;
  localparam int FIRST_COUNT_CYCLES = 4096;
  localparam int DONE_DELAY_MIN = 1;
  localparam int DONE_DELAY_MAX = 4;

  logic clk = 1'b0;
  logic test_en;
  logic comp = 1'b0;
  logic [11:0] count;
  logic range;
  logic done;
  logic overflow;
  logic timeout;

  rakiq_counter dut (
    .clk(clk),
    .test_en(test_en),
    .comp(comp),
    .count(count),
    .range(range),
    .done(done),
    .overflow(overflow),
    .timeout(timeout)
  );

  always #(CLOCK_NS / 2) clk = ~clk;

  int checks = 0;
  int failures = 0;
  int seed = 20240611;
  string case_name = "";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s at %0t (count %0d range %b done %b overflow %b timeout %b)",
               case_name, what, $time, count, range, done, overflow, timeout);
    end
  endtask

  // unknown outputs, watched on every change and every clock
  // icarus takes if ($isunknown({...})) as true for a known concatenation, so the xor reduction is compared instead
  bit watch_unknown = 1'b0;
  int unknown_seen = 0;

  function automatic bit outputs_unknown();
    return (^{count, range, done, overflow, timeout}) === 1'bx;
  endfunction

  always @(count, range, done, overflow, timeout, posedge clk)
    if (watch_unknown && outputs_unknown())
      unknown_seen++;

  task automatic watch_from_now();
    unknown_seen = 0;
    watch_unknown = 1'b1;
    #0.001;
    if (outputs_unknown())
      unknown_seen++;
  endtask

  task automatic check_known(input string what);
    check(unknown_seen == 0, $sformatf("%0d unknown output values %s", unknown_seen, what));
    unknown_seen = 0;
  endtask

  // gated clock edges while test_en is low
  bit watch_gate = 1'b0;
  int gate_edges = 0;

  always @(posedge dut.gated_clock)
    if (watch_gate)
      gate_edges++;

  // the rise of done against the comparator rises, from the pins alone
  // the synchroniser first samples comp on the third clock rise after test_en, so a rise before it is not seen
  bit check_done = 1'b1;
  bit done_timed = 1'b0;
  int enabled_clocks = 0;
  real sampling_ns = -1;
  real seen_rise[$];

  always @(posedge test_en) begin
    enabled_clocks = 0;
    sampling_ns = -1;
    seen_rise.delete();
  end

  always @(negedge test_en)
    sampling_ns = -1;

  always @(posedge clk)
    if (test_en === 1'b1) begin
      enabled_clocks++;
      if (enabled_clocks == 3)
        sampling_ns = $realtime;
    end

  always @(posedge comp)
    if (sampling_ns >= 0)
      seen_rise.push_back($realtime);

  always @(posedge done) begin
    real done_ns;
    done_ns = $realtime;
    #1;
    if (check_done && test_en === 1'b1 && !timeout)
      check_done_time(done_ns);
  end

  // first seen rise after a time, with none closer to it than three clocks
  function automatic int first_rise_after(input real from_ns);
    for (int k = 0; k < seen_rise.size(); k++)
      if (seen_rise[k] > from_ns)
        return (seen_rise[k] - from_ns > 3 * CLOCK_NS
                && (k == 0 || from_ns - seen_rise[k - 1] > 3 * CLOCK_NS)) ? k : -1;
    return -1;
  endfunction

  task automatic check_done_time(input real done_ns);
    int closing;
    int restart;
    real reference_ns;
    real delay;
    string rule;
    done_timed = 1'b1;
    if (sampling_ns < 0) begin
      check(1'b0, "done rises before the counter samples comp");
      return;
    end

    // the 73rd rise closes a direct count, and a divided one starts from the first rise 4096 cycles after the 65th
    if (!range) begin
      closing = WAIT_PERIODS + COUNT_PERIODS;
      rule = $sformatf("rise %0d", closing + 1);
    end else begin
      restart = -1;
      if (seen_rise.size() > WAIT_PERIODS)
        restart = first_rise_after(seen_rise[WAIT_PERIODS] + FIRST_COUNT_CYCLES * CLOCK_NS);
      check(restart > 0, "a rise 4096 cycles after rise 65 starts the divided count, none within three clocks");
      if (restart <= 0)
        return;
      closing = overflow ? restart : restart + COUNT_PERIODS;
      rule = overflow ? $sformatf("rise %0d and 4 x 4096 cycles", restart + 1) : $sformatf("rise %0d", closing + 1);
    end
    check(closing < seen_rise.size(), $sformatf("done with %0d rises seen, its count closes at %s",
                                                 seen_rise.size(), rule));
    if (closing >= seen_rise.size())
      return;

    reference_ns = seen_rise[closing] + (overflow ? 4 * FIRST_COUNT_CYCLES * CLOCK_NS : 0.0);
    delay = (done_ns - reference_ns) / CLOCK_NS;
    check(delay >= DONE_DELAY_MIN && delay <= DONE_DELAY_MAX,
          $sformatf("done %.2f clocks after %s, expected %0d to %0d", delay, rule, DONE_DELAY_MIN, DONE_DELAY_MAX));
  endtask

  // comparator
  task automatic comp_square(input real period_ns, input int periods);
    repeat (periods) begin
      comp = 1'b1;
      #(period_ns / 2);
      comp = 1'b0;
      #(period_ns / 2);
    end
  endtask

  function automatic real random_ns(input real span_ns);
    return ($unsigned($random(seed)) % 1_000_000) * span_ns / 1_000_000.0;
  endfunction

  // test_en
  task automatic enable_at_random_phase();
    #(random_ns(CLOCK_NS));
    test_en = 1'b1;
  endtask

  task automatic disable_and_check(input real hold_ns);
    test_en = 1'b0;
    #1;
    check(count == 0 && !range && !done && !overflow && !timeout, "outputs cleared within 1 ns of test_en low");
    #(CLOCK_NS);
    gate_edges = 0;
    watch_gate = 1'b1;
    #(hold_ns);
    watch_gate = 1'b0;
    check(gate_edges == 0, $sformatf("%0d gated clock edges while test_en is low", gate_edges));
    check(count == 0 && !done, "outputs stay cleared while test_en is low");
  endtask

  // one measurement: test_en rises, the comparator runs until a result
  function automatic real expected_code(input real period_ns, input bit divided);
    return COUNT_PERIODS * period_ns / (divided ? 4 * CLOCK_NS : CLOCK_NS);
  endfunction

  function automatic bit code_matches(input real expected, input bit divided);
    real error;
    error = count - expected;
    if (error < 0)
      error = -error;
    // a direct count is the floor or the ceiling of the exact one; the divided count can lose one more quarter
    return divided ? error <= 1.0 : error < 1.0;
  endfunction

  task automatic measure(input real period_ns, input bit divided, input string what);
    real expected;
    int periods;
    expected = expected_code(period_ns, divided);
    periods = WAIT_PERIODS + COUNT_PERIODS + (divided ? COUNT_PERIODS + 2 : 0) + 3;
    check(!done, {what, ": done is low after test_en rises"});
    done_timed = 1'b0;
    #(random_ns(period_ns));
    comp_square(period_ns, periods);
    check(done_timed, {what, ": the rise of done was timed against the comparator"});
    check(done && !timeout && !overflow && range == divided && code_matches(expected, divided),
          $sformatf("%s: code %0d, range %b, expected %.2f with range %b", what, count, range, expected, divided));
  endtask

  // timeout with no usable comparator edges
  task automatic expect_timeout(input string what);
    #((TIMER_CYCLES - 8) * CLOCK_NS);
    check(!done, {what, ": no result before 2^17 cycles"});
    #(16 * CLOCK_NS);
    check(done && timeout && !overflow && count == 0,
          $sformatf("%s: done and timeout within 2^17 + 8 cycles of test_en", what));
  endtask

  // comparator edges recorded from the transistor test-mode run
  real recorded_rise[$];
  real recorded_enable_ns;

  task automatic read_record(input string path);
    int file;
    int fields;
    int unreadable;
    string line;
    string key;
    real value;
    recorded_enable_ns = -1;
    unreadable = 0;
    file = $fopen(path, "r");
    check(file != 0, {"record ", path, " opens"});
    if (file == 0)
      return;
    while ($fgets(line, file)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#")
        continue;
      fields = $sscanf(line, "%s %f", key, value);
      if (fields == 2 && key == "test_en_ns")
        recorded_enable_ns = value;
      else if (fields == 2 && key == "rise_ns")
        recorded_rise.push_back(value);
      else begin
        unreadable++;
        $display("record line '%s' is not understood", line);
      end
    end
    $fclose(file);
    check(unreadable == 0, $sformatf("%0d record lines not understood", unreadable));
  endtask

  task automatic replay_record(input string path);
    real base_ns;
    real release_ns;
    real expected;
    int first;
    read_record(path);
    check(recorded_enable_ns >= 0 && recorded_rise.size() > WAIT_PERIODS + COUNT_PERIODS + 1,
          $sformatf("record has test_en and %0d rises", recorded_rise.size()));
    if (recorded_enable_ns < 0 || recorded_rise.size() <= WAIT_PERIODS + COUNT_PERIODS + 1)
      return;

    base_ns = $realtime;
    done_timed = 1'b0;
    fork
      begin
        #(recorded_enable_ns);
        test_en = 1'b1;
        for (int cycle = 0; cycle < 10 && dut.clear_n !== 1'b1; cycle++)
          @(posedge clk);
        #1;
        release_ns = $realtime - base_ns;
      end
      for (int k = 0; k < recorded_rise.size(); k++) begin
        #(base_ns + recorded_rise[k] - $realtime);
        comp = 1'b1;
        if (k + 1 < recorded_rise.size())
          #((recorded_rise[k + 1] - recorded_rise[k]) / 2);
        else
          #((recorded_rise[k] - recorded_rise[k - 1]) / 2);
        comp = 1'b0;
      end
    join

    // the first rise that the counter can see is the first one after its release
    first = 0;
    while (first < recorded_rise.size() && recorded_rise[first] < release_ns)
      first++;
    check(first + WAIT_PERIODS + COUNT_PERIODS < recorded_rise.size()
          && recorded_rise[first] - release_ns > 2 * CLOCK_NS
          && (first == 0 || release_ns - recorded_rise[first - 1] > 2 * CLOCK_NS),
          "no recorded rise within two clocks of the release, and enough rises after it");
    if (first + WAIT_PERIODS + COUNT_PERIODS >= recorded_rise.size())
      return;
    expected = (recorded_rise[first + WAIT_PERIODS + COUNT_PERIODS] - recorded_rise[first + WAIT_PERIODS]) / CLOCK_NS;
    check(done_timed, "the rise of done was timed against the recorded rises");
    check(done && !timeout && !range && !overflow && code_matches(expected, 1'b0),
          $sformatf("recorded edges: code %0d, expected %.2f", count, expected));
  endtask

  // power-up: every flip-flop and the gate latch set at time zero to a state and seeded random values
  task automatic state_code(input string name, inout int power_seed, output logic [3:0] code);
    // icarus mis-compares strings in a case statement
    if (name == "start")
      code = dut.START;
    else if (name == "wait")
      code = dut.WAIT;
    else if (name == "count")
      code = dut.COUNT;
    else if (name == "hold")
      code = dut.HOLD;
    else if (name == "zero")
      code = 4'b0000;
    else
      do
        code = $random(power_seed);
      while ($countones(code) < 2);
  endtask

  task automatic power_up(input logic [3:0] code, inout int power_seed);
    dut.gate_enable = $random(power_seed);
    // the release flip-flops start released, because a zero there would clear the rest as test_en low does
    dut.release_sync = 2'b11;
    dut.comp_sync = $random(power_seed);
    dut.state = code;
    dut.edges = $random(power_seed);
    dut.cycles = $random(power_seed);
    dut.divider = $random(power_seed);
    dut.timer = $random(power_seed);
    dut.count = $random(power_seed);
    dut.range = $random(power_seed);
    dut.done = $random(power_seed);
    dut.overflow = $random(power_seed);
    dut.timeout = $random(power_seed);
  endtask

  task automatic power_up_case(input string name, input bit enable_high, input int power_seed);
    logic [3:0] code;
    string level;
    level = enable_high ? "high" : "low";
    case_name = $sformatf("power-up in %s, seed %0d, test_en %0s", name, power_seed, level);
    state_code(name, power_seed, code);
    power_up(code, power_seed);
    check(dut.state === code, "state set at time zero");

    // test_en is set after the flip-flops start waiting, so that its level clears them as in silicon
    #0;
    if (!enable_high) begin
      test_en = 1'b0;
      watch_from_now();
      #1;
      check(count == 0 && !range && !done && !overflow && !timeout, "outputs cleared within 1 ns of time zero");
      gate_edges = 0;
      watch_gate = 1'b1;
      #(100 * CLOCK_NS);
      watch_gate = 1'b0;
      check(gate_edges == 0, $sformatf("%0d gated clock edges from time zero with test_en low", gate_edges));
      check(count == 0 && !done, "outputs stay cleared while test_en is low");
      enable_at_random_phase();
      measure(1e9 / 310e3, 1'b0, "310 kHz after power-up with test_en low");
      disable_and_check(1_000);
      check_known("from time zero");
      return;
    end

    // with test_en high from power-up no result is valid; one clock cycle of test_en low recovers
    test_en = 1'b1;
    check_done = 1'b0;
    watch_from_now();
    comp_square(1e9 / 310e3, 20);
    check_known("from time zero with test_en high");
    $display("before the recovery: done %b count %0d range %b overflow %b timeout %b, state %b",
             done, count, range, overflow, timeout, dut.state);
    #(random_ns(CLOCK_NS));
    test_en = 1'b0;
    #1;
    check(count == 0 && !range && !done && !overflow && !timeout, "outputs cleared within 1 ns of test_en low");
    #(CLOCK_NS - 1);
    test_en = 1'b1;
    check_done = 1'b1;
    measure(1e9 / 310e3, 1'b0, "310 kHz after test_en low for one clock cycle");
    disable_and_check(1_000);
    check_known("after the recovery");
  endtask

  // a hung run ends with a failure of its own
  localparam real WATCHDOG_NS = 200e6;

  initial begin
    #(WATCHDOG_NS);
    failures++;
    $display("FAIL watchdog: the run did not end within %.0f ms", WATCHDOG_NS / 1e6);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  initial begin
    string start;
    string edges_path;
    string power_state;
    int power_seed;
    $timeformat(-9, 1, " ns", 0);
    if (!$value$plusargs("test_en_at_zero=%s", start))
      start = "low";
    if (!$value$plusargs("edges=%s", edges_path))
      edges_path = "tests/cases/counter/comp_edges.txt";

    if ($value$plusargs("power_up=%s", power_state)) begin
      if (!$value$plusargs("seed=%d", power_seed))
        power_seed = 1;
      seed = seed + power_seed;
      power_up_case(power_state, start == "high", power_seed);
    end else if (start == "high") begin
      // test_en high from time zero: no asynchronous clear ever comes
      case_name = "test_en high at time zero";
      test_en = 1'b1;
      #(2 * CLOCK_NS + 1);
      watch_from_now();
      measure(1e9 / 310e3, 1'b0, "310 kHz after power-up with test_en high");
      check_known("after the second clock");
    end else begin
      // reset test
      case_name = "reset";
      test_en = 1'b0;
      watch_from_now();
      #(10 * CLOCK_NS);
      check(count == 0 && !range && !done && !overflow && !timeout, "outputs cleared by test_en low at time zero");
      gate_edges = 0;
      watch_gate = 1'b1;
      #(100 * CLOCK_NS);
      watch_gate = 1'b0;
      check(gate_edges == 0, "no gated clock edge in filter mode from time zero");
      enable_at_random_phase();
      measure(10_000, 1'b0, "100 kHz after the reset");
      disable_and_check(5_000);
      check_known("from time zero");

      case_name = "comparator stuck low";
      comp = 1'b0;
      enable_at_random_phase();
      expect_timeout("stuck low");
      disable_and_check(2_000);
      check_known("");

      case_name = "comparator stuck high";
      comp = 1'b1;
      enable_at_random_phase();
      expect_timeout("stuck high");
      comp = 1'b0;
      disable_and_check(2_000);
      check_known("");

      case_name = "single edge";
      comp = 1'b0;
      enable_at_random_phase();
      fork
        expect_timeout("single edge");
        begin
          #(10_000);
          comp = 1'b1;
          #(5_000);
          comp = 1'b0;
        end
      join
      disable_and_check(2_000);
      check_known("");

      case_name = "random phase";
      for (int trial = 0; trial < 6; trial++) begin
        enable_at_random_phase();
        measure(1e9 / 310e3, 1'b0, $sformatf("310 kHz, trial %0d", trial));
        disable_and_check(1_000 + random_ns(CLOCK_NS));
      end
      check_known("");

      case_name = "test_en falling mid-count";
      enable_at_random_phase();
      fork
        comp_square(10_000, WAIT_PERIODS + COUNT_PERIODS + 4);
        begin
          #((WAIT_PERIODS + 5) * 10_000);
          check(dut.state == dut.COUNT && !done, "counting when test_en falls");
          disable_and_check(20_000);
        end
      join
      enable_at_random_phase();
      measure(1e9 / 310e3, 1'b0, "310 kHz after the interrupted count");
      disable_and_check(2_000);
      check_known("");

      case_name = "two measurements";
      enable_at_random_phase();
      measure(10_000, 1'b0, "first at 100 kHz");
      comp_square(10_000, 20);
      check(done && count >= 799 && count <= 801, "first result held while test_en stays high");
      disable_and_check(50_000);
      enable_at_random_phase();
      #(4 * CLOCK_NS);
      check(!done && count == 0, "second measurement does not return the first result");
      measure(1e9 / 310e3, 1'b0, "second at 310 kHz");
      disable_and_check(2_000);
      check_known("");

      case_name = "frequencies";
      enable_at_random_phase();
      measure(1e9 / 8.9e3, 1'b1, "8.9 kHz");
      disable_and_check(2_000);
      enable_at_random_phase();
      measure(1e9 / 17.9e3, 1'b1, "17.9 kHz");
      disable_and_check(2_000);
      enable_at_random_phase();
      measure(1e9 / 19.6e3, 1'b0, "19.6 kHz");
      check(count == 4081 || count == 4082, $sformatf("19.6 kHz reads 4082 within one count, got %0d", count));
      disable_and_check(2_000);
      enable_at_random_phase();
      measure(1e9 / 100e3, 1'b0, "100 kHz");
      check(count == 800, $sformatf("100 kHz reads 800, got %0d", count));
      disable_and_check(2_000);
      enable_at_random_phase();
      measure(1e9 / 310e3, 1'b0, "310 kHz");
      check(count == 258, $sformatf("310 kHz reads 258, got %0d", count));
      disable_and_check(2_000);
      check_known("");

      case_name = "overflow";
      done_timed = 1'b0;
      enable_at_random_phase();
      comp_square(10_000, WAIT_PERIODS + 2);
      comp_square(250_000, 2 * COUNT_PERIODS + 2);
      check(done && overflow && range && !timeout && count == 4095, "a slow comparator after the wait saturates the count");
      check(done_timed, "the rise of done at overflow was timed against the comparator");
      disable_and_check(2_000);
      check_known("");

      case_name = "recorded edges";
      replay_record(edges_path);
      disable_and_check(2_000);
      check_known("");
    end

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
