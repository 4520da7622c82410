source [file join [file dirname [info script]] ppm.tcl]

namespace eval logic {
    variable vddd 1.2
    variable period 1e-6
    variable grid 100e-9                   ;# linearised record step
    variable edge 5e-9                     ;# clock and control edges
    variable source_resistance 200
    variable dwell 8
    variable clamp_period 5                ;# clocks a step while the clamp holds
    variable signals {clk rst_n ready up dn clamp code0 code1 code2 code3
        l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15}
    variable failures 0
}

# REPORTING

proc logic::say {text} {
    puts $text
}

proc logic::check {case name condition {detail ""}} {
    variable failures
    set passed [uplevel 1 [list expr $condition]]
    if {!$passed} {
        incr failures
        logic::say "FAIL $case: $name[expr {$detail eq "" ? "" : " ($detail)"}]"
    }
    return $passed
}

proc logic::us {time} {
    return [format %.4g [expr {$time * 1e6}]]
}

# STIMULUS

# PWL of a 1 MHz clock, rising at 0.5 us and every period after, with no rising edge in pause.
proc logic::clock {stop {pause {}}} {
    variable vddd
    variable period
    variable edge
    set points [list 0 0]
    for {set index 0} {0.5 * $period + ($index + 1) * $period <= $stop} {incr index} {
        set rise [expr {0.5 * $period + $index * $period}]
        if {[llength $pause] == 2 && $rise >= [lindex $pause 0] && $rise < [lindex $pause 1]} continue
        set fall [expr {$rise + 0.5 * $period}]
        lappend points [format %.6e $rise] 0 [format %.6e [expr {$rise + $edge}]] $vddd \
                [format %.6e $fall] $vddd [format %.6e [expr {$fall + $edge}]] 0
    }
    return $points
}

# PWL of a control line that rises at start and is low over each span of lows.
proc logic::control {start lows} {
    variable vddd
    variable edge
    set points [list 0 0 [format %.6e $start] 0 [format %.6e [expr {$start + $edge}]] $vddd]
    foreach span $lows {
        lassign $span low high
        lappend points [format %.6e $low] $vddd [format %.6e [expr {$low + $edge}]] 0 \
                [format %.6e $high] 0 [format %.6e [expr {$high + $edge}]] $vddd
    }
    return $points
}

proc logic::pwl {name plus minus points} {
    set text "$name $plus $minus pwl("
    foreach {time level} $points {
        append text "\n+ $time $level"
    }
    return "$text\n+ )"
}

proc logic::deck {root directory case stop sources} {
    variable vddd
    variable grid
    variable signals
    set saved {}
    foreach signal $signals {lappend saved "v($signal)"}
    set path [file join $directory $case.sp]
    set channel [open $path w]
    puts $channel "nislume controller around the behavioural model, case $case"
    puts $channel ".param vddd=$vddd"
    puts $channel ".include [file join $root model nislume.spice]"
    puts $channel ".model nislume_card nislume_model"
    puts $channel ".model model_to_logic adc_bridge(in_low=\{0.5*vddd\} in_high=\{0.5*vddd\} rise_delay=1p fall_delay=1p)"
    puts $channel ".model model_from_logic dac_bridge(out_low=0 out_high=\{vddd\} out_undef=\{0.5*vddd\} t_rise=50p t_fall=50p input_load=1f)"
    puts $channel ".model model_controller d_cosim simulation=\"ivlng\" sim_args=\[\"[file join $root build rtl offload_ctrl.vvp]\"\]"
    puts $channel $sources
    puts $channel "Xmodel inp outp outn clk rst_n ready code3 code2 code1 code0 up dn clamp"
    puts $channel "+ l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 nislume_behaviour"
    puts $channel ".control"
    puts $channel "pre_osdi [file join $root build model nislume.osdi]"
    puts $channel "set num_threads=1"
    puts $channel "tran [format %g $grid] [format %g $stop]"
    puts $channel "linearize"
    puts $channel "wrdata [file join $directory $case.dat] [join $saved { }]"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    return $path
}

