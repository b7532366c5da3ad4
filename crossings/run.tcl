namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config crossings/wta16.toml
    variable benches {bias out array booster_loop cell_loop resolution decision}
    variable document doc/crossings.rst

    # bench figure bound limit unit, then the words for the table
    variable rows {
        {resolution onehot_2pct min 1 "" "resolution, 2 % lead at 200 nA (1 = exactly one correct winner)"}
        {decision t_decision_us max 10 us "decision time"}
        {booster_loop pm_deg min 50 deg "booster loop phase margin"}
        {cell_loop pm_deg min 45 deg "cell loop phase margin (project row)"}
        {booster_loop op_tran_mv max 10 mV "booster loop, operating point against the transient"}
        {cell_loop op_tran_mv max 10 mV "cell loop, operating point against the transient"}
    }

    variable mismatch_config signoff/wta16.toml
    variable mismatch_corners {sf_cold fs_hot}
    variable samples 40
    variable least_correct 38
}

# CORNERS OF THE CONFIGURATION
# Reads the [[corner]] tables of a configuration, flat keys and one inline
# params table only.
proc crossings::read_corners {path} {
    if {![file readable $path]} {
        error "crossings: no configuration $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set corners {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners [finish_corner $current $path]
            }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set current [dict create]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "crossings: $path line $number is not a key and a value"
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend corners [finish_corner $current $path]
    }
    if {![llength $corners]} {
        error "crossings: $path has no corner"
    }
    return $corners
}

proc crossings::finish_corner {corner path} {
    foreach key {name process vdd temp res cap} {
        if {![dict exists $corner $key]} {
            error "crossings: a corner in $path lacks $key"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "crossings: corner [dict get $corner name] has $key '[dict get $corner $key]'"
        }
    }
    return $corner
}

# FIGURES FROM SIGNOFF SIM
proc crossings::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# One line per run, "BENCH CORNER: name=value, ...", or the reason the run
# failed in place of the figures.
proc crossings::parse_figures {text} {
    set text [string trim $text]
    if {$text eq ""} {
        error "no figures"
    }
    set figures [dict create]
    foreach item [split $text ","] {
        set item [string trim $item]
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $item -> name value]} {
            error "'$item' is not a figure"
        }
        if {![finite $value]} {
            error "$name is '$value'"
        }
        if {[dict exists $figures $name]} {
            error "$name is printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

proc crossings::parse_output {text benches corners} {
    set results [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^(\S+) (\S+): (.*)$} $line -> bench corner rest]} {
            continue
        }
        if {$bench ni $benches || $corner ni $corners} {
            continue
        }
        if {[dict exists $results $bench $corner]} {
            error "crossings: two results for $bench at $corner"
        }
        if {[catch {parse_figures $rest} figures]} {
            dict set results $bench $corner [dict create status failed message [string trim $rest]]
        } else {
            dict set results $bench $corner [dict create status ran figures $figures]
        }
    }
    return $results
}

# OPERATING POINT AGAINST THE TRANSIENT
# The loop testbenches print d and csn from the op that the ac analysis uses
# and from the end of a transient from power-down. The largest difference, in
# mV, is added as op_tran_mv.
proc crossings::add_derived {bench figures} {
    if {$bench ni {booster_loop cell_loop}} {
        return $figures
    }
    set worst ""
    dict for {name value} $figures {
        if {![regexp {^(d|csn)_op_(\w+)$} $name -> node case]} {
            continue
        }
        set partner ${node}_tran_$case
        if {![dict exists $figures $partner]} {
            error "crossings: $bench printed $name without $partner"
        }
        set difference [expr {1e3 * abs($value - [dict get $figures $partner])}]
        if {$worst eq "" || $difference > $worst} {
            set worst $difference
        }
    }
    if {$worst ne ""} {
        dict set figures op_tran_mv [format %.4g $worst]
    }
    return $figures
}

