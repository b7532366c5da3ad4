source [file join $::root bench post macro.tcl]

# Piecewise-constant waveform on a 0.1 us grid: value_before until the edge,
# then value_after.
proc step_wave {times edge before after} {
    set wave {}
    foreach t $times {
        lappend wave [expr {$t < $edge ? $before : $after}]
    }
    return $wave
}

proc grid {stop} {
    set times {}
    for {set k 0} {$k <= round($stop / 1e-7)} {incr k} {
        lappend times [expr {$k * 1e-7}]
    }
    return $times
}

# A table with every output low, then the given columns.
proc outputs {times args} {
    set table [dict create time $times]
    set zeros [lrepeat [llength $times] 0.0]
    for {set channel 0} {$channel < 16} {incr channel} {
        dict set table v(win$channel) $zeros
    }
    foreach {name values} $args {
        dict set table $name $values
    }
    return $table
}

# Figures are captured by redirecting measure::figure.
rename measure::figure measure::figure_print
proc measure::figure {name value {format %.4g}} {
    lappend ::captured $name [format $format $value]
}
proc run_figures {script} {
    set ::captured {}
    uplevel #0 $script
    return $::captured
}

set vdd 1.8
set high 1.8

# DECISION
# Steps at 45.05 and 95.05 us. Channel 5 falls old1 after the first, channel 10
# rises new1 after it and falls old2 after the second, channel 2 rises new2
# after the second.
proc decision_table {old1 new1 old2 new2} {
    set times [grid 125e-6]
    set win10 {}
    foreach t $times {
        lappend win10 [expr {$t >= 45.05e-6 + $new1 && $t < 95.05e-6 + $old2 ? $::high : 0.0}]
    }
    outputs $times \
        v(win5) [step_wave $times [expr {45.05e-6 + $old1}] $::high 0] \
        v(win10) $win10 \
        v(win2) [step_wave $times [expr {95.05e-6 + $new2}] 0 $::high]
}

check decision_known {
    set table [decision_table 3e-6 5e-6 2e-6 4e-6]
    set figures [run_figures {macro::decision $table $vdd}]
    list [dict get $figures t_decision_step_us] [dict get $figures t_decision_step_long_us] [dict get $figures t_decision_us]
} {abs([lindex $result 0] - 5.0) < 0.11 && abs([lindex $result 1] - 4.0) < 0.11 && abs([lindex $result 2] - 5.0) < 0.11}

check decision_second_slower {
    set table [decision_table 3e-6 5e-6 2e-6 7e-6]
    dict get [run_figures {macro::decision $table $vdd}] t_decision_us
} {abs($result - 7.0) < 0.11}

check decision_old_later {
    set table [decision_table 7e-6 2e-6 1e-6 2e-6]
    dict get [run_figures {macro::decision $table $vdd}] t_decision_us
} {abs($result - 7.0) < 0.11}

check decision_old_later_second {
    set table [decision_table 1e-6 2e-6 6e-6 3e-6]
    set figures [run_figures {macro::decision $table $vdd}]
    list [dict get $figures t_new_step_long_us] [dict get $figures t_old_step_long_us] [dict get $figures t_decision_us]
} {abs([lindex $result 0] - 3.0) < 0.11 && abs([lindex $result 1] - 6.0) < 0.11 && abs([lindex $result 2] - 6.0) < 0.11}

check_error decision_never {
    set times [grid 125e-6]
    set table [outputs $times v(win5) [lrepeat [llength $times] $high]]
    run_figures {macro::decision $table $vdd}
}

check_error decision_second_never {
    set table [decision_table 3e-6 5e-6 2e-6 40e-6]
    run_figures {macro::decision $table $vdd}
}

check_error decision_two_winners {
    set table [decision_table 3e-6 5e-6 2e-6 4e-6]
    dict set table v(win3) [step_wave [dict get $table time] 60e-6 0 $high]
    run_figures {macro::decision $table $vdd}
}

