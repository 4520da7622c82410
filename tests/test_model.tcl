#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here harness.tcl]
source [file join $root scripts model.tcl]

set scratch [file join $root build tests model]
file delete -force $scratch
file mkdir $scratch

# SINK FIT

# A degenerated EKV sink of known parameters, solved for its source voltage at each gate voltage.
proc sink_curve {i_spec v_th n_sink r_s thermal} {
    set gates {}
    set sources {}
    set currents {}
    for {set vg 0.45} {$vg <= 1.4} {set vg [expr {$vg + 0.01}]} {
        set low 0.0
        set high 1e-4
        for {set step 0} {$step < 120} {incr step} {
            set current [expr {0.5 * ($low + $high)}]
            set vp [expr {($vg - $v_th) / $n_sink}]
            set model [expr {$i_spec * pow(log(1.0 + exp(($vp - $current * $r_s) / (2.0 * $thermal))), 2)}]
            if {$model > $current} {set low $current} else {set high $current}
        }
        if {$current >= 30e-9 && $current <= 3e-6} {
            lappend gates $vg
            lappend sources [expr {$current * $r_s}]
            lappend currents $current
        }
    }
    return [list $gates $sources $currents]
}

set thermal 0.02587
lassign [sink_curve 1.2e-6 0.58 1.28 200e3 $thermal] gates sources currents
set fit [model::fit_sink $gates $sources $currents $thermal]
check "sink fit finds i_spec" {[near [dict get $fit i_spec] 1.2e-6 0.01]}
check "sink fit finds v_th" {abs([dict get $fit v_th] - 0.58) < 1e-3}
check "sink fit finds n" {[near [dict get $fit n_sink] 1.28 0.005]}
check "sink fit residual" {[dict get $fit rms] < 1e-4}
lassign [sink_curve 2.4e-6 0.58 1.28 200e3 $thermal] gates sources currents
check "twice the specific current is told apart" {[near [dict get [model::fit_sink $gates $sources $currents $thermal] i_spec] 2.4e-6 0.01]}
fails "sink fit with too few points" {model::fit_sink {0.8 0.9} {0.1 0.2} {5e-7 1e-6} $thermal}
set falling_gates {}
set falling_sources {}
set falling_currents {}
for {set index 0} {$index < 50} {incr index} {
    set current [expr {3e-6 - 59e-9 * $index}]
    lappend falling_gates [expr {0.6 + 0.01 * $index}]
    lappend falling_sources [expr {$current * 200e3}]
    lappend falling_currents $current
}
fails "a sink current that falls with its gate" {
    model::fit_sink $falling_gates $falling_sources $falling_currents $thermal
}

# TEST STEP AND CROSSINGS

check "step down above the centre" {[model::step_sign 0.95 0.7] == -1}
check "step up below the centre" {[model::step_sign 0.45 0.7] == 1}
check "rising crossing" {[near [model::crossing {0 1 2 3} {0 10 20 30} 15] 1.5 1e-9]}
check "falling crossing" {[near [model::crossing {0 1 2 3} {30 20 10 0} 15] 1.5 1e-9]}
fails "no crossing" {model::crossing {0 1 2} {0 1 2} 5}

# STAIRCASE

set levels [model::sweep_levels]
check "sweep has 37 points" {[llength $levels] == 37}
check "sweep turns at 5 uA" {[lindex $levels 18] == 5.0 && [lindex $levels 19] == 4.75}
check "sweep ends at 0.5 uA" {[lindex $levels 0] == 0.5 && [lindex $levels end] == 0.5}
set source [model::staircase {1.0 2.0} {-1 1} 1e-6 10e-6 6e-6 0.1]
regexp {pwl\((.*)\)} $source -> body
set times {}
set values {}
foreach {t i} $body {lappend times $t; lappend values $i}
check "staircase times rise" {[lsort -real $times] eq $times && [llength [lsort -unique -real $times]] == [llength $times]}
check "downward test step in the first point" {[near [measure::value_at $times $values 8e-6] 0.9e-6 1e-6]}
check "upward test step in the second point" {[near [measure::value_at $times $values 18e-6] 2.1e-6 1e-6]}
check "level before the test step" {[near [measure::value_at $times $values 5e-6] 1.0e-6 1e-6]}

# CUT-OFF OF A DECAY RECORD