# Clock, reset and ready through the bench's source resistance, and the photocurrent into inp.
proc logic::sources {stop ambient args} {
    variable source_resistance
    set options [dict merge {pause {} resets {} ready_lows {} extra {}} $args]
    set text ""
    append text [logic::pwl Vclock clock_source 0 [logic::clock $stop [dict get $options pause]]] \n
    append text "Rclock clock_source clk $source_resistance\n"
    append text [logic::pwl Vreset reset_source 0 [logic::control 1e-6 [dict get $options resets]]] \n
    append text "Rreset reset_source rst_n $source_resistance\n"
    append text [logic::pwl Vready ready_source 0 [logic::control 2e-6 [dict get $options ready_lows]]] \n
    append text "Rready ready_source ready $source_resistance\n"
    append text [logic::pwl Iambient 0 inp $ambient] \n
    append text [dict get $options extra]
    return $text
}

# RECORD

proc logic::simulate {root directory case stop sources} {
    variable signals
    variable grid
    set deck [logic::deck $root $directory $case $stop $sources]
    set data [file join $directory $case.dat]
    file delete $data
    if {[catch {exec ngspice -b $deck > [file join $directory $case.log] 2>@1} message]} {
        error "ngspice failed on case $case: $message"
    }
    set wave [measure::read_wrdata $data [llength $signals]]
    set times [dict get $wave scale]
    if {[lindex $times end] < $stop - $grid} {
        error "the record of case $case ends at [lindex $times end] s"
    }
    set levels {}
    foreach signal $signals column [dict get $wave values] {
        dict set levels $signal $column
    }
    return [logic::record $times $levels]
}

# A record on the linearised grid: times, levels (signal to list), edges (rising clock edges up
# to each point) and samples (one point a clock, 0.5 us after each rising edge).
proc logic::record {times levels} {
    variable vddd
    variable grid
    variable period
    set last [expr {[llength $times] - 1}]
    if {$last < 1 || abs([lindex $times $last] - $last * $grid) > 0.01 * $grid} {
        error "the record is not on the [format %g $grid] s grid"
    }

    set edges {}
    set count 0
    set previous 0
    foreach level [dict get $levels clk] {
        set high [expr {$level > 0.5 * $vddd}]
        if {$high && !$previous} {incr count}
        set previous $high
        lappend edges $count
    }

    set samples {}
    set step [expr {round($period / $grid)}]
    for {set index [expr {2 * $step}]} {$index < [llength $times]} {incr index $step} {
        lappend samples $index
    }
    return [dict create times $times levels $levels edges $edges samples $samples]
}

proc logic::level {record signal index} {
    return [lindex [dict get $record levels $signal] $index]
}

proc logic::high {record signal index} {
    variable vddd
    return [expr {[logic::level $record $signal $index] > 0.5 * $vddd}]
}

proc logic::code {record index} {
    set value 0
    for {set bit 0} {$bit < 4} {incr bit} {
        if {[logic::high $record code$bit $index]} {incr value [expr {1 << $bit}]}
    }
    return $value
}

proc logic::lines {record index} {
    set value {}
    for {set unit 1} {$unit <= 15} {incr unit} {
        lappend value [logic::high $record l$unit $index]
    }
    return $value
}

proc logic::index {record time} {
    variable grid
    set index [expr {round($time / $grid)}]
    if {$index < 0 || $index >= [llength [dict get $record times]]} {
        error "time $time lies outside the record"
    }
    return $index
}

# Whether signal is high (or low, for level 0) at any point from start to finish.
proc logic::seen {record signal level start finish} {
    set last [expr {[llength [dict get $record times]] - 1}]
    set first [expr {max(0, [logic::index $record [expr {max(0.0, $start)}]])}]
    set final [expr {min($last, round($finish / $logic::grid))}]
    for {set index $first} {$index <= $final} {incr index} {
        if {[logic::high $record $signal $index] == $level} {return 1}
    }
    return 0
}

# Samples at or after start and before finish.
proc logic::samples {record start {finish 1e9}} {
    set result {}
    set times [dict get $record times]
    foreach index [dict get $record samples] {
        set time [lindex $times $index]
        if {$time >= $start && $time < $finish} {lappend result $index}
    }
    return $result
}

# Samples at which the lines differ from the sample before.
proc logic::changes {record {start 0} {finish 1e9}} {
    set result {}
    set previous ""
    foreach index [dict get $record samples] {
        set lines [logic::lines $record $index]
        set time [lindex [dict get $record times] $index]
        if {$previous ne "" && $lines ne $previous && $time >= $start && $time < $finish} {
            lappend result $index
        }
        set previous $lines
    }
    return $result
}