# SUPPLY
# 2.9 uA from vdda with 2.0 uA of input currents leaves 0.9 uA.
check supply_known {
    set times [grid 60e-6]
    set args [list v(win3) [lrepeat [llength $times] $high] i(vdda) [lrepeat [llength $times] -2.9e-6] \
        i(vimax) [lrepeat [llength $times] 0.0]]
    for {set channel 0} {$channel < 16} {incr channel} {
        lappend args i(v.xdet$channel.vmeter) [lrepeat [llength $times] [expr {$channel < 10 ? 0.2e-6 : 0.0}]]
    }
    set table [outputs $times {*}$args]
    dict get [run_figures {macro::supply $table $vdd}] i_active_ua
} {abs($result - 0.9) < 1e-3}

# 2.297 uA from vdda and no input current leaves 10 nA below the macro's
# 2.307 uA; imax sinks 0.4 nA from its source.
check supply_cascade_off {
    set times [grid 60e-6]
    set args [list v(win3) [lrepeat [llength $times] $high] i(vdda) [lrepeat [llength $times] -2.297e-6] \
        i(vimax) [lrepeat [llength $times] -0.4e-9]]
    for {set channel 0} {$channel < 16} {incr channel} {
        lappend args i(v.xdet$channel.vmeter) [lrepeat [llength $times] 0.0]
    }
    set figures [run_figures {macro::supply [outputs $times {*}$args] $vdd}]
    list [dict get $figures casc_off_delta_na] [dict get $figures imax_off_na]
} {abs([lindex $result 0] + 10) < 1e-3 && abs([lindex $result 1] - 0.4) < 1e-3}

check_error supply_no_imax {
    set times [grid 60e-6]
    set args [list v(win3) [lrepeat [llength $times] $high] i(vdda) [lrepeat [llength $times] -2.3e-6]]
    for {set channel 0} {$channel < 16} {incr channel} {
        lappend args i(v.xdet$channel.vmeter) [lrepeat [llength $times] 0.0]
    }
    run_figures {macro::supply [outputs $times {*}$args] $vdd}
}

# POWER-DOWN
# 12 nA from vdda and 3 nA from vccd, with the logic's pins and rail low.
proc powerdown_table {times args} {
    set zeros [lrepeat [llength $times] 0.0]
    set columns [list i(vdda) [lrepeat [llength $times] -12e-9] i(vccd) [lrepeat [llength $times] -3e-9] \
        v(vlogic) [lrepeat [llength $times] 0.002]]
    foreach pin {valid idx0 idx1 idx2 idx3} {
        lappend columns v($pin) $zeros
    }
    for {set channel 0} {$channel < 16} {incr channel} {
        lappend columns v(in$channel) [lrepeat [llength $times] [expr {$channel == 4 ? -0.02 : 0.01}]]
    }
    return [outputs $times {*}$columns {*}$args]
}

check powerdown_known {
    set times [grid 40e-6]
    set result [run_figures {macro::powerdown [powerdown_table $times] $vdd}]
    list [dict get $result i_pd_na] [dict get $result min_in_v] [dict get $result i_vdda_na] \
        [dict get $result i_vccd_na] [dict get $result v_rail_mv]
} {abs([lindex $result 0] - 15) < 1e-3 && abs([lindex $result 1] + 0.02) < 1e-9 &&
   abs([lindex $result 2] - 12) < 1e-3 && abs([lindex $result 3] - 3) < 1e-3 && abs([lindex $result 4] - 2) < 1e-3}

check powerdown_logic_larger {
    set times [grid 40e-6]
    set table [powerdown_table $times i(vdda) [lrepeat [llength $times] -2e-9] i(vccd) [lrepeat [llength $times] -30e-9]]
    set result [run_figures {macro::powerdown $table $vdd}]
    list [dict get $result i_pd_na] [dict get $result i_vccd_na]
} {abs([lindex $result 0] - 32) < 1e-3 && abs([lindex $result 1] - 30) < 1e-3}

check_error powerdown_output_asserted {
    set times [grid 40e-6]
    run_figures {macro::powerdown [powerdown_table $times v(win2) [lrepeat [llength $times] $high]] $vdd}
}

check_error powerdown_valid_high {
    set times [grid 40e-6]
    run_figures {macro::powerdown [powerdown_table $times v(valid) [lrepeat [llength $times] $high]] $vdd}
}

check_error powerdown_index_high {
    set times [grid 40e-6]
    run_figures {macro::powerdown [powerdown_table $times v(idx3) [lrepeat [llength $times] $high]] $vdd}
}

