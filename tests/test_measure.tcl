#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]

source [file join $here harness.tcl]
source [file join $here .. scripts ppm.tcl]

# DECAY TIME

# A step of 2 mV that decays to a shelf of shelf times the step, as a loop of finite gain leaves.
proc decay_wave {tau sign {shelf 0.0}} {
    set times {}
    set values {}
    for {set index 0} {$index < 6000} {incr index} {
        set t [expr {$index * 1e-9}]
        lappend times $t
        if {$t < 1e-6} {
            lappend values 0.1
        } else {
            set decay [expr {(1.0 - $shelf) * exp(-($t - 1e-6) / $tau) + $shelf}]
            lappend values [expr {0.1 + $sign * 2e-3 * $decay}]
        }
    }
    return [list $times $values]
}

foreach {tau sign shelf} {400e-9 -1 0 400e-9 1 0 160e-9 -1 0 400e-9 -1 0.03 400e-9 1 0.03} {
    lassign [decay_wave $tau $sign $shelf] times values
    set measured [measure::decay_tau $times $values 1e-6 0.5e-6]
    check "decay tau $tau sign $sign shelf $shelf" {[near $measured $tau 0.01]}
}
lassign [decay_wave 400e-9 -1] times values
set measured [measure::decay_tau $times $values 1e-6 0.5e-6]
check "decay tau is not twice or half" {$measured > 300e-9 && $measured < 530e-9}
fails "decay with a flat waveform" {
    measure::decay_tau {0 1e-6 2e-6 3e-6 4e-6} {1 1 1 1 1} 2e-6 2e-6
}
fails "decay with no settle samples" {
    measure::decay_tau $times $values 1e-6 1e-12
}
lassign [decay_wave 10e-6 -1] times values
fails "a record that has not settled at its end" {
    measure::decay_tau $times $values 1e-6 0.5e-6
}

# WAVEFORM FILES

set scratch [file join [pwd] build tests]
file mkdir $scratch
set good [file join $scratch good.dat]
set channel [open $good w]
puts $channel " 0.0  1.0  0.0  2.0\n 1e-9 1.5 1e-9 2.5\n 2e-9 2.0 2e-9 3.0"
close $channel
set wave [measure::read_wrdata $good 2]
check "wrdata second column" {[lindex [dict get $wave values] 1 2] == 3.0}
check "wrdata scale" {[lindex [dict get $wave scale] 1] == 1e-9}
fails "wrdata missing file" {measure::read_wrdata [file join $scratch none.dat] 1}
set garbled [file join $scratch garbled.dat]
set channel [open $garbled w]
puts $channel " 0.0 1.0\n 1e-9 nan(ind)\n 2e-9 1.0"
close $channel
fails "wrdata garbled value" {measure::read_wrdata $garbled 1}
fails "wrdata wrong column count" {measure::read_wrdata $good 1}
check "interpolation" {[near [measure::value_at {0 1 2} {0 10 20} 1.5] 15 1e-9]}
fails "interpolation outside" {measure::value_at {0 1 2} {0 10 20} 3}

# LOOP GAIN

# A driver of gain a behind an output impedance zo into a load zl. The true return ratio is
# a zl / (zo + zl); a voltage injection sees a + zo / zl and a current injection (a + 1) zl / zo.
proc complex_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc two_pole {frequency gain pole1 pole2} {
    set d1 [list 1.0 [expr {$frequency / $pole1}]]
    set d2 [list 1.0 [expr {$frequency / $pole2}]]
    return [measure::complex_div [list $gain 0.0] [complex_mul $d1 $d2]]
}

