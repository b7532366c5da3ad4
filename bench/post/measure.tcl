namespace eval measure {
    namespace export read_table read_state op_offset cross value_at loop_response loop_margin figure
}

proc measure::read_lines {path kind} {
    if {![file readable $path]} {
        error "measure: no $kind $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    return $lines
}

# READ A WRDATA TABLE
# Written with wr_singlescale and wr_vecnames. A complex vector takes two
# columns under one name; the second becomes NAME.im.
proc measure::read_table {path} {
    set lines [read_lines $path table]
    if {[llength $lines] < 2} {
        error "measure: $path holds no data"
    }

    set names {}
    foreach name [lindex $lines 0] {
        if {[llength $names] && [lindex $names end] eq $name} {
            lappend names $name.im
        } else {
            lappend names $name
        }
    }
    set width [llength $names]
    foreach name $names {
        dict set columns $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} {
            error "measure: $path line $row has [llength $line] fields, expected $width"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "measure: $path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# READ A STATE FILE
# One "name value" line per node voltage: the transient's end and the ac
# operating point of a loop testbench.
proc measure::read_state {path} {
    set lines [read_lines $path "state file"]
    set state {}
    set row 0
    foreach line $lines {
        incr row
        if {[llength $line] != 2} {
            error "measure: $path line $row is not a name and a value"
        }
        lassign $line name value
        if {![string is double -strict $value]} {
            error "measure: $path line $row: '$value' is not a number"
        }
        if {[dict exists $state $name]} {
            error "measure: $path names $name twice"
        }
        dict set state $name $value
    }
    foreach name {d_tran csn_tran d_op csn_op} {
        if {![dict exists $state $name]} {
            error "measure: $path lacks $name"
        }
    }
    return $state
}

# Larger distance, on d or csn, between the operating point and the transient's end.
proc measure::op_offset {state} {
    set d [expr {abs([dict get $state d_op] - [dict get $state d_tran])}]
    set csn [expr {abs([dict get $state csn_op] - [dict get $state csn_tran])}]
    return [expr {max($d, $csn)}]
}

# FIRST CROSSING
# Time at which y passes level in the given direction (rise or fall), at or
# after time start, interpolated linearly; empty when it never does.
proc measure::cross {times values level edge {start 0.0}} {
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, not $edge"
    }
    set previous_time ""
    foreach t $times y $values {
        if {$previous_time ne "" && $t >= $start} {
            set before [expr {$previous_value - $level}]
            set after [expr {$y - $level}]
            set passed [expr {$edge eq "rise" ? ($before < 0 && $after >= 0) : ($before > 0 && $after <= 0)}]
            if {$passed} {
                set crossing [expr {$previous_time + ($t - $previous_time) * $before / ($before - $after)}]
                return [expr {max($crossing, $start)}]
            }
        }
        set previous_time $t
        set previous_value $y
    }
    return ""
}

# VALUE AT A TIME
proc measure::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "measure: time $time lies outside the record"
    }
    set previous_time ""
    foreach t $times y $values {
        if {$t >= $time} {
            if {$previous_time eq "" || $t == $previous_time} {
                return $y
            }
            return [expr {$previous_value + ($y - $previous_value) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $y
    }
    return [lindex $values end]
}

# LOOP GAIN BY DOUBLE INJECTION
# va, vb: voltages on the driven and the input side of the probe with the
# voltage injected; iv: current through the probe source with the current
# injected into the driven side. Returns frequency, magnitude and unwrapped
# phase in degrees, one triple per point.
proc measure::loop_response {table} {
    foreach name {frequency va va.im vb vb.im iv iv.im} {
        if {![dict exists $table $name]} {
            error "measure: loop table lacks $name"
        }
    }

    set response {}
    set previous ""
    foreach f [dict get $table frequency] \
            var [dict get $table va] vai [dict get $table va.im] \
            vbr [dict get $table vb] vbi [dict get $table vb.im] \
            ivr [dict get $table iv] ivi [dict get $table iv.im] {
        # Tv = -va/vb, Ti = -(1 + iv)/iv, T = (Tv Ti - 1)/(Tv + Ti + 2)
        lassign [complex_divide [expr {-$var}] [expr {-$vai}] $vbr $vbi] tvr tvi
        lassign [complex_divide [expr {-1.0 - $ivr}] [expr {-$ivi}] $ivr $ivi] tir tii
        set numerator_re [expr {$tvr * $tir - $tvi * $tii - 1.0}]
        set numerator_im [expr {$tvr * $tii + $tvi * $tir}]
        lassign [complex_divide $numerator_re $numerator_im \
                     [expr {$tvr + $tir + 2.0}] [expr {$tvi + $tii}]] real imaginary
        set phase [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$phase - $previous < -180.0} { set phase [expr {$phase + 360.0}] }
        }
        set previous $phase
        lappend response [list $f [expr {hypot($real, $imaginary)}] $phase]
    }
    return $response
}

# Phase margin, unity-gain frequency and the gain at the lowest frequency.
proc measure::loop_margin {table} {
    set response [loop_response $table]
    if {[lindex $response 0 1] <= 1.0} {
        error "measure: loop gain is below one at the lowest frequency"
    }
    for {set i 1} {$i < [llength $response]} {incr i} {
        lassign [lindex $response [expr {$i - 1}]] f0 g0 p0
        lassign [lindex $response $i] f1 g1 p1
        if {$g0 > 1.0 && $g1 <= 1.0} {
            # interpolate on log scales
            set fraction [expr {log($g0) / (log($g0) - log($g1))}]
            set crossover [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
            set phase [expr {$p0 + $fraction * ($p1 - $p0)}]
            return [list [expr {180.0 + $phase}] $crossover \
                        [expr {20.0 * log10([lindex $response 0 1])}]]
        }
    }
    error "measure: loop gain never falls to one"
}

proc measure::complex_divide {ar ai br bi} {
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0.0} {
        error "measure: division by zero in the loop table"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] \
                 [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

# FIGURE LINE
proc measure::figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}
