`timescale 1ns/1ps

// the counter as ngspice's d_cosim runs it: its result goes to counter.txt in the run folder, because output
// events that come back into ngspice at done made the analog step retreat behind Icarus's time
module rakiq_counter_cosim (
  input  logic clk,
  input  logic test_en,
  input  logic comp,
  output logic idle
);

  logic [11:0] count;
  logic range;
  logic done;
  logic overflow;
  logic timeout;

  rakiq_counter counter (.clk, .test_en, .comp, .count, .range, .done, .overflow, .timeout);

  assign idle = 1'b0;

  integer record;

  initial
    record = $fopen("counter.txt", "w");

  // the synchroniser's first sample of comp, on the third clock rise after test_en, taken from the pins alone
  integer enabled_clocks = 0;

  always @(posedge test_en)
    enabled_clocks = 0;

  always @(posedge clk)
    if (test_en === 1'b1) begin
      enabled_clocks = enabled_clocks + 1;
      if (enabled_clocks == 3) begin
        $fdisplay(record, "sampling_s %.6e", $realtime * 1e-9);
        $fflush(record);
      end
    end

  always @(posedge done) begin
    $fdisplay(record, "code %0d", count);
    $fdisplay(record, "range %0d", range);
    $fdisplay(record, "overflow %0d", overflow);
    $fdisplay(record, "timeout %0d", timeout);
    $fdisplay(record, "done_s %.6e", $realtime * 1e-9);
    $fflush(record);
  end

endmodule
