source [file join $::root crossings run.tcl]

proc crossings_case {} {
    set channel [open [file join $::root tests cases crossings_sim.txt] r]
    set text [read $channel]
    close $channel
    return $text
}

proc crossings_scratch {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                    crossings_test_[pid]_[incr ::crossings_scratch_count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The case output with one line replaced.
proc case_with {bench corner rest} {
    set lines {}
    foreach line [split [crossings_case] "\n"] {
        if {[string match "$bench $corner: *" $line]} {
            set line "$bench $corner: $rest"
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

proc case_results {text} {
    return [crossings::parse_output $text $crossings::benches {ss_1v62_0c}]
}

proc case_misses {text} {
    return [crossings::judge [case_results $text] {ss_1v62_0c} $crossings::benches $crossings::rows]
}

# Mismatch samples: a list of {correct lead_pct d_gap_mv}, one a seed.
proc write_samples {folder corner samples} {
    set number 0
    foreach sample $samples {
        incr number
        lassign $sample correct lead gap
        write_text [file join $folder ${corner}_sample_$number post.log] \
            "correct = $correct\nlead_pct = $lead\nd_gap_mv = $gap\n"
    }
}

proc even_samples {count} {
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        lappend samples [list 1 9.0 1200]
    }
    return $samples
}

# CORNERS
check crossings_corners_count {
    llength [crossings::read_corners [file join $::root crossings wta16.toml]]
} {$result == 12}

check crossings_corners_first {
    set corner [lindex [crossings::read_corners [file join $::root crossings wta16.toml]] 0]
    list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] \
        [dict get $corner temp] [dict get $corner res]
} {$result eq {ss_1v62_0c ss 1.62 0 high}}

check crossings_corners_flipped {
    set corners [crossings::read_corners [file join $::root crossings wta16.toml]]
    set flipped {}
    foreach corner [lrange $corners end-1 end] {
        lappend flipped [dict get $corner name] [dict get $corner process] [dict get $corner res] \
            [dict get $corner cap]
    }
    set flipped
} {$result eq {sf_cold_rc_low sf low low fs_hot_rc_high fs high high}}

check_error crossings_corners_missing {
    crossings::read_corners /nonexistent/wta16.toml
}

check_error crossings_corners_no_temp {
    set folder [crossings_scratch]
    write_text $folder/bad.toml "\[\[corner\]\]\nname = \"x\"\nprocess = \"ss\"\nvdd = 1.62\nres = \"high\"\ncap = \"high\"\n"
    crossings::read_corners $folder/bad.toml
}

check_error crossings_corners_garbled_vdd {
    set folder [crossings_scratch]
    write_text $folder/bad.toml "\[\[corner\]\]\nname = \"x\"\nprocess = \"ss\"\nvdd = \"low\"\ntemp = 0\nres = \"high\"\ncap = \"high\"\n"
    crossings::read_corners $folder/bad.toml
}

# FIGURES
check crossings_known_decision {
    dict get [case_results [crossings_case]] decision ss_1v62_0c figures t_decision_us
} {$result == 9.585}

check crossings_known_margins {
    set results [case_results [crossings_case]]
    list [dict get $results booster_loop ss_1v62_0c figures pm_deg] \
        [dict get $results cell_loop ss_1v62_0c figures pm_deg] \
        [dict size [dict get $results booster_loop ss_1v62_0c figures]]
} {$result eq {76.58 49.36 17}}

check crossings_known_no_miss {
    case_misses [crossings_case]
} {$result eq ""}

check crossings_other_corner_ignored {
    dict exists [case_results "[crossings_case]\ndecision tt: t_decision_us=12"] decision tt
} {$result == 0}

check crossings_failed_run {
    set text [case_with decision ss_1v62_0c \
        "the post of bench decision exited with 1: macro: the step gave no decision; see x/post.log"]
    dict get [case_results $text] decision ss_1v62_0c
} {[dict get $result status] eq "failed" && [string match "*gave no decision*" [dict get $result message]]}

foreach {name rest} {
    word "t_decision_us=abc"
    nan "t_new_us=1, t_decision_us=nan"
    infinite "t_decision_us=inf"
    empty ""
    twice "t_decision_us=7, t_decision_us=8"
    range "t_decision_us=7..8(sigma 1)"
} {
    check crossings_garbled_$name [list \
        dict get [case_results [case_with decision ss_1v62_0c $rest]] decision ss_1v62_0c status \
    ] {$result eq "failed"}
}

check_error crossings_two_results {
    case_results "[crossings_case]\ndecision ss_1v62_0c: t_decision_us=5"
}

# ROWS
check crossings_decision_miss {
    case_misses [case_with decision ss_1v62_0c "t_new_us=10.5, t_old_us=9.1, t_decision_us=10.5"]
} {[llength $result] == 1 && [lindex $result 0 1] eq "decision" && [string match "10.5 us*" [lindex $result 0 3]]}

check crossings_decision_met {
    case_misses [case_with decision ss_1v62_0c "t_new_us=9.99, t_old_us=9.1, t_decision_us=9.99"]
} {$result eq ""}

check crossings_booster_miss {
    case_misses [case_with booster_loop ss_1v62_0c "d_op_020=0.5, d_tran_020=0.5, pm_020_deg=49.9, pm_240_deg=80, pm_deg=49.9"]
} {[llength $result] == 1 && [lindex $result 0 2] eq "booster loop phase margin"}

check crossings_cell_loop_miss {
    case_misses [case_with cell_loop ss_1v62_0c "csn_op_300=1.0, csn_tran_300=1.001, pm_240_deg=50, pm_300_deg=44, pm_deg=44"]
} {[llength $result] == 1 && [lindex $result 0 2] eq "cell loop phase margin (project row)"}

check crossings_resolution_miss {
    case_misses [case_with resolution ss_1v62_0c "onehot_edge_2pct=1, onehot_middle_2pct=0, onehot_2pct=0"]
} {[llength $result] == 1 && [lindex $result 0 1] eq "resolution"}

check crossings_missing_figure {
    case_misses [case_with decision ss_1v62_0c "t_new_us=7.1, t_old_us=6.5"]
} {[llength $result] == 1 && [string match "t_decision_us was not printed" [lindex $result 0 3]]}

check crossings_missing_run {
    set lines {}
    foreach line [split [crossings_case] "\n"] {
        if {![string match "bias *" $line]} {
            lappend lines $line
        }
    }
    case_misses [join $lines "\n"]
} {[llength $result] == 1 && [lindex $result 0 1] eq "bias" && [lindex $result 0 2] eq "run"}

check crossings_failed_run_is_miss {
    case_misses [case_with out ss_1v62_0c "ngspice: timestep too small; see x/run.log"]
} {[llength $result] == 1 && [string match "failed: ngspice*" [lindex $result 0 3]]}

# OPERATING POINT AGAINST THE TRANSIENT
check crossings_op_known {
    dict get [crossings::add_derived cell_loop {d_tran_240 0.500 d_op_240 0.520 csn_tran_240 1.0 csn_op_240 1.0}] op_tran_mv
} {abs($result - 20.0) < 0.01}

check crossings_op_worst_d_first {
    dict get [crossings::add_derived booster_loop {d_tran_240 0.5 d_op_240 0.53 csn_tran_240 1.0 csn_op_240 1.004}] op_tran_mv
} {abs($result - 30.0) < 0.01}

check crossings_op_worst_csn_first {
    dict get [crossings::add_derived booster_loop {d_tran_240 0.5 d_op_240 0.504 csn_tran_240 1.0 csn_op_240 0.97}] op_tran_mv
} {abs($result - 30.0) < 0.01}

check crossings_op_miss {
    case_misses [case_with cell_loop ss_1v62_0c "d_tran_300=0.75, csn_tran_300=1.06, d_op_300=0.77, csn_op_300=1.06, pm_deg=49"]
} {[llength $result] == 1 && [string match "*operating point*" [lindex $result 0 2]]}

check crossings_op_no_partner {
    case_misses [case_with cell_loop ss_1v62_0c "d_op_300=0.77, csn_tran_300=1.06, csn_op_300=1.06, pm_deg=49"]
} {[llength $result] == 1 && [lindex $result 0 2] eq "run"}

check crossings_op_not_printed {
    case_misses [case_with booster_loop ss_1v62_0c "pm_deg=70"]
} {[llength $result] == 1 && [string match "op_tran_mv was not printed" [lindex $result 0 3]]}

# EXIT STATUS
check crossings_status_unexplained {
    lindex [crossings::collect [crossings_case] 1 ss_1v62_0c $crossings::benches $crossings::rows] 1
} {[llength $result] == 1 && [string match "*status 1*" [lindex $result 0 3]]}

check crossings_status_explained {
    set text [case_with decision ss_1v62_0c "t_decision_us=11"]
    lindex [crossings::collect $text 1 ss_1v62_0c $crossings::benches $crossings::rows] 1
} {$result eq ""}

# MISMATCH
check crossings_mismatch_known {
    set folder [crossings_scratch]
    set samples [even_samples 40]
    lset samples 4 {0 8.1 700}
    lset samples 20 {0 9.5 1100}
    write_samples $folder sf_cold $samples
    set summary [crossings::mismatch_corner $folder sf_cold 40 1]
    list [dict get $summary correct] [dict get $summary missed] [dict get $summary d_gap_mv_least] \
        [dict get $summary d_gap_mv_least_seed]
} {$result eq {38 1 700 5}}

check crossings_mismatch_yield_miss {
    set folder [crossings_scratch]
    set samples [even_samples 40]
    foreach index {1 2 3} {
        lset samples $index {0 9.0 1200}
    }
    write_samples $folder fs_hot $samples
    set summary [crossings::mismatch_corner $folder fs_hot 40 1]
    list [dict get $summary correct] [dict get $summary missed]
} {$result eq {37 1}}

check crossings_mismatch_least_early {
    set folder [crossings_scratch]
    set samples [even_samples 40]
    lset samples 2 {1 7.5 1200}
    lset samples 29 {1 8.5 1200}
    write_samples $folder tt $samples
    set summary [crossings::mismatch_summary [crossings::read_samples $folder tt 40]]
    list [dict get $summary lead_pct_least] [dict get $summary lead_pct_least_seed] [dict get $summary lead_pct_greatest]
} {$result eq {7.5 3 9.0}}

check crossings_mismatch_least_late {
    set folder [crossings_scratch]
    set samples [even_samples 40]
    lset samples 2 {1 8.5 1200}
    lset samples 29 {1 7.5 1200}
    write_samples $folder tt $samples
    set summary [crossings::mismatch_summary [crossings::read_samples $folder tt 40]]
    list [dict get $summary lead_pct_least] [dict get $summary lead_pct_least_seed]
} {$result eq {7.5 30}}

check crossings_mismatch_status_unexplained {
    set folder [crossings_scratch]
    write_samples $folder tt [even_samples 40]
    set summary [crossings::mismatch_corner $folder tt 40 1]
    list [dict get $summary correct] [dict get $summary missed] [llength [dict get $summary notes]]
} {$result eq {40 1 1}}

check crossings_mismatch_all_met {
    set folder [crossings_scratch]
    write_samples $folder tt [even_samples 40]
    dict get [crossings::mismatch_corner $folder tt 40 0] missed
} {$result == 0}

check crossings_mismatch_missing_sample {
    set folder [crossings_scratch]
    write_samples $folder tt [even_samples 40]
    file delete -force [file join $folder tt_sample_17]
    set summary [crossings::mismatch_corner $folder tt 40 0]
    list [dict get $summary correct] [dict get $summary missed] [lindex [dict get $summary failed] 0 0]
} {$result eq {39 1 17}}

check crossings_mismatch_garbled_sample {
    set folder [crossings_scratch]
    write_samples $folder tt [even_samples 40]
    write_text [file join $folder tt_sample_9 post.log] "correct = 1\nlead_pct = nine\nd_gap_mv = 1200\n"
    set summary [crossings::mismatch_corner $folder tt 40 0]
    list [dict get $summary correct] [lindex [dict get $summary failed] 0 0]
} {$result eq {39 9}}

check crossings_mismatch_figure_missing {
    set folder [crossings_scratch]
    write_samples $folder tt [even_samples 40]
    write_text [file join $folder tt_sample_40 post.log] "correct = 1\nlead_pct = 9\n"
    llength [dict get [crossings::mismatch_corner $folder tt 40 0] failed]
} {$result == 1}

check crossings_mismatch_correct_not_binary {
    set folder [crossings_scratch]
    write_samples $folder tt [even_samples 40]
    write_text [file join $folder tt_sample_1 post.log] "correct = 2\nlead_pct = 9\nd_gap_mv = 1200\n"
    dict get [crossings::mismatch_corner $folder tt 40 0] correct
} {$result == 39}

check crossings_mismatch_no_folder {
    dict get [crossings::mismatch_corner /nonexistent/spec/mismatch tt 40 0] missed
} {$result == 1}

check_error crossings_mismatch_extra_sample {
    set folder [crossings_scratch]
    write_samples $folder tt [even_samples 41]
    crossings::read_samples $folder tt 40
}

# DOCUMENT
check crossings_document_keeps_other_section {
    set path [file join [crossings_scratch] crossings.rst]
    crossings::write_document $path crossings "Crossings body one."
    crossings::write_document $path mismatch "Mismatch body."
    crossings::write_document $path crossings "Crossings body two."
    set channel [open $path r]
    set text [read $channel]
    close $channel
    list [string match "*Crossings body two.*" $text] [string match "*Crossings body one.*" $text] \
        [string match "*Mismatch body.*" $text] [string match ".. Generated by crossings/run.tcl*" $text]
} {$result eq {1 0 1 1}}

check crossings_netlists_sorted {
    crossings::netlists "x\nNot a sign-off. Schematic of wta_out, wta_bias; runs in build/x/spec\n"
} {$result eq {{Schematic of wta_bias, wta_out}}}

check crossings_netlists_missing {
    crossings::netlists "decision tt: t_decision_us=5\n"
} {$result eq ""}
