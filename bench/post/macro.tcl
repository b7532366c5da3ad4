set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join [file dirname $here] phases.tcl]

namespace eval macro {
    variable settle_margin_us 0.5
    variable hold_ns 50
    variable active_before_na 2307
}

# OUTPUT STATE
proc macro::column {table name} {
    if {![dict exists $table $name]} {
        error "macro: outputs.dat lacks $name"
    }
    return [dict get $table $name]
}

proc macro::winners {table time vdd {outputs win}} {
    set times [column $table time]
    set asserted {}
    for {set channel 0} {$channel < 16} {incr channel} {
        if {[measure::value_at $times [column $table v($outputs$channel)] $time] > $vdd / 2} {
            lappend asserted $channel
        }
    }
    return $asserted
}

proc macro::readout_at {table index vdd} {
    set valid [expr {[lindex [column $table v(valid)] $index] > $vdd / 2}]
    set code 0
    for {set bit 0} {$bit < 4} {incr bit} {
        if {[lindex [column $table v(idx$bit)] $index] > $vdd / 2} {
            incr code [expr {1 << $bit}]
        }
    }
    return [list $valid $code]
}

proc macro::sample_index {table time} {
    set index 0
    foreach t [column $table time] {
        if {$t > $time} {
            return [expr {max($index - 1, 0)}]
        }
        incr index
    }
    return [expr {$index - 1}]
}

proc macro::average {table name from to} {
    set times [column $table time]
    set values [column $table $name]
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to <= $from} {
        error "macro: window $from to $to lies outside the record"
    }
    set area 0.0
    set previous_time ""
    foreach t $times y $values {
        if {$previous_time ne "" && $t > $from && $previous_time < $to} {
            set t0 [expr {max($previous_time, $from)}]
            set t1 [expr {min($t, $to)}]
            set y0 [measure::value_at [list $previous_time $t] [list $previous_value $y] $t0]
            set y1 [measure::value_at [list $previous_time $t] [list $previous_value $y] $t1]
            set area [expr {$area + 0.5 * ($y0 + $y1) * ($t1 - $t0)}]
        }
        set previous_time $t
        set previous_value $y
    }
    return [expr {$area / ($to - $from)}]
}

# PHASES
# Phase boundaries in seconds, each with the phase before it. After a supply
# ramp (us) every phase but the first begins that much later.
proc macro::spans {bench {ramp 0}} {
    set schedule $::phases::schedule($bench)
    set spans {}
    set previous ""
    for {set k 0} {$k < [llength $schedule] - 1} {incr k} {
        set phase [lindex $schedule $k]
        set next [lindex $schedule [expr {$k + 1}]]
        set start [dict get $phase start]
        if {$k > 0} {
            set start [expr {$start + $ramp}]
        }
        lappend spans [dict create \
            name [dict get $phase name] expect [dict get $phase expect] \
            before [expr {$previous eq "" ? "any" : [dict get $previous expect]}] \
            start [expr {$start * 1e-6}] \
            end [expr {([dict get $next start] + $ramp) * 1e-6}]]
        set previous $phase
    }
    return $spans
}

proc macro::span {bench name} {
    foreach span [spans $bench] {
        if {[dict get $span name] eq $name} {
            return $span
        }
    }
    error "macro: $bench has no phase $name"
}

proc macro::judge_time {span} {
    return [expr {[dict get $span end] - $::macro::settle_margin_us * 1e-6}]
}

# A readout state counts once it has held for hold_ns. index and valid are
# registered on the same clock edge, and their drivers' rising and falling
# delays differ by about 0.1 ns, so a mixed code lasts that long at the edge.
# A receiver samples them on the clock, a period later.
proc macro::held {table index vdd} {
    set times [column $table time]
    set state [readout_at $table $index $vdd]
    set until [expr {[lindex $times $index] + $::macro::hold_ns * 1e-9}]
    for {set next [expr {$index + 1}]} {$next < [llength $times]} {incr next} {
        if {[lindex $times $next] >= $until} {
            return 1
        }
        if {[readout_at $table $next $vdd] ne $state} {
            return 0
        }
    }
    return 1
}

