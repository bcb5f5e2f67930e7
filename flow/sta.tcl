read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(RAKIQ_ROOT)/flow/rakiq_counter.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# timing at one corner
if {$::env(STA_MODE) eq "timing"} {
  check_setup -verbose
  report_checks -path_delay max -group_path_count 3 -digits 3
  report_checks -path_delay min -group_path_count 3 -digits 3
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  puts "setup_slack_ns [sta::worst_slack -max]"
  puts "hold_slack_ns [sta::worst_slack -min]"
  exit
}

set latch_q [get_pins -of_objects [get_cells *gate_enable*] -filter "direction == output"]
set gate_output [get_pins -of_objects [get_nets gated_clock] -filter "direction == output"]
if {[llength $latch_q] != 1 || [llength $gate_output] != 1} {
  error "clock gate not found"
}
set registers [get_pins -of_objects [all_registers -cells] -filter "direction == output"]

proc total_power_uw {} {
  sta::with_output_to_variable text { report_power -digits 6 }
  puts $text
  if {![regexp {\nTotal\s+\S+\s+\S+\s+\S+\s+(\S+)} $text -> watts]} {
    error "report_power has no total"
  }
  return [expr {$watts * 1e6}]
}

# test mode at 100 kHz: transitions per 10 MHz cycle
# the timer counts all 72 periods of a measurement and the cycle counter 8 of them
set_power_activity -input_ports test_en -activity 0 -duty 1
set_power_activity -input_ports comp -activity 0.02 -duty 0.5
foreach pin $registers {
  set name [get_full_name $pin]
  set activity 0
  if {[regexp {^timer\[([0-9]+)\]} $name -> bit]} {
    set activity [expr {pow(2, -$bit)}]
  } elseif {[regexp {^cycles\[([0-9]+)\]} $name -> bit]} {
    set activity [expr {pow(2, -$bit) * 8 / 72.0}]
  } elseif {[regexp {^edges\[([0-9]+)\]} $name -> bit]} {
    set activity [expr {0.01 * pow(2, -$bit)}]
  } elseif {[regexp {^comp_sync} $name]} {
    set activity 0.02
  }
  set_power_activity -pins $pin -activity $activity -duty 0.5
}
set_power_activity -pins $latch_q -activity 0 -duty 1
puts "test_power_uw [total_power_uw]"

# filter mode: test_en and comp held low, the gate's enable low
# the clock's activity would otherwise pass the gate, and case analysis on the enable crashes report_power here
set_power_activity -input_ports {test_en comp} -activity 0 -duty 0
set_power_activity -pins $registers -activity 0 -duty 0
set_sense -type clock -stop_propagation -clocks [get_clocks clk] $gate_output
puts "filter_power_uw [total_power_uw]"

# the clk pin's load is charged by the clock's driver, outside the cells that report_power counts
sta::with_output_to_variable text { report_net -digits 6 clk }
if {![regexp {Total capacitance: \S*?-?([0-9.]+)\n} $text -> clk_pf]} {
  error "no capacitance on clk"
}
puts "clk_pin_uw [expr {$clk_pf * 1e-12 * 1.8 * 1.8 * 10e6 * 1e6}]"
