set model_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $model_dir]]
source [file join $model_dir fit.tcl]
source [file join $model_dir deck.tcl]
source [file join $root bench post macro.tcl]

set corners {tt sf_cold fs_hot}
set supplies {tt 1.8 sf_cold 1.62 fs_hot 1.98}
set temperatures {tt 27 sf_cold 0 fs_hot 70}
set leads_pct {1 2 5 10 20}
set levels_na {20 50 100 200 300}
set share_leads_pct {0.5 1 2 5 10 20}
set agreement_pct 25.0
set work [file join $root build model_sweeps]

# FIGURES FROM A SIGNOFF RUN
proc signoff_figures {bench corner out} {
    set command [list signoff sim -j 1 signoff/wta16.toml $bench --corner $corner --out $out]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "sweeps: $command failed:\n$output"
    }
    set figures {}
    foreach {- name value} [regexp -all -inline {(\w+)=([-+0-9.eE]+)} $output] {
        dict set figures $name $value
    }
    return $figures
}

# SCHEDULES
# The old winner carries level / (1 + lead) and the rest level / (1 + lead)^2
# until channel 10 steps to level at 45 us.
proc step_schedule {level_na lead_pct} {
    set ratio [expr {1.0 + $lead_pct / 100.0}]
    set old [expr {$level_na / $ratio}]
    set rest [expr {$level_na / $ratio / $ratio}]
    set end [expr {45 + 40 + 4.0 * 100.0 / $lead_pct}]
    return [list \
        [phases::phase 0 1 [phases::scene $rest 5 $old] any] \
        [phases::phase 5 0 [phases::scene $rest 5 $old] 5 settle] \
        [phases::phase 45 0 [phases::scene $rest 5 $old 10 $level_na] 10 step] \
        [phases::phase $end 0 [phases::scene $rest 5 $old 10 $level_na] any end]]
}

proc share_schedule {lead_pct} {
    set lead [expr {200.0 * (1.0 + $lead_pct / 100.0)}]
    return [list \
        [phases::phase 0 1 [phases::scene 200 0 $lead] any] \
        [phases::phase 5 0 [phases::scene 200 0 $lead] 0 lead] \
        [phases::phase 80 0 [phases::scene 200 0 $lead] any end]]
}

# Stimulus lines as bench/typeout.tcl writes them.
proc stimulus {schedule} {
    set lines [list ".param t_stop=[dict get [lindex $schedule end] start]u"]
    set pd {}
    foreach phase $schedule {
        lappend pd [expr {[dict get $phase pd] ? "{vdd}" : 0}]
    }
    lappend lines "Vpdsrc pdsrc 0 [pwl $schedule $pd]"
    foreach k [deck::channels] {
        lappend lines "Iset$k vstim iset$k [pwl $schedule [lmap phase $schedule {string cat [lindex [dict get $phase in] $k] n}]]"
    }
    return [join $lines "\n"]
}

proc pwl {schedule levels} {
    set points {}
    set previous ""
    foreach phase $schedule level $levels {
        set t [dict get $phase start]
        if {$previous eq ""} {
            lappend points 0 $level
        } elseif {$level ne $previous} {
            lappend points ${t}u $previous [expr {$t + $::phases::edge_us}]u $level
        }
        set previous $level
    }
    return "pwl([join $points { }])"
}

proc run_model {folder osdi vdd params cells schedule saves} {
    file mkdir $folder
    set deck [file join $folder sweep.sp]
    set channel [open $deck w]
    puts $channel [deck::model $osdi $vdd $params $cells [stimulus $schedule] "* model sweep" $saves]
    close $channel
    set start [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck > sweep.log 2>@1} message]
    cd $start
    if {$failed} {
        error "ngspice failed in $folder: $message"
    }
    return [measure::read_table [file join $folder outputs.dat]]
}