# INDEX ERRORS
# A judged phase must end with valid asserted on its channel, and valid may
# never show a channel other than the old or the new winner.
proc macro::index_errors {table bench vdd {ramp 0}} {
    set times [column $table time]
    set errors 0
    set held ""
    foreach span [spans $bench $ramp] {
        set expect [dict get $span expect]
        set before [dict get $span before]
        lassign [readout_at $table [sample_index $table [judge_time $span]] $vdd] valid code
        set ended [expr {$valid ? $code : ""}]
        if {![string is integer -strict $expect]} {
            set held $ended
            continue
        }
        if {!$valid || $code != $expect} {
            incr errors
        }

        # After a phase with no expected winner, the index that phase ended on
        # may stand until the new winner arrives.
        if {![string is integer -strict $before]} {
            set before $held
        }
        set held $ended
        set allowed [list $expect $before]
        set index 0
        foreach t $times {
            if {$t >= [dict get $span start] && $t < [dict get $span end]} {
                lassign [readout_at $table $index $vdd] valid code
                if {$valid && $code ni $allowed && [held $table $index $vdd]} {
                    incr errors
                    break
                }
            }
            incr index
        }
    }
    return $errors
}

# SETTLING
# Time from the phase's input edge after which the outputs show exactly the
# expected winner until the phase ends, or "" when they never settle.
proc macro::settle_time {table span vdd} {
    set times [column $table time]
    set start [expr {[dict get $span start] + $::phases::edge_us * 0.5e-6}]
    set expect [list [dict get $span expect]]
    set settled ""
    set index 0
    foreach t $times {
        if {$t >= $start && $t < [dict get $span end]} {
            set asserted {}
            for {set channel 0} {$channel < 16} {incr channel} {
                if {[lindex [column $table v(win$channel)] $index] > $vdd / 2} {
                    lappend asserted $channel
                }
            }
            if {$asserted ne $expect} {
                set settled ""
            } elseif {$settled eq ""} {
                set settled $t
            }
        }
        incr index
    }
    if {$settled eq ""} {
        return ""
    }
    return [expr {$settled - $start}]
}

# BENCHES
# Each case wakes from power-down, so a settled case also gives the time from
# enable to a steady winner.
proc macro::resolution {table vdd {schedule resolution} {leads {2pct 0p5pct}}} {
    foreach lead $leads {
        set met 1
        foreach place {edge middle} {
            set span [span $schedule ${place}_$lead]
            set asserted [winners $table [judge_time $span] $vdd]
            set ok [expr {$asserted eq [list [dict get $span expect]]}]
            measure::figure onehot_${place}_$lead $ok
            set met [expr {$met && $ok}]
            set settle [settle_time $table $span $vdd]
            if {$ok && $settle ne ""} {
                measure::figure t_settle_${place}_${lead}_us [expr {$settle * 1e6}]
            }
        }
        measure::figure onehot_$lead $met
    }
}

# Every phase named step* is one decision, and the slowest one counts.
proc macro::decision {table vdd {schedule decision}} {
    set times [column $table time]
    set worst ""
    foreach span [spans $schedule] {
        set name [dict get $span name]
        if {![string match step* $name]} {
            continue
        }
        set step [expr {[dict get $span start] + $::phases::edge_us * 0.5e-6}]
        set new_rise [measure::cross $times [column $table v(win[dict get $span expect])] [expr {$vdd / 2}] rise $step]
        set old_fall [measure::cross $times [column $table v(win[dict get $span before])] [expr {$vdd / 2}] fall $step]
        if {$new_rise eq "" || $old_fall eq ""} {
            error "macro: $name gave no decision (new rise '$new_rise', old fall '$old_fall')"
        }
        if {[winners $table [judge_time $span] $vdd] ne [list [dict get $span expect]]} {
            error "macro: $name did not end with one correct winner"
        }
        set decision [expr {(max($new_rise, $old_fall) - $step) * 1e6}]
        measure::figure t_new_${name}_us [expr {($new_rise - $step) * 1e6}]
        measure::figure t_old_${name}_us [expr {($old_fall - $step) * 1e6}]
        measure::figure t_decision_${name}_us $decision
        if {$worst eq "" || $decision > $worst} {
            set worst $decision
        }
    }
    if {$worst eq ""} {
        error "macro: the decision schedule has no step"
    }
    measure::figure t_decision_us $worst
}

