#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. scripts logic.tcl]
source [file join $here .. scripts reset.tcl]

# SYNTHETIC CONTROLLER RECORDS

# the bench's own failure lines are expected here
proc logic::say {text} {}

# A 60 us record on the 100 ns grid. Steps are pairs of a time and the code from then on, and
# overrides pairs of a signal and a list of spans in which it is high (clamp) or low (others).
proc synthetic {steps {overrides {}} {stop 60e-6}} {
    set vddd $logic::vddd
    set times {}
    set levels {}
    set count [expr {round($stop / $logic::grid)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $logic::grid}]
        lappend times $time
        set phase [expr {fmod($time, 1e-6)}]
        dict lappend levels clk [expr {$phase >= 0.5e-6 - 1e-12 ? $vddd : 0}]
        set code 0
        foreach {start value} $steps {
            if {$time >= $start} {set code $value}
        }
        for {set bit 0} {$bit < 4} {incr bit} {
            dict lappend levels code$bit [expr {($code >> $bit) & 1 ? $vddd : 0}]
        }
        for {set unit 1} {$unit <= 15} {incr unit} {
            dict lappend levels l$unit [expr {$code >= $unit ? $vddd : 0}]
        }
        foreach signal {rst_n ready up dn clamp} {
            set high [expr {$signal in {rst_n ready}}]
            if {[dict exists $overrides $signal]} {
                foreach span [dict get $overrides $signal] {
                    if {$time >= [lindex $span 0] && $time < [lindex $span 1]} {set high [expr {!$high}]}
                }
            }
            dict lappend levels $signal [expr {$high ? $vddd : 0}]
        }
    }
    return [logic::record $times $levels]
}

proc failures_of {script} {
    set before $logic::failures
    uplevel 1 $script
    return [expr {$logic::failures - $before}]
}

# steps land just after the rising edges at 10.5, 20.5 and 30.5 us
set clean [synthetic {10.51e-6 1 20.51e-6 2 30.51e-6 3}]
check "clean record passes" {[failures_of {logic::general test $clean}] == 0}
check "ten clocks between steps" {[lindex [dict get $clean edges] [logic::index $clean 20.6e-6]]
        - [lindex [dict get $clean edges] [logic::index $clean 10.6e-6]] == 10}
check "three line changes" {[llength [logic::changes $clean]] == 3}

set short [synthetic {10.51e-6 1 17.51e-6 2 30.51e-6 3}]
check "seven clocks between steps fails" {[failures_of {logic::general test $short}] == 1}
set eight [synthetic {10.51e-6 1 18.51e-6 2 30.51e-6 3}]
check "eight clocks between steps passes" {[failures_of {logic::general test $eight}] == 0}
set clamped [synthetic {0 3 10.51e-6 2 15.51e-6 1 20.51e-6 0} {clamp {{8e-6 19e-6}}}]
check "five clocks apart while clamped passes" {[failures_of {logic::general test $clamped}] == 0}
set unclamped [synthetic {0 3 10.51e-6 2 15.51e-6 1 20.51e-6 0}]
check "five clocks apart without the clamp fails" {[failures_of {logic::general test $unclamped}] == 1}

set jump [synthetic {10.51e-6 1 20.51e-6 3}]
check "a jump of two steps fails" {[failures_of {logic::general test $jump}] == 1}
set cleared [synthetic {10.51e-6 1 20.51e-6 2 30.51e-6 3 40.35e-6 0} {rst_n {{40.3e-6 45e-6}}}]
check "a fall to 0 in reset passes" {[failures_of {logic::general test $cleared}] == 0}
set dropped [synthetic {10.51e-6 1 20.51e-6 2 30.51e-6 3 40.51e-6 0}]
check "a fall to 0 without reset fails" {[failures_of {logic::general test $dropped}] == 1}
set asleep [synthetic {10.51e-6 1 20.51e-6 2 30.51e-6 3 40.51e-6 0} {ready {{40.3e-6 50e-6}}}]
check "a fall to 0 while ready is low fails" {[failures_of {logic::general test $asleep}] == 1}

set broken [synthetic {10.51e-6 1 20.51e-6 2}]
set column [dict get $broken levels l5]
for {set index 300} {$index < 320} {incr index} {lset column $index $logic::vddd}
dict set broken levels l5 $column
check "a line above the code fails" {[failures_of {logic::general test $broken}] >= 1}

set unknown [synthetic {10.51e-6 1 20.51e-6 2}]
set column [dict get $unknown levels code1]
for {set index 400} {$index < 420} {incr index} {lset column $index [expr {0.5 * $logic::vddd}]}
dict set unknown levels code1 $column
check "a code bit at mid supply fails" {[failures_of {logic::general test $unknown}] >= 1}

# settled: still code and both comparators low at the end
set still [synthetic {10.51e-6 1 20.51e-6 2}]
check "a still code in the window passes" {[failures_of {logic::settled test $still 20e-6}] == 0}
set late [synthetic {10.51e-6 1 50.51e-6 2}]
check "a late step fails" {[failures_of {logic::settled test $late 20e-6}] == 1}
set high [synthetic {10.51e-6 1 20.51e-6 2} {up {{55e-6 61e-6}}}]
check "up asserted at the end fails" {[failures_of {logic::settled test $high 20e-6}] == 1}

