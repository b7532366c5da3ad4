#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] bench post measure.tcl]

lassign $argv run label
if {$run eq "" || $label eq ""} {
    puts stderr "usage: plots.tcl RUN_FOLDER LABEL"
    exit 1
}
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] plots_[pid]]
file mkdir $scratch

proc gnuplot {script} {
    set channel [open "|gnuplot" w]
    puts $channel $script
    close $channel
}

# DECISION AT THE THREE CORNERS
set plot_lines {}
set index 0
foreach corner {tt sf_cold fs_hot} {
    set table [measure::read_table [file join $run spec decision $corner outputs.dat]]
    set data [file join $scratch decision_$corner.dat]
    set channel [open $data w]
    foreach t [dict get $table time] old [dict get $table v(xdut.d5)] new [dict get $table v(xdut.d10)] \
            win_old [dict get $table v(win5)] win_new [dict get $table v(win10)] {
        if {$t >= 44e-6 && $t <= 60e-6} {
            puts $channel "[expr {($t - 45.05e-6) * 1e6}] $old $new $win_old $win_new"
        }
    }
    close $channel
    incr index
    lappend plot_lines "'$data' using 1:3 with lines lc $index lw 2 title 'd, new winner, $corner'" \
        "'$data' using 1:2 with lines lc $index dt 2 title 'd, old winner, $corner'"
}
gnuplot "
set terminal pngcairo size 760,440 font ',9' noenhanced
set output '[file join $here decision.png]'
set title \"Decision: channel 10 steps to 240 nA against a 220 nA winner\\n$label\"
set xlabel 'time after the input step (us)'
set ylabel 'cell drain d (V)'
set key outside right
set grid
plot [join $plot_lines {, }]
"

# CELL LOOP
set plot_lines {}
set index 0
foreach corner {tt sf_cold fs_hot} {
    foreach case {240 300} {
        set response [measure::loop_response [measure::read_table [file join $run spec cell_loop $corner loop_$case.dat]]]
        set data [file join $scratch loop_${corner}_$case.dat]
        set channel [open $data w]
        foreach point $response {
            lassign $point f g p
            puts $channel "$f [expr {20 * log10($g)}] $p"
        }
        close $channel
        incr index
        lappend plot_lines "'$data' using 1:2 axes x1y1 with lines lc $index lw 2 title 'gain, $corner, $case nA'" \
            "'$data' using 1:3 axes x1y2 with lines lc $index dt 2 title 'phase, $corner, $case nA'"
    }
}
gnuplot "
set terminal pngcairo size 760,440 font ',9' noenhanced
set output '[file join $here cell_loop.png]'
set title \"Cell loop gain, broken at csn\\n$label\"
set logscale x
set xlabel 'frequency (Hz)'
set ylabel 'gain (dB)'
set y2label 'phase (deg)'
set ytics nomirror
set y2tics
set key outside right
set grid
plot [join $plot_lines {, }]
"

file delete -force $scratch