proc model_decision {table vdd schedule} {
    set ::phases::schedule(decision) $schedule
    set ::collected {}
    rename ::measure::figure ::measure::figure_printed
    proc ::measure::figure {name value {format %.4g}} {
        dict set ::collected $name $value
    }
    set failed [catch {macro::decision $table $vdd} message]
    rename ::measure::figure {}
    rename ::measure::figure_printed ::measure::figure
    if {$failed} {
        error $message
    }
    return [dict get $::collected t_decision_us]
}

# Winner's share of the T2 currents, from the model's own T2 equation.
proc model_share {table params time ut} {
    set times [macro::column $table time]
    set csn [measure::value_at $times [macro::column $table v(csn)] $time]
    set currents {}
    foreach k [deck::channels] {
        set d [measure::value_at $times [macro::column $table v(d$k)] $time]
        lappend currents [fit::ekv_current [list [dict get $params I_S2] [dict get $params N2] [dict get $params VT2]] \
                              [expr {$csn - $d}] $ut]
    }
    set total [expr [join $currents +]]
    return [expr {[lindex $currents 0] / $total}]
}

proc differs {model transistor} {
    return [expr {abs($model - $transistor) > $::agreement_pct / 100.0 * abs($transistor)}]
}

# MAIN
set commit [exec git -C $root rev-parse --short HEAD]
if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
    append commit " with uncommitted changes"
}
file delete -force $work
file mkdir $work
set sections {}
set failures {}
foreach corner $corners {
    set vdd [dict get $supplies $corner]
    set ut [fit::thermal_voltage [dict get $temperatures $corner]]
    set bench [signoff_figures model $corner [file join $work signoff_model_$corner]]
    set param_file [file join $work signoff_model_$corner spec model $corner params.dat]
    lassign [deck::read_params $param_file] params cells
    set array [signoff_figures array $corner [file join $work signoff_array_$corner]]
    set osdi [file join $work $corner wta16.osdi]
    file mkdir [file join $work $corner]
    exec openvaf [file join $root model wta16.va] -o $osdi 2>@1

    set rows_lead {}
    foreach lead $leads_pct {
        set schedule [step_schedule 200 $lead]
        set folder [file join $work $corner lead_$lead]
        if {[catch {model_decision [run_model $folder $osdi $vdd $params $cells $schedule \
                        [join [lmap k [deck::channels] {string cat "v(win$k)"}]]] $vdd $schedule} result]} {
            lappend failures "$corner, decision with a $lead % lead at 200 nA: $result"
            set result "no decision"
        } else {
            set result [format %.2f $result]
        }
        lappend rows_lead [list "$lead %" $result]
    }

    set rows_level {}
    foreach level $levels_na {
        set schedule [step_schedule $level 10]
        set folder [file join $work $corner level_$level]
        if {[catch {model_decision [run_model $folder $osdi $vdd $params $cells $schedule \
                        [join [lmap k [deck::channels] {string cat "v(win$k)"}]]] $vdd $schedule} result]} {
            lappend failures "$corner, decision with a 10 % lead at $level nA: $result"
            set result "no decision"
        } else {
            set result [format %.2f $result]
        }
        lappend rows_level [list "$level nA" $result]
    }

    set rows_share {}
    set share_2pct ""
    foreach lead $share_leads_pct {
        set schedule [share_schedule $lead]
        set folder [file join $work $corner share_$lead]
        set saves "[join [lmap k [deck::channels] {string cat "v(d$k)"}]] v(csn) v(win0)"
        if {[catch {
            set table [run_model $folder $osdi $vdd $params $cells $schedule $saves]
            set share [model_share $table $params 79e-6 $ut]
            set asserted [expr {[measure::value_at [macro::column $table time] [macro::column $table v(win0)] 79e-6] > $vdd / 2}]
            list $share $asserted
        } result]} {
            lappend failures "$corner, share with a $lead % lead: $result"
            lappend rows_share [list "$lead %" "failed" ""]
            continue
        }
        lassign $result share asserted
        if {$lead == 2} {
            set share_2pct $share
        }
        if {!$asserted} {
            lappend failures "$corner, share with a $lead % lead: win0 not asserted"
        }
        lappend rows_share [list "$lead %" [format %.3f $share] [expr {$asserted ? "yes" : "no"}]]
    }

    # SPOT CHECKS
    set checks {}
    set t_model [dict get $bench t_decision_us]
    set t_transistor [dict get $bench t_decision_transistor_us]
    set note [expr {[differs $t_model $t_transistor] ? "differs by more than $agreement_pct %" : "within $agreement_pct %"}]
    lappend checks [list "decision time at the bench point (us)" [format %.2f $t_model] [format %.2f $t_transistor] $note]
    set share_transistor [dict get $array share_2pct]
    if {$share_2pct eq ""} {
        lappend checks [list "winner's share at a 2 % lead" "failed" [format %.3f $share_transistor] "no model figure"]
    } else {
        set note [expr {[differs $share_2pct $share_transistor] ? "differs by more than $agreement_pct %" : "within $agreement_pct %"}]
        lappend checks [list "winner's share at a 2 % lead" [format %.3f $share_2pct] [format %.3f $share_transistor] $note]
    }
    dict set sections $corner [dict create lead $rows_lead level $rows_level share $rows_share checks $checks \
                                   i_tail [dict get $bench i_tail_ua]]
}

