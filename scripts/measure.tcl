namespace eval measure {}

# WAVEFORM FILES

# Reads a file written by ngspice wrdata: each vector adds a column pair of scale and value.
# Returns a dict with key scale and key values, a list of columns.
proc measure::read_wrdata {path columns} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set scale {}
    set values [lrepeat $columns {}]
    set count 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        incr count
        if {[llength $fields] != 2 * $columns} {
            error "line $count of $path has [llength $fields] fields, expected [expr {2 * $columns}]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "line $count of $path holds '$field', which is no number"
            }
        }
        lappend scale [lindex $fields 0]
        # lset with end+1 appends in place, so a record of some 10^5 lines reads in linear time
        for {set column 0} {$column < $columns} {incr column} {
            lset values $column end+1 [lindex $fields [expr {2 * $column + 1}]]
        }
    }
    if {$count < 2} {
        error "$path holds $count data lines"
    }
    return [dict create scale $scale values $values]
}

# Linear interpolation of a sampled waveform at time point.
proc measure::value_at {times values point} {
    set last [expr {[llength $times] - 1}]
    if {$point < [lindex $times 0] || $point > [lindex $times $last]} {
        error "time $point lies outside the waveform"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $point} {set low $middle} else {set high $middle}
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {return $v0}
    return [expr {$v0 + ($v1 - $v0) * ($point - $t0) / ($t1 - $t0)}]
}

# DECAY TIME

# Time constant of the recovery that follows a step at step_time. The deviation is taken from
# the settled level, the mean over the last settle_window of the record, because a loop of finite
# gain does not return to the level it had before the step. It is followed from its largest value
# down to 20%, and a first-order decay crosses 60% and 20% of its start ln(3) time constants apart.
proc measure::decay_tau {times values step_time settle_window} {
    set finish [lindex $times end]
    set base_sum 0.0
    set base_count 0
    set peak 0.0
    set peak_index -1
    foreach t $times v $values {
        if {$t >= $finish - $settle_window && $t > $step_time} {
            set base_sum [expr {$base_sum + $v}]
            incr base_count
        }
    }
    if {$base_count < 3} {
        error "fewer than three samples in the settle window"
    }
    set baseline [expr {$base_sum / $base_count}]
    set index 0
    foreach t $times v $values {
        if {$t >= $step_time} {
            set deviation [expr {abs($v - $baseline)}]
            if {$deviation > $peak} {
                set peak $deviation
                set peak_index $index
            }
        }
        incr index
    }
    if {$peak_index < 0 || $peak == 0.0} {
        error "no deviation after the step"
    }
    set low ""
    set high ""
    foreach t $times v $values {
        if {$t >= $finish - $settle_window && $t > $step_time} {
            if {$low eq "" || $v < $low} {set low $v}
            if {$high eq "" || $v > $high} {set high $v}
        }
    }
    if {$high - $low > 0.05 * $peak} {
        error "the record has not settled at its end"
    }
    set sign [expr {[lindex $values $peak_index] > $baseline ? 1.0 : -1.0}]
    set crossings {}
    foreach level {0.6 0.2} {
        set target [expr {$level * $peak}]
        set found ""
        for {set index $peak_index} {$index < [llength $times] - 1} {incr index} {
            set d0 [expr {$sign * ([lindex $values $index] - $baseline)}]
            set d1 [expr {$sign * ([lindex $values [expr {$index + 1}]] - $baseline)}]
            if {$d0 >= $target && $d1 < $target} {
                set t0 [lindex $times $index]
                set t1 [lindex $times [expr {$index + 1}]]
                set found [expr {$t0 + ($t1 - $t0) * ($d0 - $target) / ($d0 - $d1)}]
                break
            }
        }
        if {$found eq ""} {
            error "the deviation never falls to [expr {int($level * 100)}]% of its peak"
        }
        lappend crossings $found
    }
    lassign $crossings t60 t20
    return [expr {($t20 - $t60) / log(3.0)}]
}

