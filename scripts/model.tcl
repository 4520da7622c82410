source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable step_ua 0.1
    variable centre_ua 0.7
    variable hold 48e-6          ;# one sweep point, six dwells
    variable test_offset 36e-6   ;# from the start of a point to its test step
    variable plain_hold 20e-6
    variable plain_offset 10e-6
    variable background {}
}

# DECKS

# Writes a deck into the run folder: its title line, the corner's header and cells, then the
# body with every relative .include inlined and $ROOT replaced, because ngspice runs there.
proc model::compose {source target header netlist} {
    set lines [model::read_lines $source]
    set channel [open $target w]
    puts $channel [lindex $lines 0]
    puts $channel ".include \"$header\""
    puts $channel ".include \"$netlist\""
    foreach line [model::inline [lrange $lines 1 end] [file dirname [file normalize $source]]] {
        puts $channel $line
    }
    close $channel
}

proc model::read_lines {path} {
    if {![file readable $path]} {
        error "deck file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

proc model::inline {lines directory} {
    variable root
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]
                && [file pathtype $name] eq "relative"} {
            set path [file join $directory $name]
            if {![file exists $path]} {set path [file join $root $name]}
            set inner [model::read_lines $path]
            lappend result "* $name"
            lappend result {*}[model::inline $inner [file dirname $path]]
        } else {
            lappend result [string map [list {$ROOT} $root] $line]
        }
    }
    return $result
}

# Puts the measured output common mode into a composed deck's v_common parameter.
proc model::set_common {deck value} {
    set text [join [model::read_lines $deck] \n]
    if {![regsub {\.param v_common=\S+} $text ".param v_common=$value" text]} {
        error "[file tail $deck] has no v_common parameter"
    }
    set channel [open $deck w]
    puts $channel $text
    close $channel
}

# Figures echoed as "name = number" by a deck. A run fails on an ngspice error, a failed
# measure or any named figure that is missing or not a number.
proc model::figures {log names} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\y|simulation\(s\) aborted|timestep too small|^\s*meas.*failed} $line]} {
            error "[file tail $log]: $line"
        }
    }
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "[file tail $log] printed no $name"
        }
        if {![string is double -strict [dict get $figures $name]]} {
            error "[file tail $log] printed $name = [dict get $figures $name], which is no number"
        }
    }
    return $figures
}

proc model::simulate {directory deck names} {
    set log [file join $directory [file rootname [file tail $deck]].log]
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    if {$status} {
        error "ngspice failed on [file tail $deck]: $message (see $log)"
    }
    return [model::figures $log $names]
}

# Starts ngspice in the background and returns its channel, to be closed by model::finish.
proc model::start {directory deck} {
    variable background
    set log [file join $directory [file rootname [file tail $deck]].log]
    set channel [open "|ngspice -b $deck > $log 2>@1" w]
    lappend background {*}[pid $channel]
    return [list $channel $log]
}

proc model::finish {run names} {
    variable background
    lassign $run channel log
    set status [catch {close $channel} message]
    set background {}
    if {$status} {
        error "ngspice failed on [file tail $log]: $message"
    }
    return [model::figures $log $names]
}

# SINK FIT