check_error powerdown_no_vccd {
    set times [grid 40e-6]
    set table [powerdown_table $times]
    dict unset table i(vccd)
    run_figures {macro::powerdown $table $vdd}
}

# MISMATCH
# The correct winner is the channel with the largest current at the pins,
# whichever channel that is.
proc mismatch_table {times leader winner} {
    set args [list v(win$winner) [lrepeat [llength $times] $::high]]
    for {set channel 0} {$channel < 16} {incr channel} {
        lappend args i(v.xdet$channel.vmeter) [lrepeat [llength $times] [expr {$channel == $leader ? 220e-9 : 200e-9 + $channel * 1e-10}]]
        lappend args v(xdut.d$channel) [lrepeat [llength $times] [expr {$channel == $winner ? 0.3 : 1.6}]]
    }
    return [outputs $times {*}$args]
}

check mismatch_correct_high_channel {
    set times [grid 50e-6]
    set result [run_figures {macro::mismatch [mismatch_table $times 9 9] $vdd}]
    list [dict get $result correct] [dict get $result d_gap_mv]
} {[lindex $result 0] == 1 && abs([lindex $result 1] - 1300) < 1e-6}

check mismatch_correct_low_channel {
    set times [grid 50e-6]
    dict get [run_figures {macro::mismatch [mismatch_table $times 3 3] $vdd}] correct
} {$result == 1}

check mismatch_wrong_winner {
    set times [grid 50e-6]
    dict get [run_figures {macro::mismatch [mismatch_table $times 9 3] $vdd}] correct
} {$result == 0}

check mismatch_lead {
    set times [grid 50e-6]
    dict get [run_figures {macro::mismatch [mismatch_table $times 9 9] $vdd}] lead_pct
} {abs($result - 100.0 * (220 - 201.5) / 201.5) < 0.01}

# WAKE-UP AND INDEX ERRORS
# valid rises 20 us after the pd edge's midpoint at 5.05 us, then follows
# the two winner changes.
proc readout_table {times events} {
    set valid {}
    set bits {{} {} {} {}}
    foreach t $times {
        set state {0 0}
        foreach {at is_valid code} $events {
            if {$t >= $at} { set state [list $is_valid $code] }
        }
        lassign $state is_valid code
        lappend valid [expr {$is_valid ? $::high : 0.0}]
        for {set bit 0} {$bit < 4} {incr bit} {
            lset bits $bit end+1 [expr {($code >> $bit) & 1 ? $::high : 0.0}]
        }
    }
    set args [list v(valid) $valid]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend args v(idx$bit) [lindex $bits $bit]
    }
    return [outputs $times {*}$args {*}[logic_rail $times $::rail_events]]
}

# The rail is at vssd until 5.2 us, 10 mV short of vccd until 6 us and at vccd
# after; the held reset rises at reset_at.
proc logic_rail {times events} {
    lassign $events reset_at
    set rail {}
    set reset {}
    foreach t $times {
        lappend rail [expr {$t < 5.2e-6 ? 0.0 : ($t < 6e-6 ? $::high - 0.01 : $::high)}]
        lappend reset [expr {$t >= $reset_at ? $::high : 0.0}]
    }
    return [list v(vlogic) $rail v(rst_logic_n) $reset v(vccd) [lrepeat [llength $times] $::high]]
}
set rail_events {5.35e-6}

set wake_events {25.05e-6 1 12  70e-6 0 12  72e-6 1 3  110e-6 0 3  112e-6 1 7}

check wakeup_known {
    set times [grid 145e-6]
    set result [run_figures {macro::wakeup [readout_table $times $wake_events] $vdd}]
    list [dict get $result t_wake_us] [dict get $result index_errors] \
        [dict get $result t_logic_reset_us] [dict get $result rail_deficit_mv]
} {abs([lindex $result 0] - 20.0) < 0.11 && [lindex $result 1] == 0 &&
   abs([lindex $result 2] - 0.3) < 0.06 && abs([lindex $result 3] - 10.0) < 0.01}

check wakeup_reset_late {
    set times [grid 145e-6]
    set ::rail_events {6.55e-6}
    set result [run_figures {macro::wakeup [readout_table $times $wake_events] $vdd}]
    set ::rail_events {5.35e-6}
    list [dict get $result t_logic_reset_us] [dict get $result rail_deficit_mv]
} {abs([lindex $result 0] - 1.5) < 0.06 && abs([lindex $result 1]) < 0.01}

