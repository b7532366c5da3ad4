namespace eval fit {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

proc fit::thermal_voltage {temp_c} {
    return [expr {$::fit::boltzmann * ($temp_c + 273.15) / $::fit::charge}]
}

# EKV INTERPOLATION
proc fit::ekv_f {x} {
    if {$x > 40.0} {
        return [expr {$x * $x}]
    }
    set l [expr {log(1.0 + exp($x))}]
    return [expr {$l * $l}]
}

# Saturated current at V_SG = v, matching the model's forward term.
proc fit::ekv_current {params v ut} {
    lassign $params is n vt
    return [expr {$is * [ekv_f [expr {($v - $vt) / (2.0 * $n * $ut)}]]}]
}

# NELDER-MEAD
proc fit::simplex {cost start steps {iterations 600}} {
    set dimension [llength $start]
    set points [list $start]
    for {set i 0} {$i < $dimension} {incr i} {
        set point $start
        lset point $i [expr {[lindex $start $i] + [lindex $steps $i]}]
        lappend points $point
    }
    set values {}
    foreach point $points {
        lappend values [{*}$cost $point]
    }
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $values]
        set points [lmap k $order {lindex $points $k}]
        set values [lmap k $order {lindex $values $k}]
        if {abs([lindex $values end] - [lindex $values 0]) < 1e-12} {
            break
        }
        set centroid [lrepeat $dimension 0.0]
        foreach point [lrange $points 0 end-1] {
            for {set i 0} {$i < $dimension} {incr i} {
                lset centroid $i [expr {[lindex $centroid $i] + [lindex $point $i] / $dimension}]
            }
        }
        set worst [lindex $points end]
        set reflected [blend $centroid $worst -1.0]
        set reflected_value [{*}$cost $reflected]
        if {$reflected_value < [lindex $values 0]} {
            set expanded [blend $centroid $worst -2.0]
            set expanded_value [{*}$cost $expanded]
            if {$expanded_value < $reflected_value} {
                lset points end $expanded
                lset values end $expanded_value
            } else {
                lset points end $reflected
                lset values end $reflected_value
            }
        } elseif {$reflected_value < [lindex $values end-1]} {
            lset points end $reflected
            lset values end $reflected_value
        } else {
            set contracted [blend $centroid $worst 0.5]
            set contracted_value [{*}$cost $contracted]
            if {$contracted_value < [lindex $values end]} {
                lset points end $contracted
                lset values end $contracted_value
            } else {
                set best [lindex $points 0]
                for {set k 1} {$k <= $dimension} {incr k} {
                    lset points $k [blend $best [lindex $points $k] 0.5]
                    lset values $k [{*}$cost [lindex $points $k]]
                }
            }
        }
    }
    set best [lindex [lsort -real -indices $values] 0]
    return [list [lindex $points $best] [lindex $values $best]]
}

# centroid + factor (point - centroid)
proc fit::blend {centroid point factor} {
    return [lmap c $centroid p $point {expr {$c + $factor * ($p - $c)}}]
}

# EKV FIT
# Voltages and currents of a DC sweep in saturation; points outside the
# current range are left out. Returns the specific current, slope factor and
# threshold, fitted on the logarithm of the current.
proc fit::ekv {voltages currents ut low high} {
    set points {}
    foreach v $voltages i $currents {
        if {![string is double -strict $v] || ![string is double -strict $i]} {
            error "fit: '$v $i' is not a pair of numbers"
        }
        set i [expr {abs($i)}]
        if {$i >= $low && $i <= $high} {
            lappend points $v $i
        }
    }
    if {[llength $points] < 10} {
        error "fit: only [expr {[llength $points] / 2}] points between $low and $high A"
    }

    # slope factor from the two lowest points, threshold where the current
    # reaches the geometric middle of the range
    lassign $points v0 i0 v1 i1
    set n0 [expr {($v1 - $v0) / ($ut * log($i1 / $i0))}]
    set n0 [expr {min(max($n0, 1.05), 2.5)}]
    set middle [expr {sqrt([lindex $points 1] * [lindex $points end])}]
    set vt0 [lindex $points end-1]
    foreach {v i} $points {
        if {$i >= $middle} {
            set vt0 $v
            break
        }
    }
    set start [list [expr {log($middle)}] $n0 $vt0]
    set cost [list apply {{points ut params} {
        lassign $params log_is n vt
        if {$n < 1.0 || $n > 3.0} {
            return 1e9
        }
        set sum 0.0
        foreach {v i} $points {
            set model [::fit::ekv_current [list [expr {exp($log_is)}] $n $vt] $v $ut]
            if {$model <= 0.0} {
                return 1e9
            }
            set sum [expr {$sum + (log($model / $i)) ** 2}]
        }
        return [expr {$sum / ([llength $points] / 2)}]
    }} $points $ut]
    lassign [simplex $cost $start {0.5 0.1 0.05}] best residual
    lassign [simplex $cost $best {0.1 0.02 0.01}] best residual
    lassign $best log_is n vt
    return [dict create is [expr {exp($log_is)}] n $n vt $vt \
                rms_pct [expr {100.0 * (exp(sqrt($residual)) - 1.0)}]]
}