# GENERAL CHECKS

proc logic::general {case record} {
    variable vddd
    variable dwell
    set times [dict get $record times]
    set edges [dict get $record edges]

    # known levels, thermometer lines and single steps
    set unknown 0
    set thermometer 0
    set jumps 0
    set previous ""
    foreach index [dict get $record samples] {
        foreach signal {code0 code1 code2 code3 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15} {
            set level [logic::level $record $signal $index]
            if {$level > 0.1 * $vddd && $level < 0.9 * $vddd} {
                incr unknown
                if {$unknown <= 3} {
                    logic::say "  $case: $signal at [format %.3g $level] V, [logic::us [lindex $times $index]] us"
                }
            }
        }
        set code [logic::code $record $index]
        set expected {}
        for {set unit 1} {$unit <= 15} {incr unit} {lappend expected [expr {$code >= $unit}]}
        if {[logic::lines $record $index] ne $expected} {incr thermometer}

        # a fall to 0 is allowed while reset is low
        set time [lindex $times $index]
        if {$previous ne "" && abs($code - $previous) > 1} {
            set cleared [expr {$code == 0 && [logic::seen $record rst_n 0 [expr {$time - 4e-6}] $time]}]
            if {!$cleared} {
                incr jumps
                if {$jumps <= 3} {logic::say "  $case: code $previous to $code at [logic::us $time] us"}
            }
        }
        set previous $code
    }
    logic::check $case "outputs known" {$unknown == 0} "$unknown unknown samples"
    logic::check $case "lines are the thermometer of the code" {$thermometer == 0} "$thermometer samples"
    logic::check $case "the code moves one step at a time" {$jumps == 0} "$jumps jumps"

    # dwell between line changes outside clamp mode
    set short 0
    set previous ""
    foreach index [logic::changes $record] {
        set time [lindex $times $index]
        if {$previous ne ""} {
            set previous_time [lindex $times $previous]
            set clocks [expr {[lindex $edges $index] - [lindex $edges $previous]}]
            set excused [expr {[logic::seen $record clamp 1 [expr {$previous_time - 3e-6}] $time]
                    || [logic::seen $record rst_n 0 [expr {$previous_time - 4e-6}] $time]}]
            if {!$excused && $clocks < $dwell} {
                incr short
                if {$short <= 3} {
                    logic::say "  $case: line changes $clocks clocks apart at [logic::us $previous_time] and [logic::us $time] us"
                }
            }
        }
        set previous $index
    }
    logic::check $case "a dwell between line changes outside clamp mode" {$short == 0} "$short short"
}

# Settled at the end: the code still over the last span, the residual inside the window.
proc logic::settled {case record span} {
    set times [dict get $record times]
    set last [lindex [dict get $record samples] end]
    set finish [lindex $times $last]
    set moves [llength [logic::changes $record [expr {$finish - $span}]]]
    logic::check $case "the code still over the last [format %g [expr {$span * 1e6}]] us" {$moves == 0} \
            "$moves changes"
    logic::check $case "the residual inside the window at the end" \
            {![logic::high $record up $last] && ![logic::high $record dn $last]} \
            "up [logic::high $record up $last], dn [logic::high $record dn $last]"
}

# Rising clock edges from time to the first line change after it, or "" without one.
proc logic::first_step {record time} {
    variable period
    set changes [logic::changes $record [expr {$time + 0.5 * $period}]]
    if {![llength $changes]} {return ""}
    set edges [dict get $record edges]
    return [expr {[lindex $edges [lindex $changes 0]] - [lindex $edges [logic::index $record $time]]}]
}

# The code is kept from the fall of ready and for a full dwell after its rise: two synchroniser
# clocks, the dwell, one clock to decide and one to register the lines, as after start-up. The
# fall must come between steps. Returns the kept code.
proc logic::kept {case record fall rise} {
    variable dwell
    set code [logic::code $record [logic::index $record $fall]]
    set moves [llength [logic::changes $record $fall $rise]]
    logic::check $case "code $code kept while ready is low" {$moves == 0} "$moves changes"
    set clocks [logic::first_step $record $rise]
    logic::check $case "no step within a full dwell after ready rises" \
            {$clocks eq "" || $clocks >= $dwell + 4} "a step $clocks clocks after ready"
    return $code
}