# ROWS
# Every row at every crossing: a list of misses, each crossing, bench, words
# and what was found. A run that failed or printed no figure is a miss.
proc crossings::judge {results corners benches rows} {
    set misses {}
    foreach corner $corners {
        foreach bench $benches {
            if {![dict exists $results $bench $corner]} {
                lappend misses [list $corner $bench "run" "no result in the output of signoff sim"]
                continue
            }
            set result [dict get $results $bench $corner]
            if {[dict get $result status] ne "ran"} {
                lappend misses [list $corner $bench "run" "failed: [dict get $result message]"]
                continue
            }
            if {[catch {add_derived $bench [dict get $result figures]} figures]} {
                lappend misses [list $corner $bench "run" $figures]
                continue
            }
            foreach row $rows {
                lassign $row row_bench figure bound limit unit words
                if {$row_bench ne $bench} {
                    continue
                }
                if {![dict exists $figures $figure]} {
                    lappend misses [list $corner $bench $words "$figure was not printed"]
                    continue
                }
                set value [dict get $figures $figure]
                set met [expr {$bound eq "min" ? $value >= $limit : $value <= $limit}]
                if {!$met} {
                    set side [expr {$bound eq "min" ? "at least" : "at most"}]
                    lappend misses [list $corner $bench $words \
                        [string trim "$value $unit (limit $side $limit $unit)"]]
                }
            }
        }
    }
    return $misses
}

# MISMATCH SAMPLES
# Each sample has its own folder, CORNER_sample_N, with the post script's
# output in post.log.
proc crossings::read_sample {folder} {
    set path [file join $folder post.log]
    if {![file isdirectory $folder]} {
        return [dict create status failed message "no run folder"]
    }
    if {![file readable $path]} {
        return [dict create status failed message "no figures (see [file join $folder run.log])"]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split [string trim $text] "\n"] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} [string trim $line] -> name value] ||
                ![finite $value]} {
            return [dict create status failed message "garbled line '[string trim $line]' in $path"]
        }
        dict set figures $name $value
    }
    foreach name {correct lead_pct d_gap_mv} {
        if {![dict exists $figures $name]} {
            return [dict create status failed message "$name missing in $path"]
        }
    }
    if {[dict get $figures correct] ni {0 1}} {
        return [dict create status failed message "correct is [dict get $figures correct] in $path"]
    }
    return [dict create status ran figures $figures]
}

proc crossings::read_samples {folder corner count} {
    if {![file isdirectory $folder]} {
        error "crossings: no mismatch runs in $folder"
    }
    set extra [glob -nocomplain -directory $folder -tails ${corner}_sample_*]
    foreach name $extra {
        if {![regexp {_sample_(\d+)$} $name -> number] || $number < 1 || $number > $count} {
            error "crossings: $folder holds $name, outside samples 1 to $count"
        }
    }
    set samples {}
    for {set number 1} {$number <= $count} {incr number} {
        lappend samples [read_sample [file join $folder ${corner}_sample_$number]]
    }
    return $samples
}

# Yield and the least and greatest lead and d gap, with their seeds.
proc crossings::mismatch_summary {samples} {
    set correct 0
    set failed {}
    set summary [dict create]
    set number 0
    foreach sample $samples {
        incr number
        if {[dict get $sample status] ne "ran"} {
            lappend failed [list $number [dict get $sample message]]
            continue
        }
        set figures [dict get $sample figures]
        incr correct [dict get $figures correct]
        foreach name {lead_pct d_gap_mv} {
            set value [dict get $figures $name]
            if {![dict exists $summary ${name}_least] || $value < [dict get $summary ${name}_least]} {
                dict set summary ${name}_least $value
                dict set summary ${name}_least_seed $number
            }
            if {![dict exists $summary ${name}_greatest] || $value > [dict get $summary ${name}_greatest]} {
                dict set summary ${name}_greatest $value
            }
        }
    }
    dict set summary correct $correct
    dict set summary samples [llength $samples]
    dict set summary failed $failed
    return $summary
}

