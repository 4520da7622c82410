source [file join [file dirname [info script]] measure.tcl]

# The code must stay 0 until the ambient steps up, and must leave 0 after it.
set ambient_step 60e-6

proc code_at {times bits threshold point} {
    set value 0
    set weight 1
    foreach bit $bits {
        if {[measure::value_at $times $bit $point] > $threshold} {incr value $weight}
        set weight [expr {2 * $weight}]
    }
    return $value
}

proc main {directory vdd vddd} {
    global ambient_step
    # avdd, avdd current, output common mode, differential output, ready, code bits 0 to 3
    set wave [measure::read_wrdata [file join $directory startup.dat] 9]
    set times [dict get $wave scale]
    lassign [dict get $wave values] avdd current common differential ready
    set bits [lrange [dict get $wave values] 5 8]

    set supply_up [measure::first_rise $times $avdd [expr {0.9 * $vdd}] 0]
    if {$supply_up eq ""} {error "avdd never reaches 90%"}
    set ready_up [measure::first_rise $times $ready [expr {0.5 * $vddd}] 0]
    if {$ready_up eq ""} {error "ready never rises"}

    set finish [expr {$ambient_step - 1e-6}]
    set settled [list \
        [measure::settle_time $times $current $supply_up $finish 5e-6 [expr {0.02 * [measure::value_at $times $current $finish]}]] \
        [measure::settle_time $times $common $supply_up $finish 5e-6 10e-3] \
        [measure::settle_time $times $differential $supply_up $finish 5e-6 5e-3] \
        $ready_up]
    set latest [lindex [lsort -real $settled] end]

    set threshold [expr {$vddd / 2.0}]
    set code_before 0
    foreach t $times {
        if {$t > $ambient_step} break
        set code [code_at $times $bits $threshold $t]
        if {$code > $code_before} {set code_before $code}
    }
    set code_after [code_at $times $bits $threshold [lindex $times end]]

    puts [format "ready_us = %.4g" [expr {($ready_up - $supply_up) * 1e6}]]
    puts [format "settle_us = %.4g" [expr {max(0.0, $latest - $supply_up) * 1e6}]]
    puts "code_before_step = $code_before"
    puts "code_after_step = $code_after"
}

set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
if {[catch {
    foreach name {SIGNOFF_VDD SIGNOFF_VDDD} {
        if {![info exists env($name)]} {error "$name is not set"}
    }
    main $directory $env(SIGNOFF_VDD) $env(SIGNOFF_VDDD)
} message]} {
    puts stderr "post_startup: $message"
    exit 1
}