proc logic::final_code {record} {
    return [logic::code $record [lindex [dict get $record samples] end]]
}

# Lowest code from start to the end of the record.
proc logic::lowest {record start} {
    set lowest 15
    foreach index [logic::samples $record $start] {
        set lowest [expr {min($lowest, [logic::code $record $index])}]
    }
    return $lowest
}

# CASES
# Each returns its stop time and sources, and checks its record.

proc logic::rising_sources {} {
    return [list 120e-6 [logic::sources 120e-6 {0 0.5e-6 20e-6 0.5e-6 20.1e-6 4e-6}]]
}

# While up holds, a step lands every dwell plus two clocks, one to decide and one to register
# the lines.
proc logic::rising_checks {case record} {
    variable dwell
    variable period
    variable grid
    set edges [dict get $record edges]
    set clock [expr {round($period / $grid)}]
    set lowered 0
    set slow 0
    set previous ""
    foreach index [logic::changes $record 20e-6] {
        if {[logic::code $record $index] < [logic::code $record [expr {$index - $clock}]]} {incr lowered}
        if {$previous ne "" && [lindex $edges $index] - [lindex $edges $previous] > $dwell + 2} {incr slow}
        set previous $index
    }
    set before [logic::code $record [logic::index $record 20e-6]]
    set after [logic::code $record [lindex [dict get $record samples] end]]
    logic::check $case "the code rises with the ambient" {$after >= $before + 4} "$before to $after"
    logic::check $case "monotonic rise" {$lowered == 0} "$lowered steps down"
    logic::check $case "one step a dwell while up" {$slow == 0} "$slow steps later than [expr {$dwell + 2}] clocks"
    logic::settled $case $record 20e-6
}

# The data is the function bench's 4-PPM at 2 uA, whose mean of 0.5 uA sets the settled code.
proc logic::falling_sources {} {
    set data [ppm::stimulus 4e-6 310 2e-6]
    set extra "[logic::pwl Idata 0 inp $data]\n"
    return [list 160e-6 [logic::sources 160e-6 {0 0 3e-6 0 3.1e-6 4e-6 100e-6 4e-6 100.1e-6 1e-6} \
            extra $extra]]
}

proc logic::falling_checks {case record} {
    variable dwell
    variable clamp_period
    variable grid
    set times [dict get $record times]
    set edges [dict get $record edges]
    set before [logic::code $record [logic::index $record 100e-6]]
    logic::check $case "acquired before the fall" {$before >= 5} "code $before"
    logic::check $case "the clamp holds after the fall" {[logic::seen $record clamp 1 100e-6 106e-6]}

    # The data pulses lift the residual above zero for a moment, so the flag can drop out at a
    # sampling edge and delay a step by a clock. Each step is therefore held to the dwell, and
    # the mean to two clocks over the clamp period.
    set stalls 0
    set steps [logic::changes $record 100e-6]
    foreach index $steps next [lrange $steps 1 end] {
        set code [logic::code $record $index]
        set answered [expr {$index + round(2e-6 / $grid)}]
        if {$code == 0 || $answered >= [llength $times] || ![logic::high $record clamp $answered]} continue
        if {$next eq "" || [lindex $edges $next] - [lindex $edges $index] > $dwell} {
            incr stalls
            if {$stalls <= 3} {
                logic::say "  $case: clamped at code $code from [logic::us [lindex $times $index]] us without a step"
            }
        }
    }
    logic::check $case "a step within the dwell while clamped" {$stalls == 0} "$stalls stalls"
    if {[logic::check $case "several clamp steps" {[llength $steps] >= 3} "[llength $steps] steps"]} {
        set mean [expr {double([lindex $edges [lindex $steps end]] - [lindex $edges [lindex $steps 0]])
                / ([llength $steps] - 1)}]
        logic::check $case "fast step-down" {$mean <= $clamp_period + 2} \
                "[format %.3g $mean] clocks a step"
    }

    set lowest 15
    foreach index [logic::samples $record 100e-6] {
        set lowest [expr {min($lowest, [logic::code $record $index])}]
    }
    set final [logic::code $record [lindex [dict get $record samples] end]]
    logic::check $case "never below the settled code" {$lowest >= $final} "lowest $lowest, settled $final"
    logic::settled $case $record 20e-6
}