proc macro::mismatch {table vdd} {
    set span [span mismatch lead_10pct]
    set to [judge_time $span]
    set from [expr {$to - 5e-6}]
    set currents {}
    for {set channel 0} {$channel < 16} {incr channel} {
        lappend currents [average $table i(v.xdet$channel.vmeter) $from $to]
    }
    set order [lsort -real -decreasing -indices $currents]
    set leader [lindex $order 0]
    set first [lindex $currents $leader]
    set second [lindex $currents [lindex $order 1]]

    set levels {}
    for {set channel 0} {$channel < 16} {incr channel} {
        lappend levels [measure::value_at [column $table time] [column $table v(xdut.d$channel)] $to]
    }
    set rising [lsort -real -increasing $levels]

    measure::figure correct [expr {[winners $table $to $vdd] eq [list $leader]}]
    measure::figure lead_pct [expr {100.0 * ($first - $second) / $second}]
    measure::figure d_gap_mv [expr {1e3 * ([lindex $rising 1] - [lindex $rising 0])}]
}

proc macro::supply {table vdd} {
    set span [span supply active]
    set to [judge_time $span]
    set from [expr {$to - 20e-6}]
    set inputs 0.0
    for {set channel 0} {$channel < 16} {incr channel} {
        set inputs [expr {$inputs + [average $table i(v.xdet$channel.vmeter) $from $to]}]
    }
    set total [expr {-[average $table i(vdda) $from $to]}]
    if {[winners $table $to $vdd] ne [list [dict get $span expect]]} {
        error "macro: no single correct winner in the supply window"
    }
    measure::figure i_supply_ua [expr {$total * 1e6}]
    measure::figure i_inputs_ua [expr {$inputs * 1e6}]
    measure::figure i_active_ua [expr {($total - $inputs) * 1e6}]

    # The cascade output is off here: imax must draw nothing, and the vdda
    # figure is compared with the same deck's on the macro without the
    # cascade output (2.307 uA at tt, five extracted leaves, the sign-off run
    # of commit c291d8c).
    measure::figure imax_off_na [expr {-[average $table i(vimax) $from $to] * 1e9}]
    measure::figure casc_off_delta_na [expr {($total - $inputs) * 1e9 - $::macro::active_before_na}]
}

# CASCADE OUTPUT
# imax against the winner's input over the last window_us of each phase named
# h<code>_<level>_<imax level>. The signed error of every point is printed, and
# the largest in size is the row's figure.
proc macro::imax_copy {table vdd {channel 6} {window_us 2}} {
    set worst ""
    set points 0
    foreach span [spans cascade] {
        set name [dict get $span name]
        if {![regexp {^h[0-9]_[0-9]+_0[0-9]+$} $name]} {
            continue
        }
        set to [judge_time $span]
        set from [expr {$to - $window_us * 1e-6}]
        set input [average $table i(v.xdet$channel.vmeter) $from $to]
        set copy [expr {-[average $table i(vimax) $from $to]}]
        if {$input <= 0} {
            error "macro: no input current on channel $channel in $name"
        }
        if {[winners $table $to $vdd] ne [list $channel]} {
            error "macro: channel $channel is not the single winner in $name"
        }
        set error_pct [expr {100.0 * ($copy - $input) / $input}]
        measure::figure err_${name}_pct $error_pct
        if {$worst eq "" || abs($error_pct) > abs($worst)} {
            set worst $error_pct
            set where $name
        }
        incr points
    }
    if {$points == 0} {
        error "macro: no cascade point in the record"
    }
    measure::figure imax_err_pct [expr {abs($worst)}]
    puts "worst point: $where"
}