# ONE SIGNOFF SIM CALL
# The results of one crossing and a miss for an exit status that they do not
# explain. signoff sim exits non-zero on a failed run or a missed row, which
# the rows here catch as well, and anything else must not pass unseen.
proc crossings::collect {text status corner benches rows} {
    set found [parse_output $text $benches [list $corner]]
    set unexplained {}
    if {$status != 0 && ![llength [judge $found [list $corner] $benches $rows]]} {
        lappend unexplained [list $corner "signoff sim" run "exited with status $status"]
    }
    return [list $found $unexplained]
}

# Summary of one corner's samples, with missed set on a yield below the
# limit, a failed run, or an exit status that neither explains.
proc crossings::mismatch_corner {folder corner count status} {
    variable least_correct
    if {[catch {mismatch_summary [read_samples $folder $corner $count]} summary]} {
        return [dict create error "$summary (signoff sim exited with status $status)" missed 1]
    }
    set missed [expr {[dict get $summary correct] < $least_correct || [llength [dict get $summary failed]]}]
    dict set summary notes {}
    if {$status != 0 && !$missed} {
        dict set summary notes [list "signoff sim exited with status $status"]
        set missed 1
    }
    dict set summary missed $missed
    return $summary
}

# RUNNING
proc crossings::simulate {command log} {
    file mkdir [file dirname $log]
    set output [open $log w]
    set pipe [open |[concat $command [list 2>@1]] r]
    set text ""
    while {[gets $pipe line] >= 0} {
        puts $line
        puts $output $line
        append text $line "\n"
    }
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            append text $message "\n"
            puts $output $message
        }
    }
    close $output
    return [list $status $text]
}

proc crossings::revision {} {
    variable root
    variable document
    set commit [exec git -C $root rev-parse --short HEAD]
    # The document itself is rewritten by every run and does not count as a change.
    set changes [exec git -C $root status --porcelain -- . ":(exclude)$document"]
    if {$changes ne ""} {
        append commit " with local changes"
    }
    return $commit
}

# DOCUMENT
proc crossings::literal {text} {
    return "``[string map {` '} [string trim $text]]``"
}

proc crossings::paragraph {text {width 78}} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return "[join $lines "\n"]\n\n"
}

proc crossings::heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]\n\n"
}

# A list-table from a header row and body rows, each a list of cells.
proc crossings::table {header body {widths ""}} {
    set lines [list ".. list-table::" "   :header-rows: 1"]
    if {$widths ne ""} {
        lappend lines "   :widths: $widths"
    }
    lappend lines ""
    foreach row [concat [list $header] $body] {
        set first 1
        foreach cell $row {
            lappend lines [string trimright "   [expr {$first ? "* -" : "  -"}] $cell"]
            set first 0
        }
    }
    return "[join $lines "\n"]\n\n"
}

proc crossings::passives {corner} {
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    return [expr {$res eq $cap ? "res and cap $res" : "res $res, cap $cap"}]
}

proc crossings::run_sentence {run} {
    set minutes [format %.1f [expr {[dict get $run seconds] / 60.0}]]
    return "The run was [literal [dict get $run command]] on commit [dict get $run commit],\
        started [dict get $run date], and took $minutes minutes with [dict get $run jobs]\
        runs at once. signoff reported the netlists as: [join [dict get $run netlists] {; }]."
}

# The netlist statement of each signoff sim call, for example "Schematic of
# wta_bias, wta_out", with the blocks sorted.
proc crossings::netlists {text} {
    set found {}
    foreach {match statement} [regexp -all -inline -line {^Not a sign-off\. (.*); runs in } $text] {
        if {[regexp {^(.*) of (.*)$} $statement -> kind blocks]} {
            set statement "$kind of [join [lsort [split [string map {", " ,} $blocks] ,]] {, }]"
        }
        lappend found $statement
    }
    return $found
}