set frequencies {}
set exact {}
set combined {}
for {set index 0} {$index <= 400} {incr index} {
    set f [expr {pow(10.0, 3.0 + $index * 6.0 / 400)}]
    lappend frequencies $f
    set a [two_pole $f 1000.0 1e4 3e7]
    lappend exact $a
    set zl [list 22e3 0.0]
    set zo [list 3e3 [expr {2 * acos(-1) * $f * 3e3 * 1e-12}]]
    set tv [list [expr {[lindex $a 0] + [lindex [measure::complex_div $zo $zl] 0]}] \
            [expr {[lindex $a 1] + [lindex [measure::complex_div $zo $zl] 1]}]]
    set ti [complex_mul [list [expr {[lindex $a 0] + 1.0}] [lindex $a 1]] [measure::complex_div $zl $zo]]
    set true_ratio [complex_mul $a [measure::complex_div $zl [list [expr {[lindex $zo 0] + 22e3}] [lindex $zo 1]]]]
    set ratio [measure::return_ratio $tv $ti]
    if {![near [lindex $ratio 0] [lindex $true_ratio 0] 1e-6]} {set ratio_ok 0}
    lappend combined $ratio
}
check "double injection gives the true return ratio" {![info exists ratio_ok]}

# Analytic margin of 1000 / ((1 + s/p1)(1 + s/p2)) with p1 = 10 kHz, p2 = 30 MHz.
set low 1e3
set high 1e9
for {set step 0} {$step < 200} {incr step} {
    set middle [expr {sqrt($low * $high)}]
    set m [expr {1000.0 / sqrt((1 + pow($middle / 1e4, 2)) * (1 + pow($middle / 3e7, 2)))}]
    if {$m > 1.0} {set low $middle} else {set high $middle}
}
set crossing [expr {sqrt($low * $high)}]
set expected [expr {180.0 - (atan($crossing / 1e4) + atan($crossing / 3e7)) * 180.0 / acos(-1)}]
lassign [measure::phase_margin $frequencies $exact] margin found
check "phase margin of a two-pole loop" {abs($margin - $expected) < 0.5}
check "crossover frequency" {[near $found $crossing 0.02]}
check "phase margin near 72 degrees" {$margin > 60 && $margin < 80}

set flipped {}
foreach ratio $exact {lappend flipped [list [expr {-[lindex $ratio 0]}] [expr {-[lindex $ratio 1]}]]}
fails "positive feedback has no margin" {measure::phase_margin $frequencies $flipped}
fails "a loop below one" {
    measure::phase_margin {1e3 1e4 1e5} {{0.5 0} {0.4 0} {0.1 0}}
}
fails "a loop that never crosses one" {
    measure::phase_margin {1e3 1e4 1e5} {{50 0} {40 0} {30 0}}
}

# 4-PPM DECISIONS

proc ppm_wave {count start amplitude delay {invert 0} {weak -1} {code_step -1}} {
    set chip $::ppm::chip
    set sent [ppm::symbols $count]
    set times {}
    set values {}
    set code {}
    set end [expr {$start + 4 * $count * $chip + 1e-6}]
    for {set t 0.0} {$t <= $end} {set t [expr {$t + 5e-9}]} {
        lappend times $t
        set v 0.0
        set index [expr {int(floor(($t - $start) / (4 * $chip)))}]
        if {$t >= $start && $index < $count} {
            set slot [expr {int(floor(($t - $start - 4 * $index * $chip) / $chip))}]
            if {$slot == [lindex $sent $index]} {
                set v $amplitude
                if {$index == $weak} {set v [expr {$amplitude / 4.0}]}
            }
        }
        if {$invert} {set v [expr {-$v}]}
        lappend values $v
        lappend code [expr {$code_step >= 0 && $t > $code_step ? 1.2 : 0.0}]
    }
    return [list $times $values $code]
}

set spans {{2e-6 40e-6}}
lassign [ppm_wave 80 1e-6 0.04 60e-9] times values code
set result [ppm::decide $times $values [list $code {} {} {}] 0.6 1e-6 80 $spans 60e-9]
check "clean data decides every symbol" {[dict get $result errors] == 0}
check "eye equals the pulse height" {[near [dict get $result eye] 0.04 0.02]}
check "symbols judged" {[dict get $result symbols] > 60}

lassign [ppm_wave 80 1e-6 0.04 60e-9 1] times values code
set result [ppm::decide $times $values [list $code {} {} {}] 0.6 1e-6 80 $spans 60e-9]
check "an inverted output fails every symbol" {[dict get $result wrong] > 60}