check_error wakeup_reset_not_held {
    set times [grid 145e-6]
    set ::rail_events {0.0}
    try {
        run_figures {macro::wakeup [readout_table $times $wake_events] $vdd}
    } finally {
        set ::rail_events {5.35e-6}
    }
}

check_error wakeup_reset_never_released {
    set times [grid 145e-6]
    set ::rail_events {1.0}
    try {
        run_figures {macro::wakeup [readout_table $times $wake_events] $vdd}
    } finally {
        set ::rail_events {5.35e-6}
    }
}

check_error wakeup_no_rail {
    set times [grid 145e-6]
    set table [readout_table $times $wake_events]
    dict unset table v(vlogic)
    run_figures {macro::wakeup $table $vdd}
}

check wakeup_wrong_window {
    set times [grid 145e-6]
    set events [linsert $wake_events end 120e-6 1 0 121e-6 1 7]
    dict get [run_figures {macro::wakeup [readout_table $times $events] $vdd}] index_errors
} {$result == 1}

# A mixed code at the edge where valid rises counts only once it has held
# for 50 ns.
proc glitch_times {from length} {
    set times [grid 145e-6]
    foreach t [list $from [expr {$from + $length / 2}] [expr {$from + $length}]] {
        lappend times $t
    }
    return [lsort -real -unique $times]
}

check wakeup_edge_glitch {
    set times [glitch_times 72e-6 1e-9]
    set events {25.05e-6 1 12  70e-6 0 12  72e-6 1 15  72.001e-6 1 3  110e-6 0 3  112e-6 1 7}
    dict get [run_figures {macro::wakeup [readout_table $times $events] $vdd}] index_errors
} {$result == 0}

check wakeup_held_wrong_code {
    set times [glitch_times 72e-6 60e-9]
    set events {25.05e-6 1 12  70e-6 0 12  72e-6 1 15  72.06e-6 1 3  110e-6 0 3  112e-6 1 7}
    dict get [run_figures {macro::wakeup [readout_table $times $events] $vdd}] index_errors
} {$result == 1}

check wakeup_stale_index {
    set times [grid 145e-6]
    set events {25.05e-6 1 12  70e-6 0 12  72e-6 1 3}
    dict get [run_figures {macro::wakeup [readout_table $times $events] $vdd}] index_errors
} {$result == 1}

check wakeup_settle {
    set times [grid 145e-6]
    set table [readout_table $times $wake_events]
    dict set table v(win12) [step_wave $times 7.05e-6 0 $high]
    dict get [run_figures {macro::wakeup $table $vdd}] t_settle_us
} {abs($result - 2.0) < 0.11}

check wakeup_no_settle {
    set times [grid 145e-6]
    dict exists [run_figures {macro::wakeup [readout_table $times $wake_events] $vdd}] t_settle_us
} {$result == 0}

check_error wakeup_never_valid {
    set times [grid 145e-6]
    run_figures {macro::wakeup [readout_table $times {}] $vdd}
}

# RESOLUTION
check resolution_known {
    set times [grid 300e-6]
    set table [outputs $times \
        v(win0) [step_wave $times 150e-6 $high 0] \
        v(win7) [step_wave $times 150e-6 0 $high]]
    set result [run_figures {macro::resolution $table $vdd}]
    list [dict get $result onehot_2pct] [dict get $result onehot_0p5pct]
} {$result eq {0 0}}

check resolution_all_correct {
    set times [grid 300e-6]
    set win0 {}
    set win7 {}
    foreach t $times {
        set zero_leads [expr {$t < 50e-6 || ($t >= 90e-6 && $t < 200e-6)}]
        lappend win0 [expr {$zero_leads ? $high : 0.0}]
        lappend win7 [expr {$zero_leads ? 0.0 : $high}]
    }
    set result [run_figures {macro::resolution [outputs $times v(win0) $win0 v(win7) $win7] $vdd}]
    list [dict get $result onehot_2pct] [dict get $result onehot_0p5pct]
} {$result eq {1 1}}