proc crossings::crossings_section {corners results misses run} {
    variable benches
    variable rows
    variable config
    set names {}
    foreach corner $corners {
        lappend names [dict get $corner name]
    }

    set text [heading "Testbenches at the crossings" -]
    append text [paragraph "[run_sentence $run] Each crossing is a corner of $config, and\
        every crossing was run by [literal "signoff sim -j JOBS $config BENCH ... --corner\
        CROSSING --out build/crossings/CROSSING"], one ngspice thread a run."]

    set body {}
    foreach corner $corners {
        lappend body [list [literal [dict get $corner name]] [dict get $corner process] \
            "[dict get $corner vdd] V" "[dict get $corner temp] C" [passives $corner]]
    }
    append text [table {Crossing Process Supply Temperature Passives} $body "24 14 14 18 30"]

    append text [paragraph "Each crossing is held to these rows. The first three are the\
        specification's binding rows, the cell loop is a row of the project's own, and the\
        last two are computed here."]
    set body {}
    foreach row $rows {
        lassign $row bench figure bound limit unit words
        set side [expr {$bound eq "min" ? "at least" : "at most"}]
        lappend body [list $words [literal $bench.$figure] [string trim "$side $limit $unit"]]
    }
    append text [table {Row Figure Limit} $body "50 30 20"]
    append text [paragraph "The block testbenches (bias, out, array) judge none of their\
        figures themselves, so they add no row and their figures are only listed. The loop\
        testbenches print d and csn from the operating point that the ac analysis uses and\
        from the end of a transient from power-down. We count a difference above 10 mV as a\
        miss, because the margin was then taken about another state than the one the macro\
        reaches. A run that failed or printed no figure is a miss."]
    append text [paragraph "The supply, power-down, wake-up and function testbenches are not\
        run at the crossings."]

    append text [heading Misses ~]
    if {![llength $misses]} {
        append text [paragraph "No row was missed and every run completed at every crossing."]
    } else {
        set body {}
        foreach miss $misses {
            lassign $miss corner bench words detail
            if {$words eq "run"} {
                set detail [literal $detail]
                set words "the run itself"
            }
            lappend body [list [literal $corner] $bench $words $detail]
        }
        append text [table {Crossing Testbench Row Found} $body "20 14 30 36"]
    }

    append text [heading Figures ~]
    append text [paragraph "Every figure that each testbench printed, as signoff printed it,\
        with ``op_tran_mv`` added to the loop testbenches. A run that failed shows\
        ``failed``, and its reason is under Misses."]
    foreach bench $benches {
        set order {}
        foreach name $names {
            if {[dict exists $results $bench $name] &&
                    [dict get $results $bench $name status] eq "ran"} {
                set figures [dict get $results $bench $name figures]
                catch {set figures [add_derived $bench $figures]}
                dict set results $bench $name figures $figures
                foreach figure [dict keys $figures] {
                    if {$figure ni $order} {
                        lappend order $figure
                    }
                }
            }
        }
        append text [heading $bench ^]
        set header [list Figure]
        foreach name $names {
            lappend header [literal $name]
        }
        set body {}
        if {![llength $order]} {
            set order {(none)}
        }
        foreach figure $order {
            set line [list [literal $figure]]
            foreach name $names {
                if {![dict exists $results $bench $name]} {
                    lappend line "no result"
                } elseif {[dict get $results $bench $name status] ne "ran"} {
                    lappend line failed
                } elseif {[dict exists $results $bench $name figures $figure]} {
                    lappend line [dict get $results $bench $name figures $figure]
                } else {
                    lappend line ""
                }
            }
            lappend body $line
        }
        append text [table $header $body]
    }
    return $text
}

