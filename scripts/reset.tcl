namespace eval reset {
    variable cases 486                     ;# 3^5 input levels, from power-up and from running
}

# Unknown output count from the testbench log. The count is printed after the last sample,
# so a log without it, or with fewer cases, is from a run that stopped early.
proc reset::read_log {text expected_cases} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(cases|unknown_outputs)\s*=\s*(.*?)\s*$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                error "$name is printed twice"
            }
            if {![string is digit -strict $value]} {
                error "$name reads '$value', which is no count"
            }
            dict set figures $name $value
        }
    }
    foreach name {cases unknown_outputs} {
        if {![dict exists $figures $name]} {
            error "the log holds no $name"
        }
    }
    if {[dict get $figures cases] != $expected_cases} {
        error "the testbench ran [dict get $figures cases] of $expected_cases cases"
    }
    return [dict get $figures unknown_outputs]
}

proc reset::run {root directory} {
    variable cases
    set build [file join $directory reset_tb.vvp]
    set log [file join $directory reset.log]
    file delete $build $log

    if {[catch {exec iverilog -g2012 -Wall -o $build [file join $root rtl offload_ctrl.sv] \
            [file join $root benches reset_tb.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }

    # vvp exits non-zero on $fatal, and exec then raises the error
    if {[catch {exec vvp -n $build > $log 2>@1} message]} {
        error "vvp failed: $message"
    }

    set channel [open $log r]
    set text [read $channel]
    close $channel
    return [reset::read_log $text $cases]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {![info exists env(SIGNOFF_DIR)]} {error "SIGNOFF_DIR is not set"}
        set root [file dirname [file dirname [file normalize [info script]]]]
        set count [reset::run $root $env(SIGNOFF_DIR)]
        puts "cases = $reset::cases"
        puts "unknown_outputs = $count"
    } message]} {
        puts stderr "reset.tcl: $message"
        exit 1
    }
}