# Fails when the offload code moves from 3 us before the test step to the end of the record,
# because a code step inside the decay would be read as part of it.
proc measure::code_steady {times code step_time} {
    set settled ""
    foreach t $times value $code {
        if {$t < $step_time - 3e-6} continue
        if {$settled eq ""} {set settled $value}
        if {$value != $settled} {
            error [format "the offload code moved from %g to %g at %.2f us, inside the decay record" \
                    $settled $value [expr {$t * 1e6}]]
        }
    }
    if {$settled eq ""} {error "the record ends before the test step"}
}

# LOOP GAIN

# Return ratio from a voltage and a current injection at one break point (double injection):
# 1 / (1 + T) = 1 / (1 + Tv) + 1 / (1 + Ti). Complex numbers are {re im} pairs.
proc measure::complex_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {error "division by zero in the loop-gain formula"}
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc measure::return_ratio {voltage_gain current_gain} {
    lassign $voltage_gain vr vi
    lassign $current_gain cr ci
    set product [list [expr {$vr * $cr - $vi * $ci}] [expr {$vr * $ci + $vi * $cr}]]
    set numerator [list [expr {[lindex $product 0] - 1.0}] [lindex $product 1]]
    set denominator [list [expr {$vr + $cr + 2.0}] [expr {$vi + $ci}]]
    return [measure::complex_div $numerator $denominator]
}

# Phase margin of a return ratio sampled at rising frequencies. The phase is unwrapped from the
# lowest frequency, and the margin is 180 degrees plus the phase where the magnitude falls
# through one. A loop that never crosses one has no margin to report, which is an error.
proc measure::phase_margin {frequencies ratios} {
    set pi [expr {acos(-1.0)}]
    set previous ""
    set unwrapped {}
    set magnitudes {}
    foreach ratio $ratios {
        lassign $ratio re im
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} {set phase [expr {$phase - 360.0}]}
            while {$phase - $previous < -180.0} {set phase [expr {$phase + 360.0}]}
        }
        lappend unwrapped $phase
        lappend magnitudes [expr {hypot($re, $im)}]
        set previous $phase
    }
    if {[lindex $magnitudes 0] <= 1.0} {
        error "the loop gain is below one at the lowest frequency"
    }
    if {abs([lindex $unwrapped 0]) > 135.0} {
        error "the loop is positive feedback at the lowest frequency"
    }
    for {set index 0} {$index < [llength $frequencies] - 1} {incr index} {
        set m0 [lindex $magnitudes $index]
        set m1 [lindex $magnitudes [expr {$index + 1}]]
        if {$m0 > 1.0 && $m1 <= 1.0} {
            set f0 [expr {log10([lindex $frequencies $index])}]
            set f1 [expr {log10([lindex $frequencies [expr {$index + 1}]])}]
            set share [expr {log10($m0) / (log10($m0) - log10($m1))}]
            set p0 [lindex $unwrapped $index]
            set p1 [lindex $unwrapped [expr {$index + 1}]]
            set phase [expr {$p0 + ($p1 - $p0) * $share}]
            return [list [expr {180.0 + $phase}] [expr {pow(10.0, $f0 + ($f1 - $f0) * $share)}]]
        }
    }
    error "the loop gain never falls through one"
}

# SETTLING

# Last time after start at which the waveform lies outside final +/- band, where final is the
# mean over the window that ends at finish. Returns start if it never leaves the band.
proc measure::settle_time {times values start finish window band} {
    set sum 0.0
    set count 0
    foreach t $times v $values {
        if {$t >= $finish - $window && $t <= $finish} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {$count < 3} {
        error "fewer than three samples in the final window"
    }
    set final [expr {$sum / $count}]
    set last $start
    foreach t $times v $values {
        if {$t < $start || $t > $finish} continue
        if {abs($v - $final) > $band} {set last $t}
    }
    if {$last >= $finish - $window} {
        error "the waveform is still outside its band in the final window"
    }
    return $last
}

# First time at or after start at which the waveform rises through level, or "" if never.
proc measure::first_rise {times values level start} {
    set previous ""
    foreach t $times v $values {
        if {$t < $start} continue
        if {$previous ne "" && $previous < $level && $v >= $level} {return $t}
        if {$previous eq "" && $v >= $level} {return $t}
        set previous $v
    }
    return ""
}