# EKV forward current i = i_spec ln^2(1 + exp((vp - vs) / 2 UT)) with vp = (vg - v_th) / n.
# For a given i_spec the gate voltage is linear in v_th and n, so those two come from least
# squares and i_spec from a golden-section search on the residual.
proc model::sink_residual {gates sources currents thermal i_spec} {
    set xs {}
    foreach vs $sources current $currents {
        set root_ratio [expr {sqrt($current / $i_spec)}]
        if {$root_ratio > 30.0} {
            set inverse $root_ratio
        } else {
            set inverse [expr {log(exp($root_ratio) - 1.0)}]
        }
        lappend xs [expr {$vs + 2.0 * $thermal * $inverse}]
    }
    set count [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $gates {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set determinant [expr {$count * $sxx - $sx * $sx}]
    if {$determinant == 0.0} {
        error "the sink fit has no spread in its data"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $determinant}]
    set offset [expr {($sy - $slope * $sx) / $count}]
    set squares 0.0
    foreach x $xs y $gates {
        set squares [expr {$squares + pow($y - $offset - $slope * $x, 2)}]
    }
    return [list [expr {sqrt($squares / $count)}] $offset $slope]
}

proc model::fit_sink {gates sources currents thermal} {
    if {[llength $gates] < 10} {
        error "the sink fit has [llength $gates] points"
    }
    set low [expr {log(1e-9)}]
    set high [expr {log(1e-4)}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set iteration 0} {$iteration < 80} {incr iteration} {
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        set ra [lindex [model::sink_residual $gates $sources $currents $thermal [expr {exp($a)}]] 0]
        set rb [lindex [model::sink_residual $gates $sources $currents $thermal [expr {exp($b)}]] 0]
        if {$ra < $rb} {set high $b} else {set low $a}
    }
    set i_spec [expr {exp(0.5 * ($low + $high))}]
    lassign [model::sink_residual $gates $sources $currents $thermal $i_spec] rms v_th n_sink
    if {$n_sink < 1.0 || $n_sink > 2.5} {
        error [format "the sink fit gives a slope factor of %.3g" $n_sink]
    }
    return [dict create i_spec $i_spec v_th $v_th n_sink $n_sink rms $rms]
}

# WAVEFORM HELPERS

# First point where a sampled curve passes through level, interpolated in x.
proc model::crossing {xs ys level} {
    for {set index 0} {$index < [llength $xs] - 1} {incr index} {
        set y0 [lindex $ys $index]
        set y1 [lindex $ys [expr {$index + 1}]]
        if {($y0 - $level) * ($y1 - $level) <= 0.0 && $y0 != $y1} {
            set x0 [lindex $xs $index]
            set x1 [lindex $xs [expr {$index + 1}]]
            return [expr {$x0 + ($x1 - $x0) * double($level - $y0) / ($y1 - $y0)}]
        }
    }
    error "the curve never reaches $level"
}

# First index whose time is at or after point, by bisection of the rising times.
proc model::index_at {times point} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $point} {set low [expr {$middle + 1}]} else {set high $middle}
    }
    return $low
}

# Samples of a record between two times, as a times list and one list per column.
proc model::window {wave start finish} {
    set times [dict get $wave scale]
    set first [model::index_at $times $start]
    set last [expr {[model::index_at $times $finish] - 1}]
    if {$last < [llength $times] - 1 && [lindex $times [expr {$last + 1}]] == $finish} {incr last}
    if {$last - $first < 2} {
        error "the record holds no samples between $start and $finish"
    }
    set columns {}
    foreach values [dict get $wave values] {
        lappend columns [lrange $values $first $last]
    }
    return [list [lrange $times $first $last] $columns]
}

proc model::mean {values} {
    if {[llength $values] == 0} {error "mean of no values"}
    set sum 0.0
    foreach value $values {set sum [expr {$sum + $value}]}
    return [expr {$sum / [llength $values]}]
}

# Low cut-off from the decay after a test step. The offload code must hold from 3 us before the
# step to the end of the record, as in the cutoff bench.
proc model::cutoff {times output code step_time} {
    measure::code_steady $times $code $step_time
    set tau [measure::decay_tau $times $output $step_time 1e-6]
    return [expr {1.0 / (2.0 * acos(-1.0) * $tau)}]
}

# Test step toward the window centre: down above it, up below it.
proc model::step_sign {residual centre} {
    return [expr {$residual > $centre ? -1 : 1}]
}

# SWEEP STIMULUS

