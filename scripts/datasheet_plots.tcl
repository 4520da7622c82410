# Draws the datasheet's plots from the folder of one sign-off run (build/signoff/nislume after
# `signoff run signoff/nislume.toml`), with Debian's gnuplot.

set corners {tt slow_cold slow_hot fast_cold}

proc require {path} {
    if {![file readable $path]} {error "missing $path"}
    return $path
}

proc gnuplot {script} {
    set channel [open "|gnuplot 2>@1" w]
    puts $channel $script
    close $channel
}

proc header {path title} {
    return [string cat \
            "set terminal pngcairo size 640,400 font 'sans,10'\n" \
            "set output '$path'\n" \
            "set title '$title'\n" \
            "set grid\n" \
            "set termoption noenhanced\n" \
            "set key bottom left\n"]
}

# TRANSIMPEDANCE

proc transimpedance {run output} {
    global corners
    set script [header $output "Differential transimpedance at 2 uA with code 2 held, drawn leaves"]
    append script "set key top left\nset logscale x\nset xlabel 'Frequency (MHz)'\nset ylabel 'Zt (kOhm)'\n"
    append script "set xrange \[0.01:200\]\nset yrange \[0:25\]\n"
    set curves {}
    foreach corner $corners {
        set data [require [file join $run spec ac $corner ac_zt.dat]]
        lappend curves "'$data' using (\$1/1e6):(\$2/1e3) with lines lw 2 title '$corner'"
    }
    append script "plot [join $curves {, }]\n"
    gnuplot $script
}

# LOW CUT-OFF

proc cutoff {run output} {
    global corners
    set script [header $output "Low cut-off against DC photocurrent, behavioural model"]
    append script "set xlabel 'DC photocurrent (uA)'\nset ylabel 'Low cut-off (MHz)'\n"
    append script "set logscale y\nset yrange \[0.05:10\]\nset key top left\n"
    append script "set arrow from 0.5,1 to 5,1 nohead dt 2\nset arrow from 0.5,0.1 to 5,0.1 nohead dt 2\n"
    set curves {}
    foreach corner $corners {
        set data [require [file join $run spec model $corner model_sweep.dat]]
        lappend curves "'$data' using 1:4 with linespoints pt 7 ps 0.5 title 'Nislume $corner'"
    }
    set plain [require [file join $run spec model tt plain_sweep.dat]]
    lappend curves "'$plain' using 1:4 with linespoints lw 2 dt 3 title 'plain loop, tt'"
    append script "plot [join $curves {, }]\n"
    gnuplot $script
}

# INPUT NOISE

proc noise {run output} {
    set data [require [file join $run spec noise slow_hot noise_in.dat]]
    set script [header $output "Input-referred noise current, .noise estimate, slow_hot, 5 uA offloaded"]
    append script "set logscale xy\nset xlabel 'Frequency (MHz)'\nset ylabel 'Noise (pA/rtHz)'\n"
    append script "set key top right\n"
    append script "set label 'limit at 5 MHz' at 5.5,4.4\n"
    append script "plot '$data' using (\$1/1e6):2 with lines lw 2 title 'input noise', '-' with points pt 9 ps 1.5 notitle\n5 4\ne\n"
    gnuplot $script
}

# ACQUISITION

# The code pins change one bit after another, so a reading between two codes is dropped
# unless it holds for 50 ns.
proc steady_code {source target} {
    set channel [open $source r]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set kept {}
    set pending ""
    set code ""
    foreach row $rows {
        lassign $row time output marker_time marker code_time value
        if {$marker < 0.5 && ![info exists ::step_time]} {set ::step_time $time}
        if {$value ne $code} {
            if {$pending eq "" || [lindex $pending 1] != $value} {set pending [list $time $value]}
            if {$time - [lindex $pending 0] >= 50e-9 || $code eq ""} {
                set code $value
                set pending ""
            }
        } else {
            set pending ""
        }
        lappend kept "$time $output $code"
    }
    set channel [open $target w]
    puts $channel [join $kept \n]
    close $channel
}

proc acquisition {run output} {
    set source [require [file join $run spec cutoff tt_iph_5u cutoff.dat]]
    set data [file rootname $output].dat
    steady_code $source $data
    if {![info exists ::step_time]} {error "no test step in $source"}
    set step [expr {$::step_time * 1e6}]
    set script [header $output "Acquisition of a 5 uA ambient step at 1 us, tt, transistors"]
    append script "set xlabel 'Time (us)'\nset ylabel 'Differential output (mV)'\nset y2label 'Offload code'\n"
    append script "set arrow from $step, graph 0 to $step, graph 1 nohead dt 2\n"
    append script "set label '0.1 uA cut-off test step' at $step, graph 0.4 right offset -0.5,0\n"
    append script "set ytics nomirror\nset y2tics 0,1,15\nset y2range \[0:12\]\nset key top right\n"
    append script "plot '$data' using (\$1*1e6):(\$2*1e3) with lines title 'outp - outn', "
    append script "'$data' using (\$1*1e6):3 axes x1y2 with steps lw 2 title 'code'\n"
    gnuplot $script
    file delete $data
}

# WAKE-UP

proc wake {run output} {
    set source [require [file join $run spec startup tt startup.dat]]
    set data [file rootname $output].dat
    set channel [open $source r]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set kept {}
    foreach row $rows {
        set fields [regexp -all -inline {\S+} $row]
        set time [lindex $fields 0]
        if {$time < 70e-6} continue
        set code 0
        foreach column {13 15 17 19} weight {1 2 4 8} {
            if {[lindex $fields $column] > 0.6} {incr code $weight}
        }
        lappend kept "$time [lindex $fields 9] [expr {[lindex $fields 11] > 0.6}] $code"
    }
    set channel [open $data w]
    puts $channel [join $kept \n]
    close $channel
    set script [header $output "Power-down and wake-up with 1.75 uA ambient and 4-PPM data, tt, transistors"]
    append script "set xlabel 'Time (us)'\nset ylabel 'Differential output (mV)'\nset y2label 'Code, ready'\n"
    append script "set ytics nomirror\nset y2tics 0,1,6\nset y2range \[0:6\]\nset key top right\n"
    append script "set arrow from 80, graph 0 to 80, graph 1 nohead dt 2\nset label 'en falls' at 80, graph 0.05 offset 0.5,0\n"
    append script "set arrow from 110, graph 0 to 110, graph 1 nohead dt 2\nset label 'en rises' at 110, graph 0.05 offset 0.5,0\n"
    append script "plot '$data' using (\$1*1e6):(\$2*1e3) with lines title 'outp - outn', "
    append script "'$data' using (\$1*1e6):4 axes x1y2 with steps lw 2 title 'code', "
    append script "'$data' using (\$1*1e6):3 axes x1y2 with steps lw 2 dt 2 title 'ready'\n"
    gnuplot $script
    file delete $data
}

lassign $argv run folder
if {$run eq "" || $folder eq ""} {
    puts stderr "usage: datasheet_plots.tcl RUN_FOLDER PLOT_FOLDER"
    exit 1
}
if {[catch {
    file mkdir $folder
    transimpedance $run [file join $folder transimpedance.png]
    cutoff $run [file join $folder cutoff.png]
    noise $run [file join $folder noise.png]
    acquisition $run [file join $folder acquisition.png]
    wake $run [file join $folder wake.png]
} message]} {
    puts stderr "datasheet_plots: $message"
    exit 1
}