# The cascade testbench also repeats the 2 % resolution cases and the
# decision steps with the cascade output enabled.
proc macro::cascade {table vdd} {
    imax_copy $table $vdd
    resolution $table $vdd cascade 2pct
    decision $table $vdd cascade
}

# CASCADE PAIR
# The receiving macro must pick in[0] (the copy) when in[1] is 4 % below the
# sender's winner and in[1] when it is 4 % above. The copy's error is read at
# the receiving pin.
proc macro::cascade_pair {table vdd {channel 6} {window_us 2}} {
    set wrong 0
    set worst ""
    set cases 0
    foreach span [spans cascade_pair] {
        set name [dict get $span name]
        if {![regexp {^p[0-9]+_(below|above)$} $name -> side]} {
            continue
        }
        set to [judge_time $span]
        set from [expr {$to - $window_us * 1e-6}]
        if {[winners $table $to $vdd] ne [list $channel]} {
            error "macro: the sending macro has no single winner on channel $channel in $name"
        }
        set input [average $table i(v.xdet$channel.vmeter) $from $to]
        if {$input <= 0} {
            error "macro: no input current on channel $channel in $name"
        }
        set copy [expr {-[average $table i(vpin) $from $to]}]
        set error_pct [expr {100.0 * ($copy - $input) / $input}]
        measure::figure err_${name}_pct $error_pct
        if {$worst eq "" || abs($error_pct) > abs($worst)} {
            set worst $error_pct
        }
        set expected [expr {$side eq "below" ? 0 : 1}]
        set asserted [winners $table $to $vdd rwin]
        measure::figure chosen_$name [expr {[llength $asserted] == 1 ? [lindex $asserted 0] : -1}] %d
        if {$asserted ne [list $expected]} {
            incr wrong
        }
        incr cases
    }
    if {$cases == 0} {
        error "macro: no cascade pair case in the record"
    }
    measure::figure pin_err_pct [expr {abs($worst)}]
    measure::figure wrong $wrong %d
}

proc macro::powerdown {table vdd} {
    set span [span powerdown powered_down]
    set to [judge_time $span]
    set from [expr {$to - 10e-6}]
    set lowest ""
    for {set channel 0} {$channel < 16} {incr channel} {
        set level [measure::value_at [column $table time] [column $table v(in$channel)] $to]
        if {$lowest eq "" || $level < $lowest} {
            set lowest $level
        }
    }
    if {[llength [winners $table $to $vdd]]} {
        error "macro: an output is asserted in power-down"
    }
    foreach pin {valid idx0 idx1 idx2 idx3} {
        if {[measure::value_at [column $table time] [column $table v($pin)] $to] > $vdd / 2} {
            error "macro: $pin is high in power-down"
        }
    }

    # The logic's rail sits at vssd, so vccd carries the header's off current.
    set analog [expr {abs([average $table i(vdda) $from $to]) * 1e9}]
    set logic [expr {abs([average $table i(vccd) $from $to]) * 1e9}]
    measure::figure i_vdda_na $analog
    measure::figure i_vccd_na $logic
    measure::figure i_pd_na [expr {$analog + $logic}]
    measure::figure v_rail_mv [expr {[measure::value_at [column $table time] [column $table v(vlogic)] $to] * 1e3}]
    measure::figure min_in_v $lowest
}

