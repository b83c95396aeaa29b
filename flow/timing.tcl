# Routed sequencer at one corner, in OpenSTA: the flow's netlist and extraction, one Liberty

read_liberty $::env(LIBERTY)
read_verilog $::env(RESULTS)/6_final.v
link_design sequencer
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# extraction check
# A net without wire capacitance would be timed as ideal, so stop on any loaded net the SPEF missed.
foreach net [get_nets *] {
  if {[llength [get_pins -quiet -of_objects $net]] > 1
      && [$net wire_capacitance [sta::cmd_scene] max] <= 0} {
    error "net [get_full_name $net] has no parasitics"
  }
}

# worst slack, ns
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if {abs($slack) > 1e3} {
    error "no timed path"
  }
}
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
