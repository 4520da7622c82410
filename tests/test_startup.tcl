#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. scripts ppm.tcl]

set scratch [file join $here .. build tests startup]
file delete -force $scratch
file mkdir $scratch
set record [file join $scratch startup.dat]

# A start-up and power-down record on a 25 ns grid, with the times of scripts/startup.tcl: avdd
# up at 5.5 us, ready at ready_at, the common mode and the differential output settling with
# their own time constants, ambient and data from 30 us, code 1 from 60 us, en low from 80 to
# 110 us, and after the wake a baseline of 20 mV that decays with wake_tau, plus a drift in V/s.
# Options change one feature at a time.
proc startup_file {path args} {
    set options [dict merge {ready_at 8e-6 common_tau 1e-6 differential_tau 4e-6 wake_tau 4e-6
        ready_wake 8e-6 ready_falls 1 stop 150e-6 wrong_symbol -1 code_move -1
        pd_current 0.5e-6 pd_digital 0.1e-6 drift 0.0} $args]
    dict with options {}
    set symbols [ppm::symbols 242]
    set channel [open $path w]
    for {set index 0} {$index * 25e-9 <= $stop + 1e-12} {incr index} {
        set t [expr {$index * 25e-9}]
        set avdd [expr {min(3.3, max(0.0, ($t - 1e-6) / 5e-6 * 3.3))}]
        set after [expr {max(0.0, $t - 6e-6)}]
        set powered_down [expr {$t >= 80e-6 && $t < 110e-6}]
        set current [expr {$powered_down ? $pd_current : 270e-6}]
        set digital [expr {$powered_down ? $pd_digital : 2e-6}]
        set common [expr {$powered_down ? 0.0 : 0.7 - 0.7 * exp(-$after / $common_tau)}]
        set differential [expr {0.05 * exp(-$after / $differential_tau)}]
        if {$t >= 30e-6} {
            set symbol [expr {int(($t - 30e-6) / 500e-9)}]
            set slot [expr {int(($t - 30e-6 - $symbol * 500e-9) / 125e-9 + 1e-9)}]
            set sent [lindex $symbols $symbol]
            if {$symbol == $wrong_symbol} {set sent [expr {($sent + 2) % 4}]}
            if {$slot == $sent} {set differential [expr {$differential + 0.04}]}
        }
        if {$powered_down} {set differential 0.0}
        if {$t >= 110e-6} {
            set differential [expr {$differential + 0.02 * exp(-($t - 110e-6) / $wake_tau) \
                    + $drift * ($t - 110e-6)}]
        }
        set ready [expr {$t > $ready_at ? 1.2 : 0.0}]
        if {$ready_falls && $t >= 80.05e-6 && $t < 110e-6 + $ready_wake} {set ready 0.0}
        set code0 [expr {$t > 60e-6 ? 1.2 : 0.0}]
        set code1 [expr {$code_move > 0 && $t > $code_move ? 1.2 : 0.0}]
        set line ""
        foreach value [list $avdd $current $digital $common $differential $ready $code0 $code1 0 0] {
            append line [format " %.9e %.6e" $t $value]
        }
        puts $channel $line
    }
    close $channel
}

proc run_startup {path} {
    set environment [list SIGNOFF_DIR=[file dirname $path] SIGNOFF_VDD=3.3 SIGNOFF_VDDD=1.2]
    return [run_figures $environment [file join $::here .. scripts startup.tcl] measure]
}