# RECORD
proc table {header rows} {
    set widths {}
    foreach column [lindex [list $header] 0] {
        lappend widths [string length $column]
    }
    foreach row $rows {
        set k 0
        foreach cell $row {
            lset widths $k [expr {max([lindex $widths $k], [string length $cell])}]
            incr k
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set format_row [list apply {{widths row} {
        return [string trimright [join [lmap width $widths cell $row {format %-${width}s $cell}] "  "]]
    }}]
    set lines [list $rule [{*}$format_row $widths $header] $rule]
    foreach row $rows {
        lappend lines [{*}$format_row $widths $row]
    }
    lappend lines $rule
    return [join $lines "\n"]
}

set lines [list "Model sweeps" "============" "" \
    "This record is generated by \`\`make model-sweeps\`\` (bench/model/sweeps.tcl) and is" \
    "not edited by hand. It was made from commit $commit. Every figure in the sweep" \
    "tables comes from the Verilog-A model, fitted at each corner by the model" \
    "testbench (\`\`signoff sim -j 1 signoff/wta16.toml model --corner CORNER\`\`) on" \
    "the extracted array. The transistor figures beside them come from the same" \
    "run (decision) and from \`\`signoff sim -j 1 signoff/wta16.toml array --corner" \
    "CORNER\`\` (winner's share, extracted array alone)." "" \
    "The decision sweeps step channel 10 to the stated level at 45 us over an old" \
    "winner one lead below it, with the other inputs one more lead below. The" \
    "decision time is measured as in the decision testbench. The share is the" \
    "winner's part of the T2 currents 74 us after power-down, with channel 0" \
    "leading inputs of 200 nA." ""]
foreach corner $corners {
    set section [dict get $sections $corner]
    set title "Corner $corner"
    lappend lines $title [string repeat - [string length $title]] "" \
        "The fitted I_TAIL is [format %.3f [dict get $section i_tail]] uA." "" \
        [table {"Lead at 200 nA" "Decision (us)"} [dict get $section lead]] "" \
        [table {"Level at a 10 % lead" "Decision (us)"} [dict get $section level]] "" \
        [table {"Lead" "Winner's share" "win0 asserted"} [dict get $section share]] "" \
        [table {"Spot check" "Model" "Transistors" "Agreement"} [dict get $section checks]] ""
}
lappend lines "Failures" "--------" ""
if {[llength $failures]} {
    foreach failure $failures {
        lappend lines "- $failure"
    }
} else {
    lappend lines "Every sweep point gave a figure."
}
set channel [open [file join $root doc model_sweeps.rst] w]
puts $channel [join $lines "\n"]
close $channel
puts "wrote doc/model_sweeps.rst, [llength $failures] failures"