# Photocurrent in quarter microamperes: 0.5 to 5 uA and back down to 0.5 uA.
proc model::sweep_levels {} {
    set levels {}
    for {set quarter 2} {$quarter <= 20} {incr quarter} {lappend levels [expr {$quarter * 0.25}]}
    for {set quarter 19} {$quarter >= 2} {incr quarter -1} {lappend levels [expr {$quarter * 0.25}]}
    return $levels
}

# PWL of a staircase of levels (uA), each held for hold, with a test step of signs (-1, 0, 1)
# times step_ua at offset into each point. Points start at start, after initial (uA).
proc model::staircase {levels signs start hold offset step_ua {initial 0.0}} {
    set points [list 0 [expr {$initial * 1e-6}] [expr {$start - 0.1e-6}] [expr {$initial * 1e-6}]]
    set edge 10e-9
    foreach level $levels sign $signs index [model::indices $levels] {
        set begin [expr {$start + $index * $hold}]
        set current [expr {$level * 1e-6}]
        lappend points [expr {$begin}] $current
        if {$sign != 0} {
            set step [expr {$begin + $offset}]
            lappend points $step $current [expr {$step + $edge}] [expr {$current + $sign * $step_ua * 1e-6}]
            set current [expr {$current + $sign * $step_ua * 1e-6}]
        }
        lappend points [expr {$begin + $hold - $edge}] $current
    }
    set text {}
    foreach {t i} $points {append text [format " %.9g %.9g" $t $i]}
    return "pwl([string trim $text])"
}

proc model::indices {items} {
    set result {}
    for {set index 0} {$index < [llength $items]} {incr index} {lappend result $index}
    return $result
}

# MODEL DECKS

proc model::card {name parameters} {
    set text ".model $name nislume_model"
    foreach key [lsort [dict keys $parameters]] {
        append text "\n+ $key=[format %.6g [dict get $parameters $key]]"
    }
    return $text
}