# START-UP
# A 4 us differential tail of 50 mV is within 5 mV of its mean over 24 to 29 us (0.32 mV)
# 8.97 us after 6 us.
startup_file $record
set figures [run_startup $record]
check "start-up set by the differential output" {[near [dict get $figures settle_us] 9.47 0.01]}
check "ready time" {[near [dict get $figures ready_us] 2.5 0.03]}
check "code 0 before the ambient step" {[dict get $figures code_before_step] == 0}
check "code acquired before the power-down" {[dict get $figures code_after_step] == 1}
startup_file $record differential_tau 1e-6 common_tau 4e-6
set figures [run_startup $record]
# 0.7 V rising with a 4 us time constant is within 10 mV of its mean over 24 to 29 us (0.6956 V)
# 15.52 us after 6 us.
check "start-up set by the common mode" {[near [dict get $figures settle_us] 16.02 0.01]}
startup_file $record ready_at 20e-6 differential_tau 1e-6
set figures [run_startup $record]
check "start-up waits for ready" {[near [dict get $figures settle_us] 14.5 0.03]}
startup_file $record ready_at 35e-6
fails "ready rising after the ambient step fails" {run_startup $record}

# POWER-DOWN
# The wake baseline's mean over the blocks of four symbols from 110 us falls as
# 15.7 mV x exp(-k / 2) for a 4 us decay, outside 3 mV for k up to 3, so it settles at 8 us.
# An 8 us decay gives 17.7 mV x exp(-k / 4), outside for k up to 7: 16 us.
startup_file $record
set figures [run_startup $record]
check "power-down avdd current" {[near [dict get $figures pd_avdd_ua] 0.5 0.01]}
check "power-down dvdd current" {[near [dict get $figures pd_dvdd_ua] 0.1 0.01]}
check "ready falls after en" {[dict get $figures pd_ready_fall_ns] > 0 && [dict get $figures pd_ready_fall_ns] < 100}
check "ready after the wake" {[near [dict get $figures wake_ready_us] 8.0 0.01]}
check "wake-up of a 4 us baseline decay" {[near [dict get $figures wake_us] 8.0 0.01]}
check "code kept" {[dict get $figures wake_code] == 1 && [dict get $figures wake_code_moves] == 0}
check "no wrong decision" {[dict get $figures wake_errors] == 0}
check "decisions judged from 130 us" {[dict get $figures wake_symbols] == 38}
check "eye of 40 mV pulses" {[near [dict get $figures wake_eye_mv] 40 0.05]}
startup_file $record wake_tau 8e-6
set figures [run_startup $record]
check "wake-up of an 8 us baseline decay" {[near [dict get $figures wake_us] 16.0 0.01]}
startup_file $record pd_current 2e-6 pd_digital 0.3e-6
set figures [run_startup $record]
check "larger power-down currents" {[near [dict get $figures pd_avdd_ua] 2.0 0.01] && [near [dict get $figures pd_dvdd_ua] 0.3 0.01]}
startup_file $record wrong_symbol 220
set figures [run_startup $record]
check "a wrong symbol after the wake counts" {[dict get $figures wake_errors] == 1}
startup_file $record wrong_symbol 150
set figures [run_startup $record]
check "a symbol in the power-down is not judged" {[dict get $figures wake_errors] == 0}
startup_file $record code_move 90e-6
set figures [run_startup $record]
check "a code move in the power-down counts" {[dict get $figures wake_code_moves] == 1}
startup_file $record code_move 125e-6
set figures [run_startup $record]
check "a code move after the wake counts" {[dict get $figures wake_code_moves] == 1 && [dict get $figures wake_errors] == 0}
startup_file $record code_move 135e-6
set figures [run_startup $record]
check "a code move in the judged span is an error" {[dict get $figures wake_errors] == 1}

# BROKEN RECORDS
startup_file $record ready_falls 0
fails "ready that never falls fails" {run_startup $record}
startup_file $record ready_wake 50e-6
fails "ready never rising after the wake fails" {run_startup $record}
startup_file $record drift 1000.0
fails "an output still drifting at the end fails" {run_startup $record}
startup_file $record stop 120e-6
fails "a record that ends early fails" {run_startup $record}
set channel [open $record w]
puts $channel " 0 1 0 2"
close $channel
fails "a garbled record fails" {run_startup $record}

finish