proc macro::wakeup {table vdd} {
    set span [span wakeup wake]
    set release [expr {[dict get $span start] + $::phases::edge_us * 0.5e-6}]
    set rise [measure::cross [column $table time] [column $table v(valid)] [expr {$vdd / 2}] rise $release]
    if {$rise eq ""} {
        error "macro: valid never rose after power-down"
    }
    measure::figure t_wake_us [expr {($rise - $release) * 1e6}]
    set settle [settle_time $table $span $vdd]
    if {$settle ne ""} {
        measure::figure t_settle_us [expr {$settle * 1e6}]
    }
    measure::figure index_errors [index_errors $table wakeup $vdd]

    # The logic's reset must be held through power-down and let go once its rail is up.
    set times [column $table time]
    if {[measure::value_at $times [column $table v(rst_logic_n)] $release] > $vdd / 2} {
        error "macro: the logic's reset is not held in power-down"
    }
    set reset [measure::cross $times [column $table v(rst_logic_n)] [expr {$vdd / 2}] rise $release]
    if {$reset eq ""} {
        error "macro: the logic's reset was never released"
    }
    set deficit [expr {[measure::value_at $times [column $table v(vccd)] $reset] - [measure::value_at $times [column $table v(vlogic)] $reset]}]
    measure::figure t_logic_reset_us [expr {($reset - $release) * 1e6}]
    measure::figure rail_deficit_mv [expr {$deficit * 1e3}]
}

proc macro::function {table vdd} {
    measure::figure index_errors [index_errors $table function $vdd]
    foreach name {tie dark} {
        set span [span function $name]
        lassign [readout_at $table [sample_index $table [judge_time $span]] $vdd] valid code
        measure::figure ${name}_valid $valid
        measure::figure ${name}_index $code
        measure::figure ${name}_outputs [llength [winners $table [judge_time $span] $vdd]]
    }
}

# START-UP
# One record for each supply ramp, in the order of the schedule's ramps. Each
# must reach its last judged phase, and its index errors add up.
proc macro::startup {folder vdd} {
    set errors 0
    foreach ramp $::phases::ramps(startup) run {first second} {
        set table [measure::read_table [file join $folder outputs_$run.dat]]
        set spans [spans startup $ramp]
        set judged [judge_time [lindex $spans end]]
        if {[lindex [column $table time] end] < $judged} {
            error "macro: the $run run ends before its judged time, [expr {$judged * 1e6}] us"
        }
        set found [index_errors $table startup $vdd $ramp]
        measure::figure index_errors_${ramp}us $found %d
        measure::figure outputs_${ramp}us [llength [winners $table $judged $vdd]] %d
        set rise [measure::cross [column $table time] [column $table v(valid)] [expr {$vdd / 2}] rise 0]
        if {$rise ne ""} {
            measure::figure t_valid_${ramp}us [expr {$rise * 1e6 - $ramp}]
        }
        set to $judged
        set from [expr {$to - 5e-6}]
        measure::figure i_vdda_${ramp}us_ua [expr {-[average $table i(vdda) $from $to] * 1e6}]
        incr errors $found
    }
    measure::figure index_errors $errors %d
}

# With hysteresis on, a tie and a dark scene must each end with one output
# and valid on its channel.
proc macro::modes {table vdd} {
    measure::figure index_errors [index_errors $table modes $vdd]
    foreach name {tie dark} {
        set span [span modes $name]
        set asserted [winners $table [judge_time $span] $vdd]
        lassign [readout_at $table [sample_index $table [judge_time $span]] $vdd] valid code
        measure::figure ${name}_outputs [llength $asserted]
        measure::figure ${name}_valid $valid
        measure::figure ${name}_agree [expr {$valid && [llength $asserted] == 1 && $code == [lindex $asserted 0]}]
    }
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv bench folder vdd
    if {$folder eq ""} { set folder $env(SIGNOFF_DIR) }
    if {$vdd eq ""} { set vdd $env(SIGNOFF_VDD) }
    if {[catch {
        if {[info procs macro::$bench] eq ""} {
            error "macro: no bench $bench"
        }
        if {$bench eq "startup"} {
            macro::startup $folder $vdd
        } else {
            macro::$bench [measure::read_table [file join $folder outputs.dat]] $vdd
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
