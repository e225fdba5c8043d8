#!/usr/bin/env tclsh

set width_um 0.5
set lengths_um {2 5 10 20 50 100 200 400}
set boltzmann 1.380649e-23
set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

proc fail {message} {
    puts stderr "rhigh_fit: $message"
    exit 1
}

proc usage {} {
    fail "usage: rhigh_fit.tcl ?--res typ|wcs|bcs? ?--points FILE?"
}

proc read_points {path} {
    global number_pattern
    if {![file isfile $path]} {
        fail "no such file: $path"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: $channel"
    }
    set points {}
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        lassign $fields length resistance
        if {[llength $fields] != 2
                || ![regexp $number_pattern $length]
                || ![regexp $number_pattern $resistance]} {
            close $channel
            fail "$path:$line_number: expected 'L_um R_ohm', found '[string trim $line]'"
        }
        if {$length <= 0 || $resistance <= 0} {
            close $channel
            fail "$path:$line_number: length and resistance must be positive"
        }
        lappend points [list [expr {double($length)}] [expr {double($resistance)}]]
    }
    close $channel
    return $points
}

proc fit_line {points} {
    set count [llength $points]
    if {$count < 2} {
        fail "a fit needs at least two points, found $count"
    }

    # centred sums keep the slope exact when lengths span decades
    set sum_length 0.0
    set sum_resistance 0.0
    foreach point $points {
        lassign $point length resistance
        set sum_length [expr {$sum_length + $length}]
        set sum_resistance [expr {$sum_resistance + $resistance}]
    }
    set mean_length [expr {$sum_length / $count}]
    set mean_resistance [expr {$sum_resistance / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point length resistance
        set dx [expr {$length - $mean_length}]
        set sxx [expr {$sxx + $dx * $dx}]
        set sxy [expr {$sxy + $dx * ($resistance - $mean_resistance)}]
    }
    if {$sxx <= 1e-12 * $mean_length * $mean_length * $count} {
        fail "every point has the same length, so no slope can be fitted"
    }

    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_resistance - $slope * $mean_length}]
    return [list $intercept $slope]
}

proc deck_text {library} {
    global env width_um lengths_um
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set w [format %ge-6 $width_um]
    return [string map [list @MODELS@ $models @LIB@ $library @W@ $w @LENGTHS@ $lengths_um] {rhigh strip fit and sanity checks
.lib @MODELS@/cornerRES.lib res_@LIB@
.param len=2
.temp 27

* strip under sweep
vsweep sweep 0 0
xsweep sweep 0 0 rhigh w=@W@ l={len*1e-6} m=1 b=0

* strip for the temperature check
vtemp temp 0 0
xtemp temp 0 0 rhigh w=@W@ l=100e-6 m=1 b=0

* divider and current-fed string for the operating point
vdivider top 0 3.3
xupper1 top upper 0 rhigh w=@W@ l=300e-6 m=1 b=0
xupper2 upper mid 0 rhigh w=@W@ l=300e-6 m=1 b=0
xlower mid 0 0 rhigh w=@W@ l=300e-6 m=1 b=0
ifeed 0 fed 1u
xfed1 fed fed1 0 rhigh w=@W@ l=300e-6 m=1 b=0
xfed2 fed1 fed2 0 rhigh w=@W@ l=300e-6 m=1 b=0
xfed3 fed2 fed3 0 rhigh w=@W@ l=300e-6 m=1 b=0
xfed4 fed3 0 0 rhigh w=@W@ l=300e-6 m=1 b=0

* two equal strips for the noise check
vnoise nin 0 dc 0 ac 1
xnoise1 nin nout 0 rhigh w=@W@ l=100e-6 m=1 b=0
xnoise2 nout 0 0 rhigh w=@W@ l=100e-6 m=1 b=0

* KLU returns no noise output, so the sparse solver is used
.option sparse

.control
set num_threads=1
set numdgt=12

foreach length @LENGTHS@
  alterparam len=$length
  reset
  dc vsweep -0.05 0.05 0.1
  let strip_ohm = 0.1 / (i(vsweep)[0] - i(vsweep)[1])
  echo "point $length"
  print strip_ohm
end

op
let op_divider_v = v(mid)
let op_fed_v = v(fed)
let op_thermal_node = v(xfed1.dt)
print op_divider_v op_fed_v op_thermal_node

option temp=0
dc vtemp -0.05 0.05 0.1
let r100_0 = 0.1 / (i(vtemp)[0] - i(vtemp)[1])
print r100_0
option temp=70
dc vtemp -0.05 0.05 0.1
let r100_70 = 0.1 / (i(vtemp)[0] - i(vtemp)[1])
print r100_70
option temp=27
dc vtemp -0.05 0.05 0.1
let r100_27 = 0.1 / (i(vtemp)[0] - i(vtemp)[1])
print r100_27

noise v(nout) vnoise lin 3 1k 100k
setplot previous
let noise_density = onoise_spectrum[1]
print noise_density
.endc
.end
}]
}