# SETTLING
# edge_2pct starts at 5.05 us and channel 0 is asserted at 12.05 us, with
# channel 3 asserted beside it from 20 to 22 us. middle_2pct starts at 50.05 us
# and channel 7 is asserted at 53.05 us.
proc settle_table {glitch} {
    set times [grid 300e-6]
    set win0 {}
    set win3 {}
    set win7 {}
    foreach t $times {
        lappend win0 [expr {$t >= 12.05e-6 && $t < 45e-6 ? $::high : 0.0}]
        lappend win3 [expr {$glitch && $t >= 20e-6 && $t < 22e-6 ? $::high : 0.0}]
        lappend win7 [expr {$t >= 53.05e-6 && $t < 90e-6 ? $::high : 0.0}]
    }
    outputs $times v(win0) $win0 v(win3) $win3 v(win7) $win7
}

check settle_known {
    set figures [run_figures {macro::resolution [settle_table 0] $vdd}]
    list [dict get $figures t_settle_edge_2pct_us] [dict get $figures t_settle_middle_2pct_us]
} {abs([lindex $result 0] - 7.0) < 0.11 && abs([lindex $result 1] - 3.0) < 0.11}

check settle_after_glitch {
    dict get [run_figures {macro::resolution [settle_table 1] $vdd}] t_settle_edge_2pct_us
} {abs($result - 16.95) < 0.11}

check settle_never {
    set figures [run_figures {macro::resolution [settle_table 0] $vdd}]
    list [dict exists $figures t_settle_edge_0p5pct_us] [dict get $figures onehot_0p5pct]
} {$result eq {0 0}}

check settle_none_asserted {
    set times [grid 300e-6]
    macro::settle_time [outputs $times] [macro::span resolution edge_2pct] $vdd
} {$result eq ""}

# CASCADE OUTPUT
# Channel 6 wins throughout and draws input_na; imax is exact except in the
# phases named in errors, where it is off by the given percentage.
proc cascade_table {input_na errors} {
    set times [grid [dict get [macro::span cascade h3_300_025] end]]
    set copy {}
    foreach t $times {
        set pct 0.0
        foreach span [macro::spans cascade] {
            if {$t >= [dict get $span start] && $t < [dict get $span end] && [dict exists $errors [dict get $span name]]} {
                set pct [dict get $errors [dict get $span name]]
            }
        }
        lappend copy [expr {-$input_na * 1e-9 * (1 + $pct / 100.0)}]
    }
    outputs $times v(win6) [lrepeat [llength $times] $::high] \
        i(v.xdet6.vmeter) [lrepeat [llength $times] [expr {$input_na * 1e-9}]] i(vimax) $copy
}

check cascade_known {
    set figures [run_figures {macro::imax_copy [cascade_table 100 {h0_100_010 2.0}] $vdd}]
    list [dict get $figures imax_err_pct] [dict get $figures err_h0_100_010_pct] [dict get $figures err_h3_100_010_pct]
} {abs([lindex $result 0] - 2.0) < 1e-3 && abs([lindex $result 1] - 2.0) < 1e-3 && abs([lindex $result 2]) < 1e-3}

check cascade_low_copy_negative {
    dict get [run_figures {macro::imax_copy [cascade_table 20 {h3_20_025 -1.5}] $vdd}] err_h3_20_025_pct
} {abs($result + 1.5) < 1e-3}

check cascade_worst_first {
    dict get [run_figures {macro::imax_copy [cascade_table 50 {h0_20_010 -3.0 h3_300_025 1.0}] $vdd}] imax_err_pct
} {abs($result - 3.0) < 1e-3}

check cascade_worst_last {
    dict get [run_figures {macro::imax_copy [cascade_table 50 {h0_20_010 1.0 h3_300_025 -3.0}] $vdd}] imax_err_pct
} {abs($result - 3.0) < 1e-3}

check_error cascade_no_copy {
    set table [cascade_table 100 {}]
    dict unset table i(vimax)
    run_figures {macro::imax_copy $table $vdd}
}

check_error cascade_no_input {
    run_figures {macro::imax_copy [cascade_table 0 {}] $vdd}
}

check_error cascade_no_winner {
    set table [cascade_table 100 {}]
    dict set table v(win6) [lrepeat [llength [dict get $table time]] 0.0]
    run_figures {macro::imax_copy $table $vdd}
}

