#!/usr/bin/env tclsh
# Write the tester's PWL sources (sclk sdi csn rst_n) from a frame list.
#
# Frame list lines:  reset RELEASE_US   |   START_US BITS
# BITS are shifted MSB first, one sclk rising edge each, so a short or long
# frame is written by giving fewer or more bits. Blank lines and # comments
# are ignored; anything else is an error.

proc fail {message} {
    puts stderr "frames.tcl: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: frames.tcl FRAMES_FILE SPICE_FILE"
}
lassign $argv source target
if {![file readable $source]} {
    fail "cannot read $source"
}

# tester timing at 10 MHz, in ns
set period 100
set data_lead 10
set clock_rise 60
set select_hold 50
set edge_time 2

set events {}
set release_ns ""
set previous_end 0
set number 0
set handle [open $source r]
while {[gets $handle line] >= 0} {
    incr number
    set line [string trim [regsub {#.*} $line ""]]
    if {$line eq ""} {
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words 0] eq "reset"} {
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 1]]} {
            fail "$source:$number: expected 'reset RELEASE_US'"
        }
        set release_ns [expr {1000.0 * [lindex $words 1]}]
        continue
    }
    set bits [join [lrange $words 1 end] ""]
    if {[llength $words] < 2 || ![string is double -strict [lindex $words 0]] || ![regexp {^[01]+$} $bits]} {
        fail "$source:$number: expected 'START_US BITS'"
    }
    set start [expr {1000.0 * [lindex $words 0]}]
    if {$start < $previous_end + $period} {
        fail "$source:$number: frame starts before the previous one has ended"
    }
    lappend events [list $start csn 0]
    set index 0
    foreach bit [split $bits ""] {
        set edge [expr {$start + $index * $period}]
        lappend events [list [expr {$edge + $data_lead}] sdi $bit]
        lappend events [list [expr {$edge + $clock_rise}] sclk 1]
        lappend events [list [expr {$edge + $clock_rise + $period / 2}] sclk 0]
        incr index
    }
    set end [expr {$start + $index * $period + $select_hold}]
    lappend events [list $end csn 1]
    lappend events [list [expr {$end + $period / 2}] sdi 0]
    set previous_end $end
}
close $handle

if {$release_ns eq ""} {
    fail "$source: no 'reset' line"
}
if {[llength $events] == 0} {
    fail "$source: no frame"
}
lappend events [list $release_ns rst_n 1]

# one PWL source per tester pin, each edge 2 ns long, levels at {vdd}
set level [dict create sclk 0 sdi 0 csn 1 rst_n 0]
set points [dict create sclk {} sdi {} csn {} rst_n {}]
foreach event [lsort -real -index 0 $events] {
    lassign $event time name value
    if {[dict get $level $name] == $value} {
        continue
    }
    set from [expr {[dict get $level $name] ? "{vdd}" : "0"}]
    set to [expr {$value ? "{vdd}" : "0"}]
    dict lappend points $name [format "%.1fn %s %.1fn %s" $time $from [expr {$time + $edge_time}] $to]
    dict set level $name $value
}
set output [open $target w]
puts $output "* tester pins, written by scripts/frames.tcl from $source"
foreach name {sclk sdi csn rst_n} {
    set start [expr {$name eq "csn" ? "{vdd}" : "0"}]
    puts $output "vtester_$name t_$name 0 pwl(0 $start"
    foreach point [dict get $points $name] {
        puts $output "+ $point"
    }
    puts $output "+ )"
}
close $output
