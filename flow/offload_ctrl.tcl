# SETTINGS

set root [file normalize [file join [file dirname [info script]] ..]]
set top offload_ctrl
# The flow starts last among the receiver's runs, so its detailed routing and the kit's DRC decks
# mostly run while the other cores fall idle. On 4 threads the routing took 141 s beside two
# simulations, against 226 s on 2 threads in a full CI run.
set cores 4
set flow_minutes 10
set drc_minutes 5
set sta_minutes 2

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

proc read_text {path} {
    if {![file isfile $path]} { fail "missing report $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs a command with its output in log, and stops the script when it fails or outlasts its time.
proc run {log minutes args} {
    set seconds [expr {$minutes * 60}]
    if {[catch {exec timeout --kill-after=30 $seconds {*}$args >& $log} problem options]} {
        set code [lindex [dict get $options -errorcode] end]
        set tail [lrange [split [string trimright [read_text $log] \n] \n] end-14 end]
        puts stderr [join $tail \n]
        if {$code == 124 || $code == 137} { fail "[lindex $args 0] timed out after $minutes minutes; see $log" }
        fail "[lindex $args 0] failed ($problem); see $log"
    }
}

set flow_home [env_or FLOW_HOME /opt/orfs/flow]
set pdk_root [env_or PDK_ROOT /opt/pdk]
set platform_dir $flow_home/platforms/ihp-sg13g2
set drc_dir $pdk_root/ihp-sg13g2/libs.tech/klayout/tech/drc
set slow_lib $platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib
set fast_lib $platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
set sdc $root/flow/offload_ctrl.sdc

foreach path [list $flow_home/Makefile $slow_lib $fast_lib $sdc $root/rtl/offload_ctrl.sv \
                  $drc_dir/ihp-sg13g2.drc $drc_dir/rule_decks/sg13g2_maximal.drc] {
    if {![file isfile $path]} { fail "missing $path" }
}

# RUN FOLDER

set run [file normalize [env_or SIGNOFF_DIR [file join $root build flow]]]
set work $run/orfs
file delete -force $work $run/drc
file mkdir $work $run/drc $run/home

# KLayout and Yosys keep settings under HOME, which CI may leave empty.
if {[env_or HOME ""] eq "" || ![file writable $::env(HOME)]} { set ::env(HOME) $run/home }

# DESIGN CONFIGURATION

write_text $work/config.mk [string map [list @ROOT@ $root @SLOW@ $slow_lib @FAST@ $fast_lib] {export DESIGN_NAME = offload_ctrl
export DESIGN_NICKNAME = offload_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = @ROOT@/rtl/offload_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = @ROOT@/flow/offload_ctrl.sdc
export OFFLOAD_CTRL_SDC = @ROOT@/flow/offload_ctrl.sdc

export CORNERS = slow fast
export SLOW_LIB_FILES = @SLOW@
export FAST_LIB_FILES = @FAST@
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = @ROOT@/flow/make_tracks.tcl

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = @ROOT@/flow/post_cts.tcl

export FASTROUTE_TCL = @ROOT@/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
}]

# STOCK FLOW

# Make runs in the work folder, so that it reads no settings.mk of the project and the extractor's
# scratch file stays out of the project's root.
cd $work
run $work/flow.log $flow_minutes make --file=$flow_home/Makefile FLOW_HOME=$flow_home \
    DESIGN_CONFIG=$work/config.mk WORK_HOME=$work NUM_CORES=$cores finish
cd $root

set results $work/results/ihp-sg13g2/$top/base
set reports $work/reports/ihp-sg13g2/$top/base
set logs $work/logs/ihp-sg13g2/$top/base
foreach result {6_final.odb 6_final.gds 6_final.spef} {
    if {![file isfile $results/$result] || [file size $results/$result] == 0} { fail "the flow left no $result" }
}

# ROUTING VIOLATIONS

set route_log [read_text $logs/5_2_route.log]
set counts [regexp -all -inline {Number of violations = (\d+)} $route_log]
if {![llength $counts]} { fail "no violation count in $logs/5_2_route.log" }
set route_violations [lindex $counts end]

set route_report [read_text $reports/5_route_drc.rpt]
set listed [regexp -all {violation type:} $route_report]
if {$listed != $route_violations} {
    fail "$reports/5_route_drc.rpt lists $listed violations, the router's log $route_violations"
}

# The antenna check after the router leaves an empty report when clean, so its last count in the
# log is taken and added to the router's violations.
foreach kind {net pin} {
    set counts [regexp -all -inline "Found (\\d+) $kind violations" $route_log]
    if {![llength $counts]} { fail "no antenna $kind count in $logs/5_2_route.log" }
    incr route_violations [lindex $counts end]
}

# KIT DRC

# The kit's own decks (main and extra rules) are run in place of the platform's minimal deck.
set gds $results/6_final.gds
set decks [list main $drc_dir/ihp-sg13g2.drc {tables '[\w ]+' completed} \
                extra $drc_dir/rule_decks/sg13g2_maximal.drc {maximum ruleSet completed}]
set drc_errors 0
foreach {name deck finished} $decks {
    set report $run/drc/$name.lyrdb
    run $run/drc/$name.log $drc_minutes klayout -b -r $deck -rd input=$gds -rd report=$report \
        -rd topcell=$top -rd threads=$cores -rd run_mode=deep -rd log=$run/drc/$name.deck.log
    if {![regexp $finished [read_text $run/drc/$name.log]]} { fail "the $name deck stopped early; see $run/drc/$name.log" }
    set markers [read_text $report]
    if {![regexp {<top-cell>([^<]*)</top-cell>} $markers -> checked] || $checked ne $top} {
        fail "$report is no report on $top"
    }
    if {![regexp {<items>(.*)</items>|<items/>} $markers -> items]} { fail "no items in $report" }
    incr drc_errors [regexp -all {<item>} $items]
}

# TIMING

# Each corner is timed alone, with its own Liberty and the flow's extracted parasitics.
set slacks {}
foreach {corner lib} [list slow $slow_lib fast $fast_lib] {
    write_text $run/sta_$corner.tcl [string map [list @LIB@ $lib @ODB@ $results/6_final.odb @SDC@ $sdc \
                                                     @SPEF@ $results/6_final.spef] {read_liberty @LIB@
read_db @ODB@
set ::clock_tree_built 1
source @SDC@
read_spef @SPEF@
with_output_to_variable issues { check_setup -verbose }
if {[string trim $issues] ne ""} {
    puts $issues
    error "check_setup found points that are not timed"
}
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
}]
    run $run/sta_$corner.log $sta_minutes openroad -no_init -exit -threads $cores $run/sta_$corner.tcl
    set report [read_text $run/sta_$corner.log]
    if {[regexp -line {^\[ERROR} $report]} { fail "openroad reported errors at the $corner corner; see $run/sta_$corner.log" }
    set worst {}
    foreach side {max min} {
        if {![regexp "worst slack $side (-?\[0-9.\]+)\n" $report -> slack] || abs($slack) > 1e4} {
            fail "no $side slack at the $corner corner; see $run/sta_$corner.log"
        }
        lappend worst $slack
    }
    dict set slacks $corner [tcl::mathfunc::min {*}$worst]
}

# FIGURES

set figures [format "slack_slow_ns = %.4f\nslack_fast_ns = %.4f\nviolations = %d\n" \
                 [dict get $slacks slow] [dict get $slacks fast] [expr {$route_violations + $drc_errors}]]
write_text $run/flow_figures.txt $figures
puts -nonewline $figures
