source [file join [file dirname [info script]] measure.tcl]

proc margin_of {path} {
    # re(Tv) im(Tv) re(Ti) im(Ti), each against frequency
    set wave [measure::read_wrdata $path 4]
    lassign [dict get $wave values] tv_re tv_im ti_re ti_im
    set ratios {}
    foreach a $tv_re b $tv_im c $ti_re d $ti_im {
        lappend ratios [measure::return_ratio [list $a $b] [list $c $d]]
    }
    return [measure::phase_margin [dict get $wave scale] $ratios]
}

proc main {directory names} {
    if {[llength $names] == 0} {error "no loop data named"}
    set worst ""
    foreach name $names {
        lassign [margin_of [file join $directory $name]] margin crossing
        puts [format "pm_%s_deg = %.4g" [file rootname $name] $margin]
        puts [format "fc_%s_mhz = %.4g" [file rootname $name] [expr {$crossing / 1e6}]]
        if {$worst eq "" || $margin < $worst} {set worst $margin}
    }
    puts [format "pm_deg = %.4g" $worst]
}

set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
if {[catch {main $directory $argv} message]} {
    puts stderr "post_loop: $message"
    exit 1
}
