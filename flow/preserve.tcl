# The make timing rests on these instances and on the nets between them, so
# the resizer may neither size, remove nor buffer them.
set preserved {
  delay[0].stage sg13g2_dlygate4sd3_1
  delay[1].stage sg13g2_dlygate4sd3_1
  delay[2].stage sg13g2_dlygate4sd3_1
  delay[3].stage sg13g2_dlygate4sd3_1
  make_gate sg13g2_and3_1
  attenuator[0].gate sg13g2_and2_1
  attenuator[1].gate sg13g2_and2_1
}
foreach path {a b} {
  for {set channel 0} {$channel < 8} {incr channel} {
    lappend preserved "select_$path\[$channel\].gate" sg13g2_and2_1
  }
}

# The resizer fails on a net that has a dont_touch load and needs buffering,
# as rst_n does for its fanout, so make_gate takes rst_n through a buffer of
# its own.
set reset_net [get_nets -of_objects [get_pins make_gate/C]]
if { [get_full_name $reset_net] != "rst_n" } {
  error "preserve: make_gate/C is on [get_full_name $reset_net], expected rst_n"
}
insert_buffer -buffer_cell sg13g2_buf_1 -net $reset_net -load_pins [get_pins make_gate/C] \
  -buffer_name make_reset_buffer

foreach {name master} $preserved {
  set instance [get_cells -quiet $name]
  if { [llength $instance] != 1 } {
    error "preserve: instance $name is missing from the netlist"
  }
  set found [get_property $instance ref_name]
  if { $found != $master } {
    error "preserve: $name is $found, expected $master"
  }
  set_dont_touch $instance
}

# chain and make nets
foreach name {delay[0].stage delay[1].stage delay[2].stage delay[3].stage make_gate} {
  set net [get_nets -quiet -of_objects [get_pins $name/X]]
  if { [llength $net] != 1 } {
    error "preserve: $name/X drives no net"
  }
  set_dont_touch $net
}
puts "preserve: [expr {[llength $preserved] / 2}] instances and 5 nets kept as synthesised"