# A 25 nA ripple dithers the comparators while the ambient creeps over the upper window edge at
# code 3 (2.6 uA), and later over the lower edge at code 4 (2.3 uA).
proc logic::edge_sources {} {
    set extra "Iripple 0 inp sin(0 25n 20k)\n"
    return [list 230e-6 [logic::sources 230e-6 \
            {0 0 3e-6 0 3.1e-6 2.5e-6 50e-6 2.5e-6 130e-6 2.7e-6 135e-6 2.4e-6 215e-6 2.2e-6} \
            extra $extra]]
}

proc logic::edge_checks {case record} {
    set ready [logic::index $record 50e-6]
    logic::check $case "acquired before the ramp" \
            {![logic::high $record up $ready] && ![logic::high $record dn $ready]}
    foreach {name start finish} {upper 50e-6 135e-6 lower 135e-6 230e-6} {
        set moves [llength [logic::changes $record $start $finish]]
        logic::check $case "at most one change over the $name edge" {$moves <= 1} "$moves changes"
    }
}

proc logic::dark_sources {} {
    return [list 80e-6 [logic::sources 80e-6 {0 0 40e-6 0 40.1e-6 0.2e-6}]]
}

proc logic::dark_checks {case record} {
    set raised 0
    foreach index [logic::samples $record 1.5e-6] {
        if {[logic::code $record $index] != 0} {incr raised}
    }
    logic::check $case "code 0 held in the dark and at 0.2 uA" {$raised == 0} "$raised samples off 0"
    logic::check $case "dn asserted, so saturation is exercised" \
            {[logic::seen $record dn 1 60e-6 80e-6] || [logic::seen $record clamp 1 60e-6 80e-6]}
}

proc logic::full_sources {} {
    return [list 200e-6 [logic::sources 200e-6 {0 0 3e-6 0 3.1e-6 9.5e-6}]]
}

proc logic::full_checks {case record} {
    set reached ""
    set left 0
    foreach index [dict get $record samples] {
        set code [logic::code $record $index]
        if {$reached eq "" && $code == 15} {set reached [lindex [dict get $record times] $index]}
        if {$reached ne "" && $code != 15} {incr left}
    }
    logic::check $case "code 15 reached at 9.5 uA" {$reached ne "" && $reached < 180e-6} \
            "[expr {$reached eq "" ? "never" : "at [logic::us $reached] us"}]"
    logic::check $case "code 15 held, never wrapped" {$reached ne "" && $left == 0} "$left samples off 15"
    set last [lindex [dict get $record samples] end]
    logic::check $case "up still asserted, so saturation is exercised" {[logic::high $record up $last]}
}

proc logic::ready_sources {} {
    return [list 150e-6 [logic::sources 150e-6 {0 0 3e-6 0 3.1e-6 4e-6} \
            ready_lows {{40.3e-6 60.3e-6}}]]
}

# Ready falls during an acquisition, half-way between two steps, and the acquisition goes on
# from the kept code.
proc logic::ready_checks {case record} {
    set code [logic::kept $case $record 40.3e-6 60.3e-6]
    logic::check $case "acquiring before ready falls" {$code > 0} "code $code"
    logic::check $case "up asserted as ready rises" {[logic::high $record up [logic::index $record 60.3e-6]]}
    set after [logic::final_code $record]
    logic::check $case "acquires on from the kept code" {$after > $code} "code $code to $after"
    logic::settled $case $record 20e-6
}

# Ready is low for 20 us at code 6, and the ambient rises from 4 to 5 uA meanwhile, so up is
# asserted when ready rises.
proc logic::asleep_sources {} {
    return [list 220e-6 [logic::sources 220e-6 {0 0 3e-6 0 3.1e-6 4e-6 145e-6 4e-6 145.1e-6 5e-6} \
            ready_lows {{140.3e-6 160.3e-6}}]]
}

proc logic::asleep_checks {case record} {
    set code [logic::kept $case $record 140.3e-6 160.3e-6]
    logic::check $case "settled at code 6 before ready falls" \
            {$code == 6 && [llength [logic::changes $record 110e-6 140.3e-6]] == 0} "code $code"
    logic::check $case "up asserted as ready rises" {[logic::high $record up [logic::index $record 160.3e-6]]}
    set after [logic::final_code $record]
    logic::check $case "steps up from the kept code" {$after > $code} "code $code to $after"
    logic::settled $case $record 20e-6
}

