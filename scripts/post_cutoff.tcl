source [file join [file dirname [info script]] measure.tcl]

proc main {directory} {
    # differential output, a marker that falls through one half at the test step, offload code
    set wave [measure::read_wrdata [file join $directory cutoff.dat] 3]
    lassign [dict get $wave values] output marker code
    set times [dict get $wave scale]
    set step_time ""
    foreach t $times m $marker {
        if {$m < 0.5} {
            set step_time $t
            break
        }
    }
    if {$step_time eq "" || $step_time == [lindex $times 0]} {
        error "the marker shows no test step"
    }
    measure::code_steady $times $code $step_time
    set tau [measure::decay_tau $times $output $step_time 1e-6]
    puts [format "tau_us = %.5g" [expr {$tau * 1e6}]]
    puts [format "f_low_mhz = %.5g" [expr {1.0 / (2 * acos(-1) * $tau) / 1e6}]]
}

set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
if {[catch {main $directory} message]} {
    puts stderr "post_cutoff: $message"
    exit 1
}
