# ----------------------------------------------------------------------------
# sequencer_power.tcl   OpenSTA power report of the sequencer netlist
# ----------------------------------------------------------------------------

read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design tdc_sequencer

create_clock -name clk -period 5 [get_ports clk]
read_vcd -scope sequencer_activity/sequencer $env(VCD)
report_activity_annotation
report_power

# ----------------------------------------------------------------------------
# Flip-flops by clock
# ----------------------------------------------------------------------------

# A flip-flop is free-running when clk reaches it directly, gated behind a
# clock gate, and core-timed otherwise (done, the lap and count inputs).
set scene [sta::cmd_scene]
foreach group {free-running gated core-timed} {
  set count($group) 0
  set power($group) 0.0
}
set count(clock-gate)   0
set power(clock-gate)   0.0
set power(other)        0.0

foreach cell [get_cells *] {
  set cell_type [get_property $cell ref_name]
  set cell_power [lindex [sta::instance_power $cell $scene] 3]
  if {[string match "*dlclkp*" $cell_type]} {
    set group clock-gate
  } elseif {[string match "*__df*" $cell_type] || [string match "*__edf*" $cell_type]} {
    set clock_net [get_nets -of_objects [get_pins -of_objects $cell -filter "name =~ CLK*"]]
    set driver    [get_pins -quiet -of_objects $clock_net -filter "direction == output"]
    if {[get_property $clock_net name] == "clk"} {
      set group free-running
    } elseif {[llength $driver] == 1
              && [string match "*dlclkp*" [get_property [get_cells -of_objects $driver] ref_name]]} {
      set group gated
    } else {
      set group core-timed
    }
  } else {
    set power(other) [expr {$power(other) + $cell_power}]
    continue
  }
  incr count($group)
  set power($group) [expr {$power($group) + $cell_power}]
}

set total [expr {[lindex [sta::design_power $scene] 3] * 1e3}]

puts [format "flip-flops      %d free-running, %d gated, %d core-timed, %d in all" \
        $count(free-running) $count(gated) $count(core-timed) \
        [expr {$count(free-running) + $count(gated) + $count(core-timed)}]]
puts [format "clock gates     %d" $count(clock-gate)]
foreach group {free-running gated core-timed clock-gate other} {
  puts [format "power %-12s %.3f mW" $group [expr {$power($group) * 1e3}]]
}
puts [format "sequencer total %.3f mW at tt" $total]