check_error cascade_short_record {
    set table [cascade_table 100 {}]
    set times [lrange [dict get $table time] 0 1000]
    set short [dict create time $times]
    foreach name {v(win6) i(v.xdet6.vmeter) i(vimax)} {
        dict set short $name [lrange [dict get $table $name] 0 1000]
    }
    for {set channel 0} {$channel < 16} {incr channel} {
        if {$channel != 6} { dict set short v(win$channel) [lrange [dict get $table v(win$channel)] 0 1000] }
    }
    run_figures {macro::imax_copy $short $vdd}
}

# The 2 % resolution cases inside the cascade schedule: channel 0 wins the
# edge case and channel 7 the middle one, or the other way round.
proc cascade_resolution_table {edge middle} {
    set times [grid [expr {[dict get [macro::span cascade middle_2pct] end] + 2e-6}]]
    set columns {}
    foreach channel [list $edge $middle] span [list [macro::span cascade edge_2pct] [macro::span cascade middle_2pct]] {
        set wave {}
        foreach t $times {
            lappend wave [expr {$t > [dict get $span start] + 5e-6 && $t < [dict get $span end] ? $::high : 0.0}]
        }
        lappend columns v(win$channel) $wave
    }
    outputs $times {*}$columns
}

check cascade_resolution_known {
    dict get [run_figures {macro::resolution [cascade_resolution_table 0 7] $vdd cascade 2pct}] onehot_2pct
} {$result == 1}

check cascade_resolution_swapped {
    dict get [run_figures {macro::resolution [cascade_resolution_table 7 0] $vdd cascade 2pct}] onehot_2pct
} {$result == 0}

# CASCADE PAIR
# The sender's channel 6 draws 100 nA; the copy reaching the receiver is off
# by the given percentage in the named cases; the receiver picks chosen_below
# in the "below" cases and chosen_above in the "above" ones.
proc pair_table {errors chosen_below chosen_above} {
    set times [grid 165e-6]
    set copy {}
    set zeros [lrepeat [llength $times] 0.0]
    foreach channel {0 1} { set receiver($channel) {} }
    foreach t $times {
        set pct 0.0
        set pick -1
        foreach span [macro::spans cascade_pair] {
            if {$t >= [dict get $span start] && $t < [dict get $span end]} {
                set name [dict get $span name]
                if {[dict exists $errors $name]} { set pct [dict get $errors $name] }
                if {[string match *_below $name]} { set pick $chosen_below }
                if {[string match *_above $name]} { set pick $chosen_above }
            }
        }
        lappend copy [expr {-100e-9 * (1 + $pct / 100.0)}]
        foreach channel {0 1} {
            lappend receiver($channel) [expr {$pick == $channel ? $::high : 0.0}]
        }
    }
    set table [outputs $times v(win6) [lrepeat [llength $times] $::high] \
        i(v.xdet6.vmeter) [lrepeat [llength $times] 100e-9] i(vpin) $copy \
        v(rwin0) $receiver(0) v(rwin1) $receiver(1)]
    for {set channel 2} {$channel < 16} {incr channel} {
        dict set table v(rwin$channel) $zeros
    }
    return $table
}

check pair_known {
    set figures [run_figures {macro::cascade_pair [pair_table {p300_above 1.5 p100_below -0.5} 0 1] $vdd}]
    list [dict get $figures pin_err_pct] [dict get $figures wrong] [dict get $figures err_p100_below_pct]
} {abs([lindex $result 0] - 1.5) < 1e-3 && [lindex $result 1] == 0 && abs([lindex $result 2] + 0.5) < 1e-3}

check pair_worst_either_order {
    set first [dict get [run_figures {macro::cascade_pair [pair_table {p300_below -2.5 p100_above 1.0} 0 1] $vdd}] pin_err_pct]
    set second [dict get [run_figures {macro::cascade_pair [pair_table {p300_below 1.0 p100_above -2.5} 0 1] $vdd}] pin_err_pct]
    list $first $second
} {abs([lindex $result 0] - 2.5) < 1e-3 && abs([lindex $result 1] - 2.5) < 1e-3}

check pair_swapped_choice {
    dict get [run_figures {macro::cascade_pair [pair_table {} 1 0] $vdd}] wrong
} {$result == 4}

check pair_no_choice {
    dict get [run_figures {macro::cascade_pair [pair_table {} -1 1] $vdd}] wrong
} {$result == 2}