lassign [ppm_wave 80 1.125e-6 0.04 60e-9] times values code
set result [ppm::decide $times $values [list $code {} {} {}] 0.6 1e-6 80 $spans 60e-9]
check "a chip late by one decides wrongly" {[dict get $result wrong] > 40}

foreach weak {10 50} {
    lassign [ppm_wave 80 1e-6 0.04 60e-9 0 $weak] times values code
    set result [ppm::decide $times $values [list $code {} {} {}] 0.6 1e-6 80 $spans 60e-9]
    check "the eye is the weakest symbol, weak at $weak" {[near [dict get $result eye] 0.01 0.02]}
}

lassign [ppm_wave 80 1e-6 0.04 60e-9 0 -1 20e-6] times values code
set result [ppm::decide $times $values [list $code {} {} {}] 0.6 1e-6 80 $spans 60e-9]
check "a code change in a steady span is an error" {[dict get $result code_changes] == 1 && [dict get $result errors] == 1}
set result [ppm::decide $times $values [list $code {} {} {}] 0.6 1e-6 80 {{2e-6 15e-6} {25e-6 40e-6}} 60e-9]
check "a code change between spans is no error" {[dict get $result errors] == 0}
fails "no symbol inside the spans" {
    ppm::decide $times $values [list $code {} {} {}] 0.6 1e-6 80 {{60e-6 70e-6}} 60e-9
}
check "the PRBS uses every symbol" {[llength [lsort -unique [ppm::symbols 40]]] == 4}

# 4-PPM STIMULUS

set sent [ppm::symbols 390]
set adjacent 0
foreach symbol [lrange $sent 0 end-1] next [lrange $sent 1 end] {
    if {$symbol == 3 && $next == 0} {incr adjacent}
}
check "the sequence holds pulses back to back" {$adjacent > 10}

set points [ppm::stimulus 4e-6 390 2e-6]
set times {}
set levels {}
foreach {time level} $points {
    lappend times $time
    lappend levels $level
}
set rising 1
foreach previous [lrange $times 0 end-1] time [lrange $times 1 end] {
    if {$time <= $previous} {set rising 0}
}
check "stimulus times strictly increase" {$rising}

# the merged pulses keep the waveform: full height mid-chip in the sent slot, zero elsewhere
# and at the boundary between back-to-back pulses
set chip $::ppm::chip
set misplaced 0
set index 0
foreach symbol $sent {
    for {set slot 0} {$slot < 4} {incr slot} {
        set middle [expr {4e-6 + (4 * $index + $slot + 0.5) * $chip}]
        set expected [expr {$slot == $symbol ? 2e-6 : 0.0}]
        set boundary [expr {4e-6 + (4 * $index + $slot) * $chip}]
        # ngspice holds the last level past the end of the list
        if {$middle > [lindex $times end]} {
            if {$expected != 0.0} {incr misplaced}
            continue
        }
        if {abs([measure::value_at $times $levels $middle] - $expected) > 1e-12} {incr misplaced}
        if {abs([measure::value_at $times $levels $boundary]) > 1e-12} {incr misplaced}
    }
    incr index
}
check "every pulse in its slot, zero between pulses" {$misplaced == 0}

set stimulus [file join $scratch function.inc]
exec tclsh [file join $here .. scripts function.tcl] stimulus $stimulus
foreach source {Iambient Idata} {
    set values [ppm::read_pwl $stimulus $source]
    set rising 1
    set previous ""
    foreach {time level} $values {
        if {![string is double -strict $time] || ($previous ne "" && $time <= $previous)} {set rising 0}
        set previous $time
    }
    check "$source times in the written stimulus strictly increase" {$rising && [llength $values] >= 10}
}
check "the written stimulus holds the generated points" {[ppm::read_pwl $stimulus Idata] eq $points}
fails "a repeated time point" {ppm::check_pwl [ppm::read_pwl [file join $here cases pwl_repeated.inc] Idata]}
fails "a garbled time point" {ppm::check_pwl [ppm::read_pwl [file join $here cases pwl_garbled.inc] Idata]}
fails "a source that is not in the file" {ppm::read_pwl [file join $here cases pwl_repeated.inc] Iambient}
fails "a PWL value that is no number" {ppm::check_pwl {0 0 1e-6 2u}}
fails "time points out of order" {ppm::check_pwl {0 0 2e-6 1 1e-6 0}}
fails "an odd count of PWL values" {ppm::check_pwl {0 0 1e-6 1 2e-6}}

