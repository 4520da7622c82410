#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]

# DECAY OF A FIRST-ORDER HIGH-PASS

set folder [file join $root build tests highpass]
file delete -force $folder
file mkdir $folder
cd $folder
exec ngspice -b [file join $root tests cases highpass_decay.sp] > run.log 2>@1
set result [run_figures [list SIGNOFF_DIR=$folder] [file join $root scripts post_cutoff.tcl] {}]
check "high-pass time constant 400 ns" {abs([dict get $result tau_us] - 0.4) < 0.004}
check "high-pass cut-off 0.398 MHz" {abs([dict get $result f_low_mhz] - 0.3979) < 0.004}

# the same record with the offload code stepping 2 us after the test step
set channel [open [file join $folder cutoff.dat] r]
set lines [split [string trim [read $channel]] \n]
close $channel
set channel [open [file join $folder cutoff.dat] w]
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    if {[lindex $fields 0] > 12e-6} {lset fields 5 4}
    puts $channel [join $fields " "]
}
close $channel
check "a code step inside the decay record fails" {[catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root scripts post_cutoff.tcl]}]}

file delete [file join $folder cutoff.dat]
check "a missing record fails" {[catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root scripts post_cutoff.tcl]}]}

# RISE OF A FIRST-ORDER HIGH-PASS

set folder [file join $root build tests highpass_rise]
file delete -force $folder
file mkdir $folder
cd $folder
exec ngspice -b [file join $root tests cases highpass_rise.sp] > run.log 2>@1
set result [run_figures [list SIGNOFF_DIR=$folder] [file join $root scripts post_cutoff.tcl] {}]
check "upward step, time constant 250 ns" {abs([dict get $result tau_us] - 0.25) < 0.0025}
check "upward step, cut-off 0.637 MHz" {abs([dict get $result f_low_mhz] - 0.6366) < 0.0064}

cd $root
finish