# WAKE

# ready low from 12.3 to 15.3 us, then the first step after the rising edges from 15.5 us on
set woken [synthetic {10.51e-6 1 26.51e-6 2} {ready {{12.3e-6 15.3e-6}}}]
check "twelve clocks from ready to the first step" {[logic::first_step $woken 15.3e-6] == 12}
check "a step twelve clocks after ready passes" {[failures_of {logic::kept test $woken 12.3e-6 15.3e-6}] == 0}
check "the kept code is returned" {[logic::kept test $woken 12.3e-6 15.3e-6] == 1}
set early [synthetic {10.51e-6 1 25.51e-6 2} {ready {{12.3e-6 15.3e-6}}}]
check "a step eleven clocks after ready fails" {[failures_of {logic::kept test $early 12.3e-6 15.3e-6}] == 1}
set lost [synthetic {10.51e-6 1 13.51e-6 0 30.51e-6 1} {ready {{12.3e-6 15.3e-6}}}]
check "a change while ready is low fails" {[failures_of {logic::kept test $lost 12.3e-6 15.3e-6}] == 1}
set resting [synthetic {10.51e-6 1} {ready {{12.3e-6 15.3e-6}}}]
check "no step after ready" {[logic::first_step $resting 15.3e-6] eq ""}
check "no step after ready passes" {[failures_of {logic::kept test $resting 12.3e-6 15.3e-6}] == 0}
check "lowest code from a time on" {[logic::lowest $clamped 12e-6] == 0 && [logic::lowest $clamped 0] == 0
        && [logic::lowest $clean 25e-6] == 2}
check "final code" {[logic::final_code $clean] == 3}

# BENCH CLOCK

set points [logic::clock 10e-6]
check "a 10 us clock has nine rising edges" {[llength $points] == 2 + 9 * 8}
check "the first rising edge at 0.5 us" {abs([lindex $points 2] - 0.5e-6) < 1e-12}
set points [logic::clock 10e-6 {3e-6 6e-6}]
check "a pause drops the rising edges inside it" {[llength $points] == 2 + 6 * 8}

# FALLING-STEP UNDERSHOOT

# codes as four bit columns, least significant first
proc code_columns {codes} {
    set columns {{} {} {} {}}
    foreach code $codes {
        for {set bit 0} {$bit < 4} {incr bit} {
            lset columns $bit [concat [lindex $columns $bit] [expr {($code >> $bit) & 1 ? 1.2 : 0}]]
        }
    }
    return $columns
}

set times {0 1 2 3 4 5 6 7}
check "an overshoot to 0 taken back to 1" \
        {[ppm::undershoot $times [code_columns {7 7 6 4 2 0 1 1}] 0.6 1] == 1}
check "an overshoot of two codes" \
        {[ppm::undershoot $times [code_columns {7 7 6 4 2 0 2 2}] 0.6 1] == 2}
check "a clean fall reads 0" {[ppm::undershoot $times [code_columns {7 7 6 4 3 2 2 2}] 0.6 1] == 0}
check "codes before the start are not counted" \
        {[ppm::undershoot $times [code_columns {1 7 6 4 3 2 2 2}] 0.6 1] == 0}
check "the bit order counts" {[ppm::undershoot $times [code_columns {8 8 8 4 4 4 8 8}] 0.6 1] == 4}
set times {0 1 2 3 4 5 6 7 8 9}
check "a reading between two codes is not counted" \
        {[ppm::undershoot $times [code_columns {7 7 4 4 0 3 3 2 2 2}] 0.6 1 1.5] == 0}
check "a held overshoot still counts" \
        {[ppm::undershoot $times [code_columns {7 7 4 4 1 1 3 2 2 2}] 0.6 1 1.5] == 1}
set times {0 1 2 3 4 5 6 7}
fails "a record that ends before the fall" {ppm::undershoot $times [code_columns {7 7 6 4 3 2 2 2}] 0.6 8}

# RESET LOG

set good "unknown: power-up, clk ready up dn clamp = 0x0x1, bits 0000000000000001111\n"
append good "cases = 486\nunknown_outputs = 4\n"
append good "benches/reset_tb.sv:123: \$finish called at 50401000 (1ps)\n"
check "the unknown count is read" {[reset::read_log $good 486] == 4}
check "a clean count of 0" {[reset::read_log "cases = 486\nunknown_outputs = 0\n" 486] == 0}
fails "a log without a count" {reset::read_log "cases = 486\n" 486}
fails "a log without cases" {reset::read_log "unknown_outputs = 0\n" 486}
fails "a short run" {reset::read_log "cases = 243\nunknown_outputs = 0\n" 486}
fails "a garbled count" {reset::read_log "cases = 486\nunknown_outputs = x\n" 486}
fails "a count printed twice" {reset::read_log "cases = 486\nunknown_outputs = 0\nunknown_outputs = 0\n" 486}
fails "an empty log" {reset::read_log "" 486}

finish