# OUTPUT CONDUCTANCE
# Saturated slope from two points of an output sweep: I = I0 (1 + lambda V_SD).
proc fit::lambda {vsd_low i_low vsd_high i_high} {
    set ratio [expr {double($i_high) / $i_low}]
    set lambda [expr {($ratio - 1.0) / ($vsd_high - $ratio * $vsd_low)}]
    if {$lambda < 0.0 || $vsd_high <= $vsd_low} {
        error "fit: output sweep gives no positive conductance ($i_low A at $vsd_low V, $i_high A at $vsd_high V)"
    }
    return $lambda
}

# MOS CAPACITOR
# Capacitance against V_SG, sorted by rising V_SG, fitted to
# C = C_dep + (C_inv - C_dep) sigmoid((V_SG - V_CD) / W_CD), whose charge is the
# model's softplus. C_dep and C_inv are the ends of the curve, V_CD the middle
# crossing, and W_CD comes from the 25 to 75 % span, which is 2 ln 3 W_CD.
proc fit::mos_cap {vsg capacitance} {
    if {[llength $vsg] < 20 || [llength $vsg] != [llength $capacitance]} {
        error "fit: the capacitor curve has too few points"
    }
    set order [lsort -real -indices $vsg]
    set vsg [lmap k $order {lindex $vsg $k}]
    set capacitance [lmap k $order {lindex $capacitance $k}]
    set count [llength $vsg]
    set edge [expr {max(2, $count / 20)}]
    set low [mean [lrange $capacitance 0 $edge-1]]
    set high [mean [lrange $capacitance end-[expr {$edge - 1}] end]]
    if {$high <= $low * 1.05} {
        error "fit: the capacitor does not invert ($low F to $high F)"
    }
    set levels {}
    foreach fraction {0.25 0.5 0.75} {
        set level [expr {$low + $fraction * ($high - $low)}]
        set found ""
        for {set k 1} {$k < $count} {incr k} {
            set c0 [lindex $capacitance $k-1]
            set c1 [lindex $capacitance $k]
            if {$c0 < $level && $c1 >= $level} {
                set v0 [lindex $vsg $k-1]
                set v1 [lindex $vsg $k]
                set found [expr {$v0 + ($v1 - $v0) * ($level - $c0) / ($c1 - $c0)}]
                break
            }
        }
        if {$found eq ""} {
            error "fit: the capacitor curve never reaches [expr {100 * $fraction}] % of its step"
        }
        lappend levels $found
    }
    lassign $levels v25 v50 v75
    return [dict create c_dep $low c_inv $high v_cd $v50 \
                w_cd [expr {($v75 - $v25) / (2.0 * log(3.0))}]]
}

# Capacitance of the fitted curve at one V_SG.
proc fit::mos_cap_at {curve vsg} {
    dict with curve {
        return [expr {$c_dep + ($c_inv - $c_dep) / (1.0 + exp(-($vsg - $v_cd) / $w_cd))}]
    }
}

proc fit::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# SMALL-SIGNAL CAPACITANCE
# A node driven by a 1 A ac current source: its impedance is v, so the
# admittance is 1 / v and the capacitance its imaginary part over omega.
proc fit::admittance_cap {frequency real imaginary} {
    set magnitude [expr {$real * $real + $imaginary * $imaginary}]
    if {$magnitude == 0.0 || $frequency <= 0.0} {
        error "fit: no impedance at $frequency Hz"
    }
    return [expr {-$imaginary / $magnitude / (2.0 * acos(-1) * $frequency)}]
}

# NET CAPACITANCE FROM A NETLIST
# Sum of every capacitor that has a terminal on one of the nets, coupling
# capacitors counted as grounded. Continuation lines are joined first.
proc fit::net_caps {text nets} {
    set totals {}
    foreach net $nets {
        dict set totals $net 0.0
    }
    set joined [regsub -all {\n\+} $text " "]
    foreach line [split $joined "\n"] {
        if {![regexp -nocase {^\s*c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            continue
        }
        set farads [spice_number $value]
        foreach net [lsort -unique [list $a $b]] {
            if {[dict exists $totals $net]} {
                dict set totals $net [expr {[dict get $totals $net] + $farads}]
            }
        }
    }
    return $totals
}

proc fit::spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> mantissa suffix]} {
        error "fit: '$text' is not a SPICE number"
    }
    set factor 1.0
    if {$suffix ne ""} {
        set factor [dict get $scale [string tolower $suffix]]
    }
    return [expr {$mantissa * $factor}]
}