check_error pair_no_pin_column {
    set table [pair_table {} 0 1]
    dict unset table i(vpin)
    run_figures {macro::cascade_pair $table $vdd}
}

check_error pair_sender_lost {
    set table [pair_table {} 0 1]
    dict set table v(win6) [lrepeat [llength [dict get $table time]] 0.0]
    run_figures {macro::cascade_pair $table $vdd}
}

# MISSING COLUMN
check_error missing_column {
    set times [grid 60e-6]
    macro::supply [dict create time $times] $vdd
}

# MODES
# Wake at 5.05 us, tie at 45.05 us, dark at 75.05 us; valid follows 5 us late.
proc modes_table {tie_outputs dark_outputs events} {
    set times [grid 225e-6]
    set table [readout_table $times $events]
    dict set table v(win4) [lmap t $times {expr {$t > 10e-6 && $t < 45.05e-6 ? $::high : 0.0}}]
    foreach channel $tie_outputs {
        dict set table v(win$channel) [lmap t $times {expr {$t > 50e-6 && $t < 75.05e-6 ? $::high : 0.0}}]
    }
    foreach channel $dark_outputs {
        dict set table v(win$channel) [lmap t $times {
            expr {($t > 50e-6 && $t < 75.05e-6 && $channel in $tie_outputs) || ($t >= 75.05e-6 && $t < 105.05e-6) ? $::high : 0.0}
        }]
    }
    return $table
}

check modes_one_winner {
    set figures [run_figures {macro::modes [modes_table 13 13 {25e-6 1 4  55e-6 1 13}] $vdd}]
    lmap name {tie_outputs tie_valid tie_agree dark_outputs dark_agree} { dict get $figures $name }
} {$result eq {1 1 1 1 1}}

check modes_tie_shared {
    set figures [run_figures {macro::modes [modes_table {2 13} {} {25e-6 1 4  55e-6 0 4}] $vdd}]
    lmap name {tie_outputs tie_valid tie_agree dark_outputs} { dict get $figures $name }
} {$result eq {2 0 0 0}}

check modes_index_disagrees {
    set figures [run_figures {macro::modes [modes_table 2 2 {25e-6 1 4  55e-6 1 13}] $vdd}]
    list [dict get $figures tie_agree] [dict get $figures dark_agree]
} {$result eq {0 0}}

# START-UP
# Both runs are written as the testbench writes them. In each, channel 5 is
# asserted and valid rises on index 5 valid_after us after the ramp ends,
# vdda draws 2.5 uA, and events (time after the ramp, valid, code) may come
# first. A dead run asserts every output and never asserts valid.
proc write_table {path table} {
    set names [dict keys $table]
    set channel [open $path w]
    puts $channel " [join $names { }]"
    set columns [dict values $table]
    for {set row 0} {$row < [llength [lindex $columns 0]]} {incr row} {
        puts $channel " [join [lmap column $columns {lindex $column $row}] { }]"
    }
    close $channel
}

proc startup_table {ramp_us valid_after events {dead 0} {stop_us ""}} {
    if {$stop_us eq ""} {
        set stop_us [expr {$ramp_us + 50}]
    }
    set times [grid [expr {$stop_us * 1e-6}]]
    set ready [expr {($ramp_us + $valid_after) * 1e-6}]
    set shifted {}
    foreach {at is_valid code} $events {
        lappend shifted [expr {($ramp_us + $at) * 1e-6}] $is_valid $code
    }
    if {!$dead} {
        lappend shifted $ready 1 5
    }
    set table [readout_table $times $shifted]
    for {set channel 0} {$channel < 16} {incr channel} {
        if {$dead} {
            dict set table v(win$channel) [lrepeat [llength $times] $::high]
        }
    }
    if {!$dead} {
        dict set table v(win5) [step_wave $times [expr {$ramp_us * 1e-6}] 0 $::high]
    }
    dict set table i(vdda) [lrepeat [llength $times] -2.5e-6]
    return $table
}

proc startup_figures {first second} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] startup_test_[pid]]
    file delete -force $folder
    file mkdir $folder
    try {
        if {$first ne ""} { write_table [file join $folder outputs_first.dat] $first }
        if {$second ne ""} { write_table [file join $folder outputs_second.dat] $second }
        return [run_figures [list macro::startup $folder $::vdd]]
    } finally {
        file delete -force $folder
    }
}