proc crossings::mismatch_section {summaries run} {
    variable samples
    variable least_correct
    variable mismatch_config
    set text [heading "Mismatch at sf_cold and fs_hot" -]
    append text [paragraph "[run_sentence $run] It ran the mismatch testbench of\
        $mismatch_config (a 10 % lead at 200 nA, untrimmed) with [literal "signoff sim -j JOBS\
        $mismatch_config mismatch --corner CORNER --samples $samples --out\
        build/mismatch-corners/CORNER"], so the seeds are 1 to $samples, as in CI at tt. The\
        specification asks for this yield at typical only. A corner below $least_correct of\
        $samples is a miss here, and so is a run that failed."]
    set body {}
    set failures {}
    dict for {corner summary} $summaries {
        if {[dict exists $summary error]} {
            lappend body [list [literal $corner] "not read" "" "" "" "" missed]
            lappend failures [list $corner [dict get $summary error]]
            continue
        }
        set correct [dict get $summary correct]
        set lead none
        set gap none
        set greatest none
        if {[dict exists $summary lead_pct_least]} {
            set lead "[dict get $summary lead_pct_least] % (seed [dict get $summary lead_pct_least_seed])"
            set gap "[dict get $summary d_gap_mv_least] mV (seed [dict get $summary d_gap_mv_least_seed])"
            set greatest "[dict get $summary lead_pct_greatest] %, [dict get $summary d_gap_mv_greatest] mV"
        }
        foreach failure [dict get $summary failed] {
            lassign $failure seed message
            lappend failures [list "$corner, seed $seed" $message]
        }
        foreach note [dict get $summary notes] {
            lappend failures [list $corner $note]
        }
        set result [expr {[dict get $summary missed] ? "missed" : "met"}]
        lappend body [list [literal $corner] "$correct of [dict get $summary samples]" \
            [llength [dict get $summary failed]] $lead $gap $greatest $result]
    }
    append text [table {Corner "Correct winners" "Failed runs" "Least lead at the pins" \
        "Least d gap, winner to next" "Greatest lead and gap" Result} $body "12 12 10 18 18 18 12"]
    append text [paragraph "A failed run counts as a wrong winner. Each lead is taken from\
        the currents at the pins, which the detectors' own mismatch moves away from\
        10 %. The d gap is the distance from the winner's d to the next lowest d."]
    if {[llength $failures]} {
        append text [paragraph "Runs that failed:"]
        foreach failure $failures {
            lassign $failure where message
            append text "- $where: [literal $message]\n"
        }
        append text "\n"
    }
    return $text
}

# Rewrites one section of the document and keeps the other as it stands.
proc crossings::write_document {path section text} {
    set sections [dict create crossings "" mismatch ""]
    if {[file readable $path]} {
        set channel [open $path r]
        set old [read $channel]
        close $channel
        foreach name [dict keys $sections] {
            if {[regexp ".. begin $name\n(.*?)\n.. end $name\n" $old -> body]} {
                dict set sections $name [string trim $body "\n"]
            }
        }
    }
    dict set sections $section [string trim $text "\n"]
    set placeholder [dict create \
        crossings [paragraph "The crossings have not been run yet (``make crossings``)."] \
        mismatch [paragraph "The corner mismatch has not been run yet (``make mismatch-corners``)."]]

    set document ".. Generated by crossings/run.tcl from make crossings and make mismatch-corners.\n"
    append document ".. Change the script and run the targets again, not this file.\n\n"
    append document [heading Crossings =]
    append document [paragraph "This document is generated by crossings/run.tcl. CI runs\
        every row at tt, sf_cold and fs_hot. Here each block's shortest testbench and the\
        resolution and decision testbenches run once, outside CI, at the crossings of the\
        specification's process, supply and temperature ranges that those three corners leave\
        out, and the mismatch testbench runs its seeds at sf_cold and fs_hot. The results are\
        recorded as they came out, misses included, and both make targets exit non-zero when\
        a row is missed or a run fails."]
    append document [paragraph "Passives are high with ss and sf and low with ff and fs, as\
        the sf_cold and fs_hot corners pair them. The last two crossings,\
        ``sf_cold_rc_low`` and ``fs_hot_rc_high``, flip them on purpose to set the passives\
        against the transistors."]

    foreach name {crossings mismatch} {
        set body [string trim [dict get $sections $name] "\n"]
        if {$body eq ""} {
            set body [string trim [dict get $placeholder $name] "\n"]
        }
        append document ".. begin $name\n\n$body\n\n.. end $name\n\n"
    }
    set channel [open $path w]
    puts -nonewline $channel "[string trimright $document "\n"]\n"
    close $channel
}