# The ambient falls from 4 to 1.5 uA while ready is low, so the clamp flag and dn are asserted
# when ready rises, as at every wake of the receiver.
proc logic::clamped_sources {} {
    return [list 240e-6 [logic::sources 240e-6 {0 0 3e-6 0 3.1e-6 4e-6 142e-6 4e-6 142.1e-6 1.5e-6} \
            ready_lows {{140.3e-6 160.3e-6}}]]
}

proc logic::clamped_checks {case record} {
    set rise [logic::index $record 160.3e-6]
    logic::check $case "clamp and dn asserted as ready rises" \
            {[logic::high $record clamp $rise] && [logic::high $record dn $rise]}
    set code [logic::kept $case $record 140.3e-6 160.3e-6]
    set final [logic::final_code $record]
    logic::check $case "steps down from the kept code" {$final < $code} "code $code to $final"
    set lowest [logic::lowest $record 160.3e-6]
    logic::check $case "never below the settled code" {$lowest >= $final} "lowest $lowest, settled $final"
    logic::settled $case $record 20e-6
}

# The ambient falls from 4 to 1 uA, and ready falls between the second and third clamp steps.
proc logic::stepdown_sources {} {
    return [list 240e-6 [logic::sources 240e-6 {0 0 3e-6 0 3.1e-6 4e-6 130e-6 4e-6 130.1e-6 1e-6} \
            ready_lows {{140.3e-6 160.3e-6}}]]
}

proc logic::stepdown_checks {case record} {
    set fall 140.3e-6
    set steps [llength [logic::changes $record 130e-6 $fall]]
    logic::check $case "stepping down as ready falls" \
            {$steps >= 1 && [logic::high $record clamp [logic::index $record $fall]]} "$steps steps"
    set code [logic::kept $case $record $fall 160.3e-6]
    set final [logic::final_code $record]
    logic::check $case "steps down on from the kept code" {$final < $code} "code $code to $final"
    set lowest [logic::lowest $record 130e-6]
    logic::check $case "never below the settled code" {$lowest >= $final} "lowest $lowest, settled $final"
    logic::settled $case $record 20e-6
}

proc logic::reset_sources {} {
    return [list 140e-6 [logic::sources 140e-6 {0 0 3e-6 0 3.1e-6 4e-6} \
            resets {{40.35e-6 45.35e-6}}]]
}

proc logic::reset_checks {case record} {
    set before [logic::code $record [logic::index $record 40e-6]]
    logic::check $case "acquiring before reset" {$before > 0} "code $before"
    set at_once [logic::index $record 40.4e-6]
    logic::check $case "code and lines 0 at once" \
            {[logic::code $record $at_once] == 0 && [lsearch [logic::lines $record $at_once] 1] < 0}
    set held 0
    foreach index [logic::samples $record 40.4e-6 47e-6] {
        if {[logic::code $record $index] != 0} {incr held}
    }
    logic::check $case "code 0 held through reset" {$held == 0} "$held samples off 0"
    set after [logic::code $record [lindex [dict get $record samples] end]]
    logic::check $case "acquires again after reset" {$after > 0} "code $after"
    logic::settled $case $record 20e-6
}

# The clock stops after its falling edge at 41 us, the ambient rises from 4 to 5 uA while it is
# stopped, and the clock starts again with a rising edge at 71.5 us.
proc logic::stopped_sources {} {
    return [list 140e-6 [logic::sources 140e-6 \
            {0 0 3e-6 0 3.1e-6 4e-6 50e-6 4e-6 50.1e-6 5e-6} pause {41.5e-6 71.5e-6}]]
}

proc logic::stopped_checks {case record} {
    set edges [dict get $record edges]
    set stopped [expr {[lindex $edges [logic::index $record 71e-6]] - [lindex $edges [logic::index $record 41e-6]]}]
    logic::check $case "no clock edge while stopped" {$stopped == 0} "$stopped edges"
    set before [logic::code $record [logic::index $record 41e-6]]
    set moves [llength [logic::changes $record 41e-6 71.4e-6]]
    logic::check $case "code held while the clock is stopped" {$moves == 0} "$moves changes from code $before"
    set after [llength [logic::changes $record 71.4e-6]]
    logic::check $case "steps again once the clock resumes" {$after > 0} "$after changes"
    logic::settled $case $record 15e-6
}