# SETTLING AND START-UP

set times {}
set values {}
for {set index 0} {$index <= 2000} {incr index} {
    set t [expr {$index * 50e-9}]
    lappend times $t
    lappend values [expr {1.0 - exp(-$t / 2e-6)}]
}
set settled [measure::settle_time $times $values 0 100e-6 5e-6 0.01]
check "settle time of a 2 us exponential to 1%" {[near $settled [expr {2e-6 * log(100)}] 0.01]}
set slow {}
foreach t $times {lappend slow [expr {1.0 - exp(-$t / 40e-6)}]}
fails "a waveform still moving in the final window" {measure::settle_time $times $slow 0 100e-6 5e-6 0.001}
check "first rise" {[near [measure::first_rise $times $values 0.5 0] [expr {2e-6 * log(2)}] 0.02]}
check "no rise" {[measure::first_rise $times $values 2.0 0] eq ""}

# LOOP POST SCRIPT

# Writes Tv and Ti of a two-pole driver behind 3 kOhm into 22 kOhm, as a loop bench does.
proc loop_file {path pole2} {
    set channel [open $path w]
    for {set index 0} {$index <= 300} {incr index} {
        set f [expr {pow(10.0, 3.0 + $index * 6.0 / 300)}]
        set a [two_pole $f 1000.0 1e4 $pole2]
        set ratio [expr {3e3 / 22e3}]
        set tv [list [expr {[lindex $a 0] + $ratio}] [lindex $a 1]]
        set ti [list [expr {([lindex $a 0] + 1.0) / $ratio}] [expr {[lindex $a 1] / $ratio}]]
        puts $channel [format " %.8e %.8e %.8e %.8e %.8e %.8e %.8e %.8e" $f [lindex $tv 0] $f \
                [lindex $tv 1] $f [lindex $ti 0] $f [lindex $ti 1]]
    }
    close $channel
}

proc run_loop {directory names} {
    return [run_figures [list SIGNOFF_DIR=$directory] [file join $::here .. scripts post_loop.tcl] $names]
}

set folder [file join $scratch loop]
file mkdir $folder
loop_file [file join $folder wide.dat] 3e8
loop_file [file join $folder narrow.dat] 1.5e7
set wide [dict get [run_loop $folder wide.dat] pm_deg]
set narrow [dict get [run_loop $folder narrow.dat] pm_deg]
check "a nearer second pole gives less margin" {$narrow < $wide - 10}
check "the worst of two loops, narrow first" {[dict get [run_loop $folder {narrow.dat wide.dat}] pm_deg] == $narrow}
check "the worst of two loops, narrow last" {[dict get [run_loop $folder {wide.dat narrow.dat}] pm_deg] == $narrow}
fails "a missing loop record" {run_loop $folder {wide.dat none.dat}}
fails "no loop record named" {run_loop $folder {}}

# FUNCTION POST SCRIPT

set folder [file join $scratch function]
file mkdir $folder
file delete [file join $folder function.dat]
fails "a missing function record" {
    exec env SIGNOFF_DIR=$folder SIGNOFF_VDDD=1.2 tclsh [file join $here .. scripts function.tcl] decide
}
set channel [open [file join $folder function.dat] w]
puts $channel " 0 0 0 0 0 0 0 0 0 0\n 1e-9 0 1e-9 0 1e-9 0 1e-9 0 1e-9 0\n 2e-9 0 2e-9 0 2e-9 0 2e-9 0"
close $channel
fails "a garbled function record" {
    exec env SIGNOFF_DIR=$folder SIGNOFF_VDDD=1.2 tclsh [file join $here .. scripts function.tcl] decide
}
fails "the function decisions without a logic supply" {
    exec env -u SIGNOFF_VDDD SIGNOFF_DIR=$folder tclsh [file join $here .. scripts function.tcl] decide
}

finish
