source [file join $::root tb logic.tcl]

proc bench_log {failing {omit ""} {closing ""}} {
    set lines {}
    foreach name $::logic::cases {
        if {$name eq $omit} {
            continue
        }
        if {$name in $failing} {
            lappend lines "case $name FAIL 2 errors, first: edge 40: valid 1 index 14"
        } else {
            lappend lines "case $name pass"
        }
    }
    lappend lines "failed cases [expr {$closing eq "" ? [llength $failing] : $closing}]"
    lappend lines "tb/wta_readout_tb.sv:302: \$finish called at 150501000 (1ps)"
    return $lines
}

proc reset_log {counts {woke 1} {closing ""}} {
    set lines {}
    set most 0
    foreach name $::logic::phases count $counts {
        if {$name ne "" && $count ne ""} {
            lappend lines "phase $name unknown $count woke $woke"
            set most [expr {max($most, $count)}]
        }
    }
    lappend lines "unknown outputs [expr {$closing eq "" ? $most : $closing}]"
    return $lines
}

# TESTBENCH LOG
check logic_bench_clean {logic::bench_failures [bench_log {}]} {$result == 0}
check logic_bench_two_failed {
    logic::bench_failures [bench_log {two_winners skew_clean_swap}]
} {$result == 2}
check_error logic_bench_missing_case {logic::bench_failures [bench_log {} skew_empty_sample]}
check_error logic_bench_duplicate_case {
    logic::bench_failures [linsert [bench_log {}] 0 "case no_winner pass"]
}
check_error logic_bench_unknown_case {
    logic::bench_failures [linsert [bench_log {}] 0 "case extra_case pass"]
}
check_error logic_bench_count_disagrees {logic::bench_failures [bench_log {two_winners} {} 0]}
check_error logic_bench_garbled_count {logic::bench_failures [bench_log {} {} two]}
check_error logic_bench_no_count {logic::bench_failures [lrange [bench_log {}] 0 end-2]}
check_error logic_bench_empty {logic::bench_failures {}}

# RESET TEST LOG
check logic_reset_clean {logic::reset_unknowns [reset_log {0 0 0 0}]} {$result == 0}
check logic_reset_known {logic::reset_unknowns [reset_log {4 0 1 0} 1 4]} {$result == 4}
check logic_reset_known_reversed {logic::reset_unknowns [reset_log {0 1 0 4} 1 4]} {$result == 4}
check_error logic_reset_total_below_phase {logic::reset_unknowns [reset_log {0 3 0 0} 1 2]}
check_error logic_reset_never_woke {logic::reset_unknowns [reset_log {0 0 0 0} 0]}
check_error logic_reset_missing_phase {logic::reset_unknowns [reset_log {0 0 0}]}
check_error logic_reset_garbled_count {logic::reset_unknowns [reset_log {0 0 0 0} 1 x]}
check_error logic_reset_no_count {logic::reset_unknowns [lrange [reset_log {0 0 0 0}] 0 end-1]}

# FILES AND TOOLS
check_error logic_missing_log {logic::read_log /nonexistent/logic_bench.log}
check_error logic_compile_fails {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] logic_test_[pid]]
    file mkdir $folder
    try {
        logic::simulate $::root $folder broken {rtl/wta_readout.sv tb/no_such_file.sv}
    } finally {
        file delete -force $folder
    }
}