# Ready falls and the clock stops before its next rising edge, so the synchroniser never clocks
# the fall. The ambient rises from 3 to 4 uA, ready rises at 100.3 us, and the clock starts again
# with a rising edge at 110.5 us.
proc logic::halted_sources {} {
    return [list 170e-6 [logic::sources 170e-6 {0 0 3e-6 0 3.1e-6 3e-6 90e-6 3e-6 90.1e-6 4e-6} \
            pause {80.2e-6 110.2e-6} ready_lows {{80.3e-6 100.3e-6}}]]
}

proc logic::halted_checks {case record} {
    set edges [dict get $record edges]
    set stopped [expr {[lindex $edges [logic::index $record 110.4e-6]] - [lindex $edges [logic::index $record 80.1e-6]]}]
    logic::check $case "no clock edge while stopped" {$stopped == 0} "$stopped edges"
    set code [logic::kept $case $record 80.3e-6 100.3e-6]
    logic::check $case "settled before ready falls" \
            {$code > 0 && [llength [logic::changes $record 60e-6 80.3e-6]] == 0} "code $code"
    set after [logic::final_code $record]
    logic::check $case "steps up from the kept code" {$after > $code} "code $code to $after"
    logic::settled $case $record 15e-6
}

# During an acquisition ready drops for 0.3 us between two clock edges, and later for three
# clocks. Each pulse either leaves the steps in their rhythm of a dwell and two clocks, or is
# followed by a full dwell as after a wake.
proc logic::pulse_sources {} {
    return [list 120e-6 [logic::sources 120e-6 {0 0 3e-6 0 3.1e-6 4e-6} \
            ready_lows {{40.6e-6 40.9e-6} {56.3e-6 59.3e-6}}]]
}

proc logic::pulse_checks {case record} {
    variable dwell
    set edges [dict get $record edges]
    foreach pulse {{40.6e-6 40.9e-6} {56.3e-6 59.3e-6}} {
        lassign $pulse fall rise
        set width "[format %g [expr {($rise - $fall) * 1e6}]] us pulse"
        set before [logic::changes $record 0 $fall]
        set moves [llength [logic::changes $record $fall [expr {$rise + 1e-6}]]]
        logic::check $case "code kept through the $width" {$moves == 0} "$moves changes"
        set clocks [logic::first_step $record $rise]
        if {![logic::check $case "a step after the $width" {$clocks ne "" && [llength $before]}]} continue
        set next [lindex [logic::changes $record [expr {$rise + 0.5e-6}]] 0]
        set rhythm [expr {[lindex $edges $next] - [lindex $edges [lindex $before end]]}]
        logic::check $case "no step within a dwell after the $width" \
                {$rhythm == $dwell + 2 || $clocks >= $dwell + 4} \
                "$rhythm clocks after the last step, $clocks after ready"
    }
    logic::settled $case $record 15e-6
}

# RUN

# Returns 0 when a case could not be simulated.
proc logic::run {root directory} {
    variable failures
    set complete 1
    foreach {source built} {rtl/offload_ctrl.sv build/rtl/offload_ctrl.vvp
            model/nislume.va build/model/nislume.osdi} {
        if {![file exists [file join $root $built]]} {
            error "$built is missing"
        }
        if {[file mtime [file join $root $source]] > [file mtime [file join $root $built]]} {
            error "$built is older than $source"
        }
    }

    foreach case {rising falling edge dark full ready reset stopped asleep clamped stepdown halted pulse} {
        lassign [logic::${case}_sources] stop sources
        if {[catch {logic::simulate $root $directory $case $stop $sources} record]} {
            logic::check $case "simulation" 0 $record
            set complete 0
            continue
        }
        set before $failures
        logic::general $case $record
        logic::${case}_checks $case $record
        puts "$case: [expr {$failures - $before}] failed"
    }
    return $complete
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {![info exists env(SIGNOFF_DIR)]} {error "SIGNOFF_DIR is not set"}
        set root [file dirname [file dirname [file normalize [info script]]]]
        set complete [logic::run $root $env(SIGNOFF_DIR)]
    } message]} {
        puts stderr "logic.tcl: $message"
        exit 1
    }
    puts "failures = $logic::failures"
    if {!$complete} {exit 1}
}