proc model::controller_deck {path title corner parameters source stop} {
    variable root
    set vddd [dict get $corner vddd]
    set channel [open $path w]
    puts $channel $title
    puts $channel ".temp [dict get $corner temp]"
    puts $channel ".param vddd=$vddd"
    puts $channel ".include \"[file join $root model nislume.spice]\""
    puts $channel [model::card nislume_card $parameters]
    puts $channel ".model model_to_logic adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p)"
    puts $channel ".model model_from_logic dac_bridge(out_low=0 out_high={vddd} t_rise=50p t_fall=50p input_load=1f)"
    puts $channel ".model model_controller d_cosim simulation=\"ivlng\" sim_args=\[\"[file join $root build rtl offload_ctrl.vvp]\"\]"
    puts $channel "Vclock clock_source 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)"
    puts $channel "Rclock clock_source clk 200"
    puts $channel "Vreset reset_source 0 pwl(0 0 1u 0 1.005u {vddd})"
    puts $channel "Rreset reset_source rst_n 200"
    puts $channel "Vready ready_source 0 pwl(0 0 5u 0 5.01u {vddd})"
    puts $channel "Rready ready_source ready 200"
    puts $channel "Iambient 0 inp $source"
    puts $channel "Xmodel inp outp outn clk rst_n ready code3 code2 code1 code0 up dn clamp"
    puts $channel "+ l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 nislume_behaviour"
    puts $channel ".control"
    puts $channel "pre_osdi [file join $root build model nislume.osdi]"
    puts $channel "set num_threads=1"
    puts $channel "tran 10n $stop 0 10n"
    puts $channel "let output = v(outp) - v(outn)"
    puts $channel "let code = (v(code0) gt 0.5 * $vddd) + 2 * (v(code1) gt 0.5 * $vddd) + 4 * (v(code2) gt 0.5 * $vddd) + 8 * (v(code3) gt 0.5 * $vddd)"
    puts $channel "let residual = v(n.xmodel.nanalog#vres) / [dict get $parameters r_s]"
    puts $channel "wrdata [file rootname [file tail $path]].dat output code residual"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

# The plain loop has no controller: its offload lines are grounded.
proc model::plain_deck {path corner parameters source stop} {
    variable root
    set channel [open $path w]
    puts $channel "plain servo loop of the reference design"
    puts $channel ".temp [dict get $corner temp]"
    puts $channel [model::card plain_loop $parameters]
    puts $channel "Iambient 0 inp $source"
    puts $channel "Nplain inp outp outn up dn clamp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 plain_loop"
    puts $channel ".control"
    puts $channel "pre_osdi [file join $root build model nislume.osdi]"
    puts $channel "set num_threads=1"
    puts $channel "tran 10n $stop 0 10n"
    puts $channel "let output = v(outp) - v(outn)"
    puts $channel "let code = 0 * v(outp)"
    puts $channel "let residual = v(nplain#vres) / [dict get $parameters r_s]"
    puts $channel "wrdata [file rootname [file tail $path]].dat output code residual"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

# Reads a sweep record and returns, for each point, the code and residual (uA) just before
# its test step and, where a step was applied, the cut-off in MHz.
proc model::points {record levels signs start hold offset} {
    set wave [measure::read_wrdata $record 3]
    set rows {}
    foreach level $levels sign $signs index [model::indices $levels] {
        set begin [expr {$start + $index * $hold}]
        set step_time [expr {$begin + $offset}]
        lassign [model::window $wave [expr {$step_time - 1e-6}] [expr {$step_time - 20e-9}]] times columns
        lassign $columns output code residual
        set code_before [lindex $code end]
        set residual_ua [expr {[model::mean $residual] * 1e6}]
        set cutoff ""
        if {$sign != 0} {
            lassign [model::window $wave [expr {$step_time - 3e-6}] [expr {$begin + $hold - 20e-9}]] times columns
            lassign $columns output code
            if {[catch {model::cutoff $times $output $code [expr {$step_time + 5e-9}]} frequency]} {
                error "at $level uA (point $index): $frequency"
            }
            set cutoff [expr {$frequency / 1e6}]
        }
        lappend rows [list $level $code_before $residual_ua $cutoff]
    }
    return $rows
}

proc model::write_table {path header rows} {
    set channel [open $path w]
    puts $channel "# $header"
    foreach row $rows {
        lassign $row level code residual cutoff
        puts $channel [format "%.2f %d %.4f %.5f" $level [expr {round($code)}] $residual $cutoff]
    }
    close $channel
}

# RUN

proc model::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

proc model::print {name value format} {
    if {![string is double -strict $value]} {
        error "$name is $value, which is no number"
    }
    puts [format "%s = $format" $name $value]
}

proc model::main {} {
    variable root
    variable step_ua
    variable centre_ua
    variable hold
    variable test_offset
    variable plain_hold
    variable plain_offset

    set directory [model::environment SIGNOFF_DIR]
    set header [model::environment SIGNOFF_HEADER]
    set netlist [model::environment SIGNOFF_NETLIST]
    set corner [dict create temp [model::environment SIGNOFF_TEMP] vddd [model::environment SIGNOFF_VDDD]]
    foreach built {build/rtl/offload_ctrl.vvp build/model/nislume.osdi} {
        if {![file readable [file join $root $built]]} {
            error "$built is missing; run make all"
        }
    }
    cd $directory
    foreach deck {tia servo offload window receiver} {
        model::compose [file join $root benches model $deck.sp] [file join $directory $deck.sp] $header $netlist
    }

    # TRANSISTORS AT 2 UA
    # The whole receiver runs beside the block and model runs, as the longest of them.
    set receiver [model::start $directory [file join $directory receiver.sp]]

    # TRANSIMPEDANCE STAGE
    set tia [model::simulate $directory [file join $directory tia.sp] {v_common rt phase_low r_input f_pole q_pole}]
    if {abs([dict get $tia phase_low]) > 0.1} {
        error "the transimpedance has phase [dict get $tia phase_low] rad at 1 kHz; the output sign is not the model's"
    }
    set v_common [dict get $tia v_common]

    # SERVO
    set servo_deck [file join $directory servo.sp]
    model::set_common $servo_deck $v_common
    set servo [model::simulate $directory $servo_deck {v_centre c_vctl}]

    set sink [measure::read_wrdata [file join $directory servo_sink.dat] 4]
    set gates [dict get $sink scale]
    lassign [dict get $sink values] currents sources flags into_vctl
    set fit_gates {}
    set fit_sources {}
    set fit_currents {}
    set r_values {}
    foreach vg $gates current $currents vs $sources {
        if {$current >= 30e-9 && $current <= 3e-6} {
            lappend fit_gates $vg
            lappend fit_sources $vs
            lappend fit_currents $current
            lappend r_values [expr {$vs / $current}]
        }
    }
    set r_s [model::mean $r_values]
    set thermal [expr {1.380649e-23 * ([dict get $corner temp] + 273.15) / 1.602176634e-19}]
    set fit [model::fit_sink $fit_gates $fit_sources $fit_currents $thermal]
    if {[dict get $fit rms] > 5e-3} {
        error [format "the sink fit misses by %.3g mV rms" [expr {[dict get $fit rms] * 1e3}]]
    }
    # The clamp flag rises as vctl falls, so the sweep is read from its top.
    set v_clamp [model::crossing [lreverse $gates] [lreverse $flags] [expr {0.5 * [dict get $corner vddd]}]]

    set error_wave [measure::read_wrdata [file join $directory servo_error.dat] 1]
    set differences [dict get $error_wave scale]
    set currents [lindex [dict get $error_wave values] 0]
    set balance [model::crossing $differences $currents 0.0]
    set slope_points {}
    foreach vd $differences current $currents {
        if {abs($vd - $balance) <= 10e-3} {lappend slope_points $vd $current}
    }
    if {[llength $slope_points] < 6} {error "too few points near the error amplifier's balance"}
    set first [lrange $slope_points 0 1]
    set last [lrange $slope_points end-1 end]
    set gm_err [expr {([lindex $last 1] - [lindex $first 1]) / ([lindex $last 0] - [lindex $first 0])}]
    if {$gm_err <= 0.0} {
        error "the error amplifier's transconductance is $gm_err S, so the loop would not close"
    }
    set i_err_max [expr {0.5 * ([lindex $currents end] - [lindex $currents 0])}]

    # OFFLOAD AND WINDOW
    set offload_deck [file join $directory offload.sp]
    model::set_common $offload_deck $v_common
    set offload [model::simulate $directory $offload_deck {i_unit}]
    set window [model::simulate $directory [file join $directory window.sp] {tau_filter r_filter v_high v_low}]

    # PARAMETERS
    set parameters [dict create \
        rt [dict get $tia rt] f_pole [dict get $tia f_pole] q_pole [dict get $tia q_pole] \
        v_common $v_common r_input [dict get $tia r_input] \
        gm_err $gm_err i_err_max $i_err_max c_int [dict get $servo c_vctl] v_clamp $v_clamp \
        i_spec [dict get $fit i_spec] v_th [dict get $fit v_th] n_sink [dict get $fit n_sink] r_s $r_s \
        i_unit [dict get $offload i_unit] \
        tau_filter [dict get $window tau_filter] r_filter [dict get $window r_filter] v_low [dict get $window v_low] \
        v_high [dict get $window v_high] v_logic [dict get $corner vddd]]
    model::print model_rt_kohm [expr {[dict get $parameters rt] / 1e3}] %.5g
    model::print model_f_pole_mhz [expr {[dict get $parameters f_pole] / 1e6}] %.5g
    model::print model_q_pole [dict get $parameters q_pole] %.4g
    model::print model_v_common_v $v_common %.4g
    model::print model_r_input_ohm [dict get $parameters r_input] %.4g
    model::print model_gm_err_us [expr {$gm_err * 1e6}] %.5g
    model::print model_i_err_max_ua [expr {$i_err_max * 1e6}] %.4g
    model::print model_c_int_ff [expr {[dict get $parameters c_int] * 1e15}] %.5g
    model::print model_v_clamp_v $v_clamp %.4g
    model::print model_i_spec_ua [expr {[dict get $fit i_spec] * 1e6}] %.5g
    model::print model_v_th_v [dict get $fit v_th] %.5g
    model::print model_n_sink [dict get $fit n_sink] %.4g
    model::print model_sink_fit_mv [expr {[dict get $fit rms] * 1e3}] %.3g
    model::print model_r_s_kohm [expr {$r_s / 1e3}] %.5g
    model::print model_i_unit_ua [expr {[dict get $offload i_unit] * 1e6}] %.5g
    model::print model_tau_filter_us [expr {[dict get $window tau_filter] * 1e6}] %.4g
    model::print model_r_filter_mohm [expr {[dict get $window r_filter] / 1e6}] %.4g
    model::print model_v_low_mv [expr {[dict get $window v_low] * 1e3}] %.4g
    model::print model_v_high_mv [expr {[dict get $window v_high] * 1e3}] %.4g

    # SWEEP, FIRST PASS
    # The residual of each settled point decides its test step, so the sweep runs once without
    # steps and once with them.
    set levels [model::sweep_levels]
    set start 1e-6
    set stop [expr {$start + [llength $levels] * $hold}]
    set none [lrepeat [llength $levels] 0]
    set source [model::staircase $levels $none $start $hold $test_offset $step_ua]
    set deck [file join $directory sweep_settle.sp]
    model::controller_deck $deck "nislume model sweep, settled points" $corner $parameters $source $stop
    model::simulate $directory $deck {}
    set settled [model::points [file join $directory sweep_settle.dat] $levels $none $start $hold $test_offset]
    set signs {}
    foreach row $settled {
        lappend signs [model::step_sign [lindex $row 2] $centre_ua]
    }

    # SWEEP, SECOND PASS
    set source [model::staircase $levels $signs $start $hold $test_offset $step_ua]
    set deck [file join $directory sweep_step.sp]
    model::controller_deck $deck "nislume model sweep with test steps" $corner $parameters $source $stop
    model::simulate $directory $deck {}
    set rows [model::points [file join $directory sweep_step.dat] $levels $signs $start $hold $test_offset]
    foreach first $settled second $rows sign $signs {
        lassign $first level code residual
        lassign $second - code_again residual_again
        if {$code != $code_again} {
            error "at $level uA the two passes settle at codes $code and $code_again"
        }
        if {[model::step_sign $residual_again $centre_ua] != $sign} {
            error [format "at %s uA the residual is %.3f uA in one pass and %.3f uA in the other, across %s uA" \
                    $level $residual $residual_again $centre_ua]
        }
    }
    model::write_table [file join $directory model_sweep.dat] \
        "photocurrent_ua code residual_ua cutoff_mhz" $rows
    set cutoffs {}
    foreach row $rows {lappend cutoffs [lindex $row 3]}
    set cutoffs [lsort -real $cutoffs]
    model::print cutoff_min_mhz [lindex $cutoffs 0] %.5g
    model::print cutoff_max_mhz [lindex $cutoffs end] %.5g
    set nislume_500n [lindex $rows 0 3]

    # PLAIN LOOP
    # The reference design's loop: a bare sink with the width for 5 uA at the inversion level
    # the Nislume sink has at 1.1 uA, no offload, the clamp out of reach. Its integrator is
    # scaled until its cut-off at 0.5 uA is Nislume's.
    set plain $parameters
    dict set plain r_s 1.0
    dict set plain i_spec [expr {[dict get $parameters i_spec] * 5.0 / 1.1}]
    dict set plain v_clamp -2.0
    set single [list 0.5]
    set down [list -1]
    set source [model::staircase $single $down $start $plain_hold $plain_offset $step_ua 0.5]
    for {set attempt 0} {$attempt < 4} {incr attempt} {
        set deck [file join $directory plain_scale.sp]
        model::plain_deck $deck $corner $plain $source [expr {$start + $plain_hold}]
        model::simulate $directory $deck {}
        set measured [lindex [model::points [file join $directory plain_scale.dat] $single $down $start $plain_hold $plain_offset] 0 3]
        set ratio [expr {$measured / $nislume_500n}]
        if {abs($ratio - 1.0) < 0.005} break
        dict set plain c_int [expr {[dict get $plain c_int] * $ratio}]
    }
    if {abs($ratio - 1.0) >= 0.005} {
        error "the plain loop's integrator did not converge on the 0.5 uA cut-off"
    }
    set plain_levels [lrange $levels 0 18]
    set plain_signs [lrepeat [llength $plain_levels] -1]
    set source [model::staircase $plain_levels $plain_signs $start $plain_hold $plain_offset $step_ua 0.5]
    set deck [file join $directory plain_sweep.sp]
    model::plain_deck $deck $corner $plain $source [expr {$start + [llength $plain_levels] * $plain_hold}]
    model::simulate $directory $deck {}
    set plain_rows [model::points [file join $directory plain_sweep.dat] $plain_levels $plain_signs $start $plain_hold $plain_offset]
    model::write_table [file join $directory plain_sweep.dat] \
        "photocurrent_ua code residual_ua cutoff_mhz" $plain_rows
    set plain_cutoffs {}
    foreach row $plain_rows {lappend plain_cutoffs [lindex $row 3]}
    model::print plain_c_int_ff [expr {[dict get $plain c_int] * 1e15}] %.5g
    model::print plain_cutoff_max_mhz [lindex [lsort -real $plain_cutoffs] end] %.5g

    # MODEL AT 2 UA
    # The transistor run's stimulus and timing, from reset.
    set deck [file join $directory model_2ua.sp]
    model::controller_deck $deck "nislume model at 2 uA" $corner $parameters \
        "pwl(0 0 1u 0 1.1u 2u 56u 2u 56.01u 1.9u)" 68e-6
    model::simulate $directory $deck {}
    set wave [measure::read_wrdata [file join $directory model_2ua.dat] 3]
    lassign [model::window $wave 53e-6 68e-6] times columns
    lassign $columns output code
    set model_cutoff [expr {[model::cutoff $times $output $code 56.005e-6] / 1e6}]

    # TRANSISTORS AT 2 UA, RESULT
    model::finish $receiver {}
    set wave [measure::read_wrdata [file join $directory receiver.dat] 3]
    lassign [dict get $wave values] output marker code
    set times [dict get $wave scale]
    set step_time [model::crossing $times $marker 0.5]
    # The deck holds the code; the thermometer lines must read the same code over the whole record.
    lassign [model::window $wave [lindex $times 0] [lindex $times end]] times columns
    lassign $columns output marker code
    if {[tcl::mathfunc::min {*}$code] != [tcl::mathfunc::max {*}$code]} {
        error "the transistors' code reads from [tcl::mathfunc::min {*}$code] to [tcl::mathfunc::max {*}$code] in the record"
    }
    set transistor_cutoff [expr {[model::cutoff $times $output $code $step_time] / 1e6}]
    model::print transistor_code [expr {round([lindex $code end])}] %d
    model::print transistor_cutoff_mhz $transistor_cutoff %.5g
    model::print model_cutoff_2ua_mhz $model_cutoff %.5g
    model::print cutoff_error_pct [expr {100.0 * abs($model_cutoff - $transistor_cutoff) / $transistor_cutoff}] %.4g
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        foreach process $model::background {catch {exec kill $process}}
        puts stderr "model: $message"
        exit 1
    }
}