check startup_known {
    set figures [startup_figures [startup_table 1 20 {}] [startup_table 200 22 {}]]
    lmap name {index_errors index_errors_1us index_errors_200us outputs_1us outputs_200us t_valid_1us t_valid_200us i_vdda_200us_ua} {
        dict get $figures $name
    }
} {[lrange $result 0 4] eq {0 0 0 1 1} && abs([lindex $result 5] - 20) < 0.11 &&
   abs([lindex $result 6] - 22) < 0.11 && abs([lindex $result 7] - 2.5) < 1e-6}

check startup_first_dead {
    set figures [startup_figures [startup_table 1 20 {} 1] [startup_table 200 22 {}]]
    lmap name {index_errors index_errors_1us index_errors_200us outputs_1us t_valid_1us} {
        expr {[dict exists $figures $name] ? [dict get $figures $name] : "none"}
    }
} {$result eq {1 1 0 16 none}}

check startup_second_dead {
    set figures [startup_figures [startup_table 1 20 {}] [startup_table 200 22 {} 1]]
    lmap name {index_errors index_errors_1us index_errors_200us outputs_200us} {dict get $figures $name}
} {$result eq {1 0 1 16}}

check startup_wrong_index_on_the_way {
    set figures [startup_figures [startup_table 1 20 {10 1 3  12 0 3}] [startup_table 200 22 {}]]
    list [dict get $figures index_errors_1us] [dict get $figures index_errors]
} {$result eq {1 1}}

check startup_wrong_index_in_ramp {
    set figures [startup_figures [startup_table 1 20 {}] [startup_table 200 22 {-100 1 9  -99 0 9}]]
    list [dict get $figures index_errors_200us] [dict get $figures index_errors]
} {$result eq {1 1}}

check startup_valid_late {
    set figures [startup_figures [startup_table 1 49.8 {}] [startup_table 200 22 {}]]
    dict get $figures index_errors
} {$result == 1}

check_error startup_second_short {
    startup_figures [startup_table 1 20 {}] [startup_table 200 22 {} 0 51]
}

check_error startup_second_missing {
    startup_figures [startup_table 1 20 {}] ""
}

check_error startup_garbled {
    set table [startup_table 1 20 {}]
    dict set table v(valid) [lreplace [dict get $table v(valid)] 10 10 nan?]
    startup_figures $table [startup_table 200 22 {}]
}

check_error startup_no_valid_column {
    set table [startup_table 1 20 {}]
    dict unset table v(valid)
    startup_figures $table [startup_table 200 22 {}]
}

rename measure::figure {}
rename measure::figure_print measure::figure

# COMMAND LINE
proc run_macro {args} {
    return [catch {exec tclsh [file join $::root bench post macro.tcl] {*}$args 2>@1} output]
}

check macro_missing_outputs {
    run_macro supply /nonexistent 1.8
} {$result != 0}

check macro_unknown_bench {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] macro_test_[pid]]
    file mkdir $folder
    set channel [open [file join $folder outputs.dat] w]
    puts $channel " time v(win0)\n 0 0\n 1e-6 0"
    close $channel
    set status [run_macro nosuchbench $folder 1.8]
    file delete -force $folder
    set status
} {$result != 0}

# INDEX HELD ACROSS A PHASE WITH NO EXPECTED WINNER
# The lead phase may show the index that the tie phase ended on until its own
# winner arrives, and nothing else.
set phases::schedule(held_test) [list \
    [phases::phase 0  1 [phases::scene 200] any] \
    [phases::phase 5  0 [phases::scene 200 4 240] 4 wake] \
    [phases::phase 45 0 [phases::scene 200 2 240 13 240] any tie] \
    [phases::phase 75 0 [phases::scene 200 9 240] 9 lead] \
    [phases::phase 100 0 [phases::scene 200 9 240] any end]]

check index_held_after_tie {
    set times [grid 100e-6]
    macro::index_errors [readout_table $times {30e-6 1 4  60e-6 1 13  85e-6 1 9}] held_test $vdd
} {$result == 0}

check index_third_after_tie {
    set times [grid 100e-6]
    macro::index_errors [readout_table $times {30e-6 1 4  60e-6 1 13  80e-6 1 6  85e-6 1 9}] held_test $vdd
} {$result == 1}
