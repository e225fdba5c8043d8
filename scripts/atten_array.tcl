#!/usr/bin/env tclsh

set strip_width 0.5e-6
set strip_length_um 90
set lower_strips 15
set upper_strips [expr {2 * $lower_strips}]
set strings {a b}
set output [file join [file dirname [info script]] .. cells tap_atten_array.sch]

set lines {}
set label_count 0

proc line {text} {
    global lines
    lappend lines $text
}

proc label {x y net} {
    global label_count
    incr label_count
    line "C {lab_pin.sym} $x $y 0 0 {name=l$label_count lab=$net}"
}

proc strip {name x y plus minus note} {
    global strip_width strip_length_um
    line "C {sg13g2_pr/rhigh.sym} $x $y 0 0 {name=$name w=$strip_width l=${strip_length_um}e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}"
    line "T {$note} [expr {$x + 90}] [expr {$y - 10}] 0 0 0.2 0.2 {}"
    label $x [expr {$y - 30}] $plus
    label $x [expr {$y + 30}] $minus
}

# header and ports
line "v {xschem version=3.4.7 file_version=1.2}"
foreach section {G K V S E} {
    line "$section {}"
}
line "T {every strip is 0.5 um by $strip_length_um um, so the 2:1 ratio rests on strip counts alone} 0 -300 0 0 0.25 0.25 {}"
set port 0
foreach net {top tap bottom VSS} {
    incr port
    line "C {iopin.sym} -200 [expr {-300 + 30 * $port}] 0 0 {name=p$port lab=$net}"
}

# upper arm, two strings from top to tap
set x 0
foreach string $strings {
    for {set i 1} {$i <= $upper_strips} {incr i} {
        set plus [expr {$i == 1 ? "top" : "upper_$string[expr {$i - 1}]"}]
        set minus [expr {$i == $upper_strips ? "tap" : "upper_$string$i"}]
        strip Rupper_$string$i $x [expr {100 * $i}] $plus $minus "$strip_length_um um, as every strip"
    }
    incr x 300
}

# lower arm, two strings from tap to bottom
foreach string $strings {
    for {set i 1} {$i <= $lower_strips} {incr i} {
        set plus [expr {$i == 1 ? "tap" : "lower_$string[expr {$i - 1}]"}]
        set minus [expr {$i == $lower_strips ? "bottom" : "lower_$string$i"}]
        strip Rlower_$string$i $x [expr {100 * $i}] $plus $minus "$strip_length_um um, as every strip"
    }
    incr x 300
}

# dummies at both ends of the array
foreach end {1 2} {
    strip Rdummy_$end $x [expr {100 * $end}] VSS VSS "$strip_length_um um, edge dummy tied off"
}

set channel [open $output w]
puts $channel [join $lines \n]
close $channel
