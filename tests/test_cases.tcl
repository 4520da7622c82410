#!/usr/bin/env tclsh
# Measurement scripts run on simulations of circuits with a known answer.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name"
    }
}

proc figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set result $name $value}
    }
    return $result
}

# DECAY OF A FIRST-ORDER HIGH-PASS

set folder [file join $root build tests highpass]
file delete -force $folder
file mkdir $folder
cd $folder
exec ngspice -b [file join $root tests cases highpass_decay.sp] > run.log 2>@1
set result [figures [exec env SIGNOFF_DIR=$folder tclsh [file join $root scripts post_cutoff.tcl]]]
check "high-pass time constant 400 ns" {abs([dict get $result tau_us] - 0.4) < 0.004}
check "high-pass cut-off 0.398 MHz" {abs([dict get $result f_low_mhz] - 0.3979) < 0.004}

file delete [file join $folder cutoff.dat]
check "a missing record fails" {[catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root scripts post_cutoff.tcl]}]}

cd $root
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