# A 2 mV deviation decaying with tau after a step at 10 us, with the code held at 3.
proc decay_record {tau sign {code_step ""}} {
    set times {}
    set output {}
    set code {}
    for {set index 0} {$index <= 8000} {incr index} {
        set t [expr {6e-6 + $index * 1e-9}]
        lappend times $t
        if {$t < 10e-6} {
            lappend output 0.0
        } else {
            lappend output [expr {$sign * 2e-3 * exp(-($t - 10e-6) / $tau)}]
        }
        lappend code [expr {$code_step ne "" && $t > $code_step ? 4 : 3}]
    }
    return [list $times $output $code]
}

lassign [decay_record 400e-9 -1] times output code
check "cut-off of a 400 ns downward decay" {[near [model::cutoff $times $output $code 10e-6] 397.9e3 0.01]}
lassign [decay_record 250e-9 1] times output code
check "cut-off of a 250 ns upward decay" {[near [model::cutoff $times $output $code 10e-6] 636.6e3 0.01]}
lassign [decay_record 400e-9 -1 12e-6] times output code
fails "a code step inside the decay record" {model::cutoff $times $output $code 10e-6}
lassign [decay_record 400e-9 -1 8e-6] times output code
fails "a code step 2 us before the test step" {model::cutoff $times $output $code 10e-6}

# RECORDS AND FIGURES

set good [file join $scratch good.dat]
set channel [open $good w]
puts $channel " 0 1 0 2\n 1e-9 1.5 1e-9 2.5\n 2e-9 2 2e-9 3"
close $channel
set wave [measure::read_wrdata $good 2]
check "record second column" {[lindex [dict get $wave values] 1 2] == 3.0}
lassign [model::window $wave 0 2e-9] times columns
check "window keeps its end samples" {[llength $times] == 3 && [lindex $columns 0 end] == 2.0}
fails "a window of too few samples" {model::window $wave 0.5e-9 2e-9}
fails "record with the wrong column count" {measure::read_wrdata $good 3}
fails "missing record" {measure::read_wrdata [file join $scratch none.dat] 1}
set garbled [file join $scratch garbled.dat]
set channel [open $garbled w]
puts $channel " 0 1\n 1e-9 nan(ind)\n 2e-9 1"
close $channel
fails "garbled record" {measure::read_wrdata $garbled 1}

set log [file join $scratch run.log]
set channel [open $log w]
puts $channel "No. of Data Rows : 20\nrt = 20816.3\nq_pole = 0.687"
close $channel
check "figures read" {[dict get [model::figures $log {rt q_pole}] rt] == 20816.3}
fails "a missing figure" {model::figures $log {rt f_pole}}
set channel [open $log w]
puts $channel "rt = 20816.3\nError: measure  f_pole  when(WHEN) : out of interval\nf_pole = "
close $channel
fails "an ngspice error" {model::figures $log {rt}}
set channel [open $log w]
puts $channel "rt = 2O816.3"
close $channel
fails "a figure that is no number" {model::figures $log {rt}}

# DECK COMPOSITION

set inner [file join $scratch inner.spice]
set channel [open $inner w]
puts $channel {.model ctl d_cosim sim_args=["$ROOT/build/rtl/offload_ctrl.vvp"]}
close $channel
set outer [file join $scratch outer.sp]
set channel [open $outer w]
puts $channel "title line\n.include inner.spice\nR1 a 0 1k"
close $channel
set target [file join $scratch composed.sp]
model::compose $outer $target /header.spice /cells.spice
set lines [model::read_lines $target]
check "title line kept first" {[lindex $lines 0] eq "title line"}
check "header and cells follow the title" {[lindex $lines 1] eq {.include "/header.spice"} && [lindex $lines 2] eq {.include "/cells.spice"}}
check "include inlined with the root" {[lsearch -glob $lines "*$model::root/build/rtl/offload_ctrl.vvp*"] >= 0}
set channel [open $outer w]
puts $channel "title line\n.include absent.spice"
close $channel
fails "a missing include" {model::compose $outer $target /header.spice /cells.spice}

set channel [open $target w]
puts $channel "title line\n.param v_common=0.7\nR1 a 0 1k"
close $channel
model::set_common $target 0.7355
check "common mode written into the deck" {[lindex [model::read_lines $target] 1] eq ".param v_common=0.7355"}
fails "a deck without the common-mode parameter" {model::set_common $outer 0.7355}

finish