proc simulate {library} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set env(PDK) ihp-sg13g2
    set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $spiceinit]} {
        fail "no ngspice start-up file at $spiceinit"
    }

    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set folder [file join $base rhigh_fit.[pid]]
    file mkdir $folder
    file copy -force $spiceinit [file join $folder .spiceinit]
    set deck [open [file join $folder fit.sp] w]
    puts $deck [deck_text $library]
    close $deck

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b fit.sp >& fit.log} message]
    cd $here
    set log_file [file join $folder fit.log]
    set log_channel [open $log_file r]
    set log [read $log_channel]
    close $log_channel
    if {$status} {
        fail "ngspice failed ($message), see $log_file"
    }
    if {[regexp -line {^.*([Ee]rror|singular|[Tt]imestep too small).*$} $log error_line]} {
        fail "ngspice reported '$error_line', see $log_file"
    }
    file delete -force $folder
    return $log
}

proc figure {log name} {
    global number_pattern
    if {![regexp -line "^$name = (\\S+)\\s*\$" $log -> value]
            || ![regexp $number_pattern $value]} {
        fail "ngspice printed no value for $name"
    }
    return [expr {double($value)}]
}

proc check {condition message} {
    global failures
    if {![uplevel 1 [list expr $condition]]} {
        lappend failures $message
    }
}

# arguments
set points_file ""
set library typ
for {set i 0} {$i < [llength $argv]} {incr i} {
    set argument [lindex $argv $i]
    switch -- $argument {
        --points {
            incr i
            if {$i >= [llength $argv]} usage
            set points_file [lindex $argv $i]
        }
        --res {
            incr i
            set library [lindex $argv $i]
            if {$library ni {typ wcs bcs}} usage
        }
        default usage
    }
}

# fit of given points
if {$points_file ne ""} {
    lassign [fit_line [read_points $points_file]] intercept slope
    puts [format "R_end = %.4f" $intercept]
    puts [format "r = %.4f" $slope]
    exit 0
}

# fit of simulated points
set log [simulate $library]
set points {}
foreach {-> length resistance} [regexp -all -inline {(?:^|\n)point (\S+)\s*\nstrip_ohm = (\S+)} $log] {
    if {![regexp $number_pattern $resistance]} {
        fail "ngspice gave no resistance at $length um"
    }
    lappend points [list [expr {double($length)}] [expr {double($resistance)}]]
}
if {[llength $points] != [llength $lengths_um]} {
    fail "ngspice gave [llength $points] of [llength $lengths_um] swept lengths"
}
lassign [fit_line $points] intercept slope
set residual_max 0.0
foreach point $points {
    lassign $point length resistance
    set residual [expr {abs($resistance - $intercept - $slope * $length) / $resistance}]
    set residual_max [expr {max($residual_max, $residual)}]
}
puts [format "R_end = %.4f" $intercept]
puts [format "r = %.4f" $slope]
puts [format "fit_residual_max_pct = %.4f" [expr {100 * $residual_max}]]

# operating point, temperature and noise checks
set failures {}
set strip_300 [expr {$intercept + 300 * $slope}]
set divider_v [figure $log op_divider_v]
set fed_v [figure $log op_fed_v]
set thermal [figure $log op_thermal_node]
set fed_expected [expr {4 * $strip_300 * 1e-6}]
puts [format "op_divider_v = %.6f" $divider_v]
puts [format "op_fed_v = %.6f" $fed_v]
puts [format "op_fed_expected_v = %.6f" $fed_expected]
check {abs($divider_v - 1.1) < 0.005} "divider sits at $divider_v V, not 1.1 V"
check {abs($fed_v / $fed_expected - 1) < 0.01} "current-fed string sits at $fed_v V, not $fed_expected V"
check {abs($thermal) < 1.0} "thermal node of a strip sits at $thermal"

set r_cold [figure $log r100_0]
set r_room [figure $log r100_27]
set r_hot [figure $log r100_70]
set tempco_ppm [expr {1e6 * ($r_hot - $r_cold) / ($r_room * 70)}]
puts [format "r100_0c_ohm = %.1f" $r_cold]
puts [format "r100_27c_ohm = %.1f" $r_room]
puts [format "r100_70c_ohm = %.1f" $r_hot]
puts [format "tempco_ppm = %.1f" $tempco_ppm]
check {abs($r_room / ($intercept + 100 * $slope) - 1) < 0.001} "100 um strip reads $r_room ohm against the fit"
check {$tempco_ppm > -3000 && $tempco_ppm < -1500} "mean tempco from 0 to 70 C is $tempco_ppm ppm/K"

set density [figure $log noise_density]
set thermal_density [expr {sqrt(4 * $boltzmann * 300.15 * $r_room / 2)}]
set noise_ratio [expr {$density / $thermal_density}]
puts [format "noise_v_rthz = %.4e" $density]
puts [format "noise_4ktr_v_rthz = %.4e" $thermal_density]
puts [format "noise_ratio = %.4f" $noise_ratio]
check {abs($noise_ratio - 1) < 0.02} "strip noise is $noise_ratio of 4kTR"

if {[llength $failures] > 0} {
    foreach message $failures {
        puts stderr "rhigh_fit: check failed: $message"
    }
    exit 1
}
