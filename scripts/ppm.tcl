source [file join [file dirname [info script]] measure.tcl]

namespace eval ppm {
    variable chip 125e-9                   ;# 4 Mb/s, two bits a symbol
    variable edge 10e-9
}

# Two bits a symbol from a PRBS7 (x^7 + x^6 + 1) that starts from a fixed nonzero state.
proc ppm::symbols {count {state 0x5a}} {
    set state [expr {$state & 0x7f}]
    if {$state == 0} {error "the PRBS7 state must be nonzero"}
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set symbol 0
        for {set bit 0} {$bit < 2} {incr bit} {
            set feedback [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
            set state [expr {(($state << 1) | $feedback) & 0x7f}]
            set symbol [expr {($symbol << 1) | $feedback}]
        }
        lappend result $symbol
    }
    return $result
}

# PWL pairs of one pulse a symbol, amplitude in A, starting at start.
proc ppm::stimulus {start count amplitude} {
    variable chip
    variable edge
    set points [list 0 0 [format %.4g $start] 0]
    set index 0
    foreach symbol [ppm::symbols $count] {
        set begin [expr {$start + (4 * $index + $symbol) * $chip}]
        foreach {time level} [list $begin 0 [expr {$begin + $edge}] $amplitude \
                [expr {$begin + $chip - $edge}] $amplitude [expr {$begin + $chip}] 0] {
            set time [format %.6e $time]
            # A pulse in the first slot after one in the last slot starts where that one ended,
            # so the two share the zero point. ngspice warns on a repeated time point.
            if {$time == [lindex $points end-1]} {
                if {$level != [lindex $points end]} {
                    error "two levels at $time s in the 4-PPM stimulus"
                }
                continue
            }
            lappend points $time $level
        }
        incr index
    }
    ppm::check_pwl $points
    return $points
}

# Fails unless points are time and level pairs of plain numbers with strictly rising times.
proc ppm::check_pwl {points} {
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "a PWL of [llength $points] values is no list of time and level pairs"
    }
    set previous ""
    foreach {time level} $points {
        foreach value [list $time $level] {
            if {![string is double -strict $value]} {
                error "PWL value '$value' is no number"
            }
        }
        if {$previous ne "" && $time <= $previous} {
            error "PWL time $time s does not follow $previous s"
        }
        set previous $time
    }
}

# Values of the PWL of the named source in a SPICE file, continuation lines included.
proc ppm::read_pwl {path source} {
    if {![file readable $path]} {
        error "stimulus file $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set text ""
    set found 0
    foreach line $lines {
        if {!$found} {
            if {[string equal -nocase [lindex [regexp -inline {^\S+} $line] 0] $source]} {
                set found 1
                set text $line
            }
        } elseif {[string index $line 0] eq "+"} {
            append text " " [string range $line 1 end]
        } else {
            break
        }
    }
    if {!$found} {
        error "$path has no source $source"
    }
    if {![regexp -nocase {pwl\s*\(([^()]*)\)\s*$} $text -> body]} {
        error "the source $source in $path has no closed PWL"
    }
    return [regexp -all -inline {\S+} $body]
}

# Decisions over the steady spans. Each chip is sampled delay after it starts, and the largest of
# a symbol's four samples wins. The eye is the smallest margin of the sent chip over the largest
# other chip. A change of the offload code inside a span counts as an error as well.
# Returns a dict: errors, wrong, code_changes, symbols, eye.
proc ppm::decide {times differential code_bits threshold start count spans delay} {
    variable chip
    set sent [ppm::symbols $count]
    set wrong 0
    set judged 0
    set eye ""
    foreach span $spans {
        lassign $span span_start span_end
        for {set index 0} {$index < $count} {incr index} {
            set symbol_start [expr {$start + 4 * $index * $chip}]
            if {$symbol_start < $span_start || $symbol_start + 4 * $chip + $delay > $span_end} continue
            set samples {}
            for {set slot 0} {$slot < 4} {incr slot} {
                lappend samples [measure::value_at $times $differential \
                        [expr {$symbol_start + $slot * $chip + $delay}]]
            }
            set target [lindex $sent $index]
            set best 0
            set other ""
            for {set slot 0} {$slot < 4} {incr slot} {
                if {[lindex $samples $slot] > [lindex $samples $best]} {set best $slot}
                if {$slot != $target && ($other eq "" || [lindex $samples $slot] > $other)} {
                    set other [lindex $samples $slot]
                }
            }
            set margin [expr {[lindex $samples $target] - $other}]
            if {$eye eq "" || $margin < $eye} {set eye $margin}
            if {$best != $target} {incr wrong}
            incr judged
        }
    }
    if {$judged == 0} {
        error "no symbol lies inside the steady spans"
    }
    set changes 0
    foreach span $spans {
        lassign $span span_start span_end
        incr changes [ppm::code_changes $times $code_bits $threshold $span_start $span_end]
    }
    return [dict create errors [expr {$wrong + $changes}] wrong $wrong code_changes $changes \
            symbols $judged eye $eye]
}

# Changes of the offload code, read from its pins at every point from start to end.
proc ppm::code_changes {times code_bits threshold start end} {
    set changes 0
    set previous ""
    set index 0
    foreach time $times {
        if {$time >= $start && $time <= $end} {
            set value 0
            set weight 1
            foreach bit $code_bits {
                if {[lindex $bit $index] > $threshold} {incr value $weight}
                set weight [expr {2 * $weight}]
            }
            if {$previous ne "" && $value != $previous} {incr changes}
            set previous $value
        }
        incr index
    }
    return $changes
}

# Code at the end of the record less the lowest code from start on, so an overshoot of a falling
# step that is later taken back reads above zero. The code pins change one bit after another, so a
# reading counts only once it has held for hold seconds.
proc ppm::undershoot {times code_bits threshold start {hold 0.0}} {
    set codes {}
    set index 0
    foreach time $times {
        set value 0
        set weight 1
        foreach bit $code_bits {
            if {[lindex $bit $index] > $threshold} {incr value $weight}
            set weight [expr {2 * $weight}]
        }
        lappend codes $value
        incr index
    }
    set lowest ""
    set count [llength $codes]
    set first 0
    for {set index 1} {$index <= $count} {incr index} {
        if {$index < $count && [lindex $codes $index] == [lindex $codes $first]} continue
        set begin [lindex $times $first]
        set end [lindex $times [expr {min($index, $count - 1)}]]
        set value [lindex $codes $first]
        if {$end > $start && $end - $begin >= $hold && ($lowest eq "" || $value < $lowest)} {
            set lowest $value
        }
        set first $index
    }
    if {[lindex $times end] < $start || $lowest eq ""} {
        error "the record ends before [format %g $start] s"
    }
    return [expr {[lindex $codes end] - $lowest}]
}
