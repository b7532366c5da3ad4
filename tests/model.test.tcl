source [file join $::root bench model fit.tcl]
source [file join $::root bench model deck.tcl]

# TEST DATA
proc model_test_sweep {params ut} {
    set voltages {}
    set currents {}
    for {set k 0} {$k <= 110} {incr k} {
        set v [expr {0.2 + 0.01 * $k}]
        lappend voltages $v
        lappend currents [fit::ekv_current $params $v $ut]
    }
    return [list $voltages $currents]
}

proc model_test_cap_curve {c_dep c_inv v_cd w_cd {descending 0}} {
    set vsg {}
    set capacitance {}
    for {set k 0} {$k <= 180} {incr k} {
        set v [expr {0.01 * $k}]
        lappend vsg $v
        lappend capacitance [expr {$c_dep + ($c_inv - $c_dep) / (1.0 + exp(-($v - $v_cd) / $w_cd))}]
    }
    if {$descending} {
        return [list [lreverse $vsg] [lreverse $capacitance]]
    }
    return [list $vsg $capacitance]
}

proc model_test_file {text} {
    set path [file join /tmp model_test_[pid].dat]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# EKV FIT
set ut [fit::thermal_voltage 27]
check model_thermal_voltage {fit::thermal_voltage 27} {abs($result - 0.025865) < 1e-5}
lassign [model_test_sweep {30e-9 1.6 0.45} $ut] voltages currents
check model_ekv_known {fit::ekv $voltages $currents $ut 1e-9 1e-6} {
    abs([dict get $result is] / 30e-9 - 1) < 0.03 &&
    abs([dict get $result n] - 1.6) < 0.02 &&
    abs([dict get $result vt] - 0.45) < 0.005}
lassign [model_test_sweep {1.5e-6 1.4 0.3} $ut] voltages currents
check model_ekv_known_wide {fit::ekv $voltages $currents $ut 2e-9 6e-6} {
    abs([dict get $result is] / 1.5e-6 - 1) < 0.03 &&
    abs([dict get $result n] - 1.4) < 0.02 &&
    abs([dict get $result vt] - 0.3) < 0.005}
set negative [lmap i $currents {expr {-$i}}]
check model_ekv_sign_free {fit::ekv $voltages $negative $ut 2e-9 6e-6} {
    abs([dict get $result n] - 1.4) < 0.02}
check_error model_ekv_too_few {fit::ekv {0.1 0.2} {1e-9 2e-9} $ut 1e-9 1e-6}
check_error model_ekv_garbled {fit::ekv [lreplace $voltages 3 3 abc] $currents $ut 2e-9 6e-6}

# OUTPUT CONDUCTANCE
check model_lambda_known {fit::lambda 0.4 [expr {100e-9 * 1.02}] 0.8 [expr {100e-9 * 1.04}]} {
    abs($result - 0.05) < 1e-6}
check_error model_lambda_falling {fit::lambda 0.4 100e-9 0.8 99e-9}
check_error model_lambda_swapped {fit::lambda 0.8 100e-9 0.4 101e-9}

# MOS CAPACITOR
lassign [model_test_cap_curve 26e-15 97e-15 0.6 0.1] vsg capacitance
check model_cap_known {fit::mos_cap $vsg $capacitance} {
    abs([dict get $result c_dep] / 26e-15 - 1) < 0.03 &&
    abs([dict get $result c_inv] / 97e-15 - 1) < 0.03 &&
    abs([dict get $result v_cd] - 0.6) < 0.01 &&
    abs([dict get $result w_cd] / 0.1 - 1) < 0.1}
lassign [model_test_cap_curve 26e-15 97e-15 0.6 0.1 1] vsg capacitance
check model_cap_descending {fit::mos_cap $vsg $capacitance} {
    abs([dict get $result v_cd] - 0.6) < 0.01 && [dict get $result c_inv] > [dict get $result c_dep]}
check model_cap_at {fit::mos_cap_at {c_dep 20e-15 c_inv 100e-15 v_cd 0.5 w_cd 0.05} 0.5} {
    abs($result - 60e-15) < 1e-18}
lassign [model_test_cap_curve 50e-15 50e-15 0.6 0.1] vsg capacitance
check_error model_cap_flat {fit::mos_cap $vsg $capacitance}
check_error model_cap_short {fit::mos_cap {0.1 0.2} {1e-15 2e-15}}

# SMALL-SIGNAL CAPACITANCE
# 100 fF at 1 MHz: Z = -j / (omega C)
set omega [expr {2.0 * acos(-1) * 1e6}]
check model_admittance_known {fit::admittance_cap 1e6 0.0 [expr {-1.0 / ($omega * 100e-15)}]} {
    abs($result / 100e-15 - 1) < 1e-6}
check model_admittance_with_conductance {
    # 10 uS in parallel with 100 fF
    set y_re 10e-6
    set y_im [expr {$omega * 100e-15}]
    set m [expr {$y_re * $y_re + $y_im * $y_im}]
    fit::admittance_cap 1e6 [expr {$y_re / $m}] [expr {-$y_im / $m}]
} {abs($result / 100e-15 - 1) < 1e-6}
check_error model_admittance_zero {fit::admittance_cap 1e6 0.0 0.0}

# NETLIST CAPACITANCE
set netlist "* test\n.subckt a d0 d1\nCw0 d0 vdda 1.5e-15\nCw1 d1 d0 2f\nC2 x0_s\n+ vssa 3e-15\nX1 d0 g s b pfet\nCw3 d1 d1 1f\n.ends"
check model_net_caps {fit::net_caps $netlist {d0 d1 x0_s}} {
    abs([dict get $result d0] - 3.5e-15) < 1e-20 &&
    abs([dict get $result d1] - 3e-15) < 1e-20 &&
    abs([dict get $result x0_s] - 3e-15) < 1e-20}
check model_net_caps_absent {fit::net_caps $netlist {x5_s}} {[dict get $result x5_s] == 0.0}
check model_spice_number {fit::spice_number 2.5meg} {$result == 2.5e6}
check model_spice_number_femto {fit::spice_number 10fF} {abs($result - 1e-14) < 1e-25}
check_error model_spice_number_garbled {fit::spice_number 1.2.3p}
check_error model_net_caps_garbled {fit::net_caps "Cbad d0 0 abc" {d0}}

# NAME VALUE FILES
set path [model_test_file "itail 1.8e-06\ncsn 1.1\n"]
check model_pairs_known {deck::read_pairs $path {itail csn}} {
    [dict get $result itail] == 1.8e-6 && [dict get $result csn] == 1.1}
check_error model_pairs_missing {deck::read_pairs $path {itail dwin}}
set path [model_test_file "itail 1.8e-06\ncsn \$&csn\n"]
check_error model_pairs_garbled {deck::read_pairs $path {itail csn}}
check_error model_pairs_no_file {deck::read_pairs /nonexistent/point.dat {itail}}
file delete $path

# PARAMETER FILE
set params {}
foreach name [concat $deck::tail_params $deck::cell_params] {
    dict set params $name 1.0
}
dict set params I_TAIL 2e-6
set cells {}
foreach k [deck::channels] {
    dict set cells $k C_DX [expr {($k + 1) * 1e-15}]
    dict set cells $k C_S 20e-15
    dict set cells $k C_G 30e-15
}
set path /tmp/model_test_params_[pid].dat
deck::write_params $path $params $cells
check model_params_round_trip {deck::read_params $path} {
    [dict get [lindex $result 0] I_TAIL] == 2e-6 &&
    [dict get [lindex $result 1] 15 C_DX] == 16e-15 &&
    [dict get [lindex $result 1] 0 C_DX] == 1e-15}
set channel [open $path w]
puts $channel "I_TAIL 2e-6"
close $channel
check_error model_params_incomplete {deck::read_params $path}
file delete $path

# TRANSISTOR DECK
check model_transistor_deck {deck::transistor [file join $::root bench decision.sp] /h.spice /n.spice} {
    [string match "*\n.include /h.spice\n.include /n.spice\n*" $result] &&
    [string match "*.include [file join $::root circuit wta16.spice]*" $result] &&
    ![string match "*.include ../*" $result]}
