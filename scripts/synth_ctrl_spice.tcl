proc fail {message} {
  puts stderr "synth_ctrl_spice: $message"
  exit 1
}

proc spice_net {name} {
  set name [string trim [string trimleft $name \\]]
  if {![regexp {^[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?$} $name]} {
    fail "cannot place net '$name'"
  }
  if {[regexp {^(sel_a|sel_b|att_en)\[([0-7])\]$} $name -> base bit]} {
    return $base$bit
  }
  return [string map {[ _ ] {}} $name]
}

proc spice_instance {name} {
  set name [string trim [string trimleft $name \\]]
  if {![regexp {^[A-Za-z_][][A-Za-z0-9_.]*$} $name]} {
    fail "cannot place instance '$name'"
  }
  return [string map {[ _ ] {} . _} $name]
}

if {[llength $argv] != 3} { fail "usage: synth_ctrl_spice.tcl NETLIST.v STDCELL.spice OUT.spice" }
lassign $argv netlist_file stdcell_file out_file

# kit port orders
set handle [open $stdcell_file]
set lines [split [string map [list "\n+" " "] [read $handle]] "\n"]
close $handle
foreach line $lines {
  if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell ports]} {
    set port_order($cell) $ports
  }
}
if {![info exists port_order(sg13g2_dfrbpq_1)]} { fail "no standard-cell subcircuits in $stdcell_file" }

# netlist instances
set handle [open $netlist_file]
set text [read $handle]
close $handle
regsub -all {/\*.*?\*/} $text {} text

if {![regexp {module\s+tap_ctrl\s*\((.*?)\);(.*)endmodule} $text -> header body]} {
  fail "no module tap_ctrl in $netlist_file"
}

set instances {}
foreach statement [split $body ";"] {
  set statement [string trim $statement]
  if {$statement eq ""} continue
  if {[regexp {^(input|output|inout|wire)\s} $statement]} continue
  if {![regexp {^(sg13g2_\w+)\s+(\S+)\s*\((.*)\)$} $statement -> cell name pins]} {
    fail "cannot place statement '[string range $statement 0 60]'"
  }
  if {![info exists port_order($cell)]} { fail "cell $cell is not in the kit's SPICE" }
  set connection [dict create]
  foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $pins] {
    dict set connection $pin [spice_net $net]
  }
  set nodes {}
  foreach port $port_order($cell) {
    switch -- $port {
      VDD { lappend nodes VDDD }
      VSS { lappend nodes VSS }
      default {
        if {![dict exists $connection $port]} { fail "$name: pin $port of $cell is not connected" }
        lappend nodes [dict get $connection $port]
        dict unset connection $port
      }
    }
  }
  if {[dict size $connection] > 0} {
    fail "$name: $cell has no pin [join [dict keys $connection] {, }] in the kit's SPICE"
  }
  lappend instances "X[spice_instance $name] [join $nodes] $cell"
}
if {[llength $instances] == 0} { fail "no instances in $netlist_file" }

# every port must reach a cell pin
set ports {sclk sdi csn rst_n en en_a en_b}
foreach path {a b} {
  for {set bit 0} {$bit < 8} {incr bit} { lappend ports sel_$path$bit }
}
lappend ports att_en0 att_en1 sdo
foreach port $ports {
  set used 0
  foreach instance $instances {
    if {[lsearch -exact [lrange $instance 1 end-1] $port] >= 0} { set used 1; break }
  }
  if {!$used} { fail "port $port reaches no cell" }
}

set handle [open $out_file w]
puts $handle "* tap_ctrl, synthesised to sg13g2 standard cells"
puts $handle ".subckt tap_ctrl [join $ports] VDDD VSS"
foreach instance $instances { puts $handle $instance }
puts $handle ".ends tap_ctrl"
close $handle