# TARGETS
proc crossings::run_crossings {jobs} {
    variable root
    variable config
    variable benches
    variable rows
    variable document
    set start [clock seconds]
    set date [clock format $start -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set commit [revision]
    set corners [read_corners [file join $root $config]]

    set results [dict create]
    set extra {}
    set netlists {}
    foreach corner $corners {
        set name [dict get $corner name]
        set out build/crossings/$name
        set command [list signoff sim -j $jobs $config {*}$benches --corner $name --out $out]
        lassign [simulate $command build/crossings/logs/$name.log] status text
        foreach statement [netlists $text] {
            if {$statement ni $netlists} {
                lappend netlists $statement
            }
        }
        lassign [collect $text $status $name $benches $rows] found unexplained
        dict for {bench runs} $found {
            dict set results $bench $name [dict get $runs $name]
        }
        lappend extra {*}$unexplained
    }

    set names {}
    foreach corner $corners {
        lappend names [dict get $corner name]
    }
    set misses [concat [judge $results $names $benches $rows] $extra]
    set run [dict create command "make crossings JOBS=$jobs" commit $commit date $date \
        seconds [expr {[clock seconds] - $start}] jobs $jobs netlists $netlists]
    write_document [file join $root $document] crossings [crossings_section $corners $results $misses $run]
    puts "crossings: [llength $misses] misses, $document written"
    return [expr {[llength $misses] > 0}]
}

proc crossings::run_mismatch {jobs} {
    variable root
    variable mismatch_config
    variable mismatch_corners
    variable samples
    variable document
    set start [clock seconds]
    set date [clock format $start -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set commit [revision]

    set summaries [dict create]
    set failed 0
    set netlists {}
    foreach corner $mismatch_corners {
        set out build/mismatch-corners/$corner
        set command [list signoff sim -j $jobs $mismatch_config mismatch --corner $corner \
            --samples $samples --out $out]
        lassign [simulate $command build/mismatch-corners/logs/$corner.log] status text
        foreach statement [netlists $text] {
            if {$statement ni $netlists} {
                lappend netlists $statement
            }
        }
        set summary [mismatch_corner [file join $root $out spec mismatch] $corner $samples $status]
        set failed [expr {$failed || [dict get $summary missed]}]
        dict set summaries $corner $summary
    }

    set run [dict create command "make mismatch-corners JOBS=$jobs" commit $commit date $date \
        seconds [expr {[clock seconds] - $start}] jobs $jobs netlists $netlists]
    write_document [file join $root $document] mismatch [mismatch_section $summaries $run]
    dict for {corner summary} $summaries {
        if {[dict exists $summary correct]} {
            puts "mismatch $corner: [dict get $summary correct] of $samples correct"
        } else {
            puts "mismatch $corner: [dict get $summary error]"
        }
    }
    puts "crossings: $document written"
    return $failed
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv target jobs
    if {$jobs eq ""} {
        set jobs 2
    }
    cd $crossings::root
    switch -- $target {
        crossings { exit [crossings::run_crossings $jobs] }
        mismatch { exit [crossings::run_mismatch $jobs] }
        default {
            puts stderr "usage: tclsh crossings/run.tcl crossings|mismatch \[JOBS\]"
            exit 2
        }
    }
}
