set model_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $model_dir]]
source [file join $model_dir fit.tcl]
source [file join $model_dir deck.tcl]
source [file join $root bench post macro.tcl]

set winner 5
set loser 0

# GEOMETRY OF THE CELL
# Tc's gate charge scales from the inverted C_D by gate area (W=6 L=0.5
# against W=2.8 L=4.5). The booster capacitor is the cell's 4 x 4 um MIM.
set tc_area [expr {6.0 * 0.5}]
set cd_area [expr {2.8 * 4.5}]
set booster_cap 35e-15

# RUN ONE DECK
proc simulate {folder name text} {
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set log [file join $folder $name.log]
    set start [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $start
    if {$failed} {
        error "model: ngspice failed on $name.sp ($message), see $log"
    }
    set channel [open $log]
    set output [read $channel]
    close $channel
    foreach pattern {{*Error*} {*error:*} {*not found*} {*Simulation interrupted*}} {
        if {[string match -nocase $pattern $output]} {
            error "model: $name.sp reported an error, see $log"
        }
    }
}

proc fill {template mapping} {
    set channel [open [file join $::model_dir $template]]
    set text [read $channel]
    close $channel
    set text [string map $mapping $text]
    if {[regexp {@[A-Z_]+@} $text placeholder]} {
        error "model: $template leaves $placeholder unfilled"
    }
    return $text
}

proc column {table name} {
    return [macro::column $table $name]
}

# Figures of macro::decision go to a dict rather than to the log.
proc decision_of {folder vdd} {
    set ::collected {}
    rename ::measure::figure ::measure::figure_printed
    proc ::measure::figure {name value {format %.4g}} {
        dict set ::collected $name $value
    }
    set failed [catch {macro::decision [measure::read_table [file join $folder outputs.dat]] $vdd} message]
    rename ::measure::figure {}
    rename ::measure::figure_printed ::measure::figure
    if {$failed} {
        error "model: decision in $folder: $message"
    }
    return [dict get $::collected t_decision_us]
}

proc main {} {
    global env root winner loser
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "model: $name is not set"
        }
    }
    set dir $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    set ut [fit::thermal_voltage $env(SIGNOFF_TEMP)]
    set channel [open $env(SIGNOFF_NETLIST)]
    set netlist [read $channel]
    close $channel
    set common [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root]

    # ARRAY AT THE WINNER'S POINT
    # The extracted array is flat, with s of channel k named xk_s; the
    # schematic keeps it inside the cell.
    if {[regexp "\\sx${winner}_s\\s" $netlist]} {
        set swin xarr.x${winner}_s
        set slose xarr.x${loser}_s
    } else {
        set swin xarr.x${winner}.s
        set slose xarr.x${loser}.s
    }
    set block [file join $dir block]
    simulate $block point [fill point.sp [concat $common [list \
        @WINNER@ $winner @LOSER@ $loser @SWIN@ $swin @SLOSE@ $slose \
        @F_CSN@ 30meg @F_WIN@ 30meg @F_LOSE@ 3meg \
        @CHANNELS@ [deck::point_channels $winner 220 200] \
        @TAILSUM@ [join [lmap k [deck::channels] {string cat "i(Vo$k)"}] +] \
        @DSUM@ [join [lmap k [deck::channels] {string cat "i(Vdm$k)"}] +]]]]
    set point [deck::read_pairs [file join $block point.dat] {
        itail ik csn_tran dwin_tran dlose_tran swin_tran slose_tran idwin idlose iinlose pin_win
        csn_op dwin_op dlose_op csn_re csn_im dwin_re dwin_im dlose_re dlose_im}]
    dict with point {}
    if {$dlose_tran - $dwin_tran < 0.1} {
        error "model: channel $winner did not win in the point run (d $dwin_tran V, loser $dlose_tran V)"
    }
    set offset [expr {max(abs($dwin_op - $dwin_tran), abs($csn_op - $csn_tran))}]
    if {$offset > 0.01} {
        error "model: the operating point lies [format %.1f [expr {$offset * 1e3}]] mV from the transient's end"
    }

    # DEVICES
    simulate $block devices [fill devices.sp [concat $common [list \
        @CSN@ $csn_tran @VSG1@ [expr {$vdd - $csn_tran}] \
        @VSDC@ [expr {$vdd - $swin_tran}] @DWIN@ $dwin_tran]]]
    set table [measure::read_table [file join $block t1_sweep.dat]]
    set t1 [fit::ekv [column $table v-sweep] [column $table i1] $ut 1e-9 1e-6]
    set table [measure::read_table [file join $block t1_output.dat]]
    lassign [column $table i1] i_low i_high
    set lambda1 [fit::lambda 0.4 $i_low 0.8 $i_high]
    set table [measure::read_table [file join $block t2_sweep.dat]]
    set t2 [fit::ekv [column $table v-sweep] [column $table i2] $ut 2e-9 6e-6]
    set table [measure::read_table [file join $block tc_sweep.dat]]
    set tc [fit::ekv [column $table v-sweep] [column $table ic] $ut 2e-9 2e-6]
    set table [measure::read_table [file join $block cd_ramp.dat]]
    set slope [expr {$vdd / 20e-6}]
    set vsg {}
    set capacitance {}
    foreach t [column $table time] v [column $table vsg] i [column $table icd] {
        if {$t > 0.2e-6 && $t < 19.8e-6} {
            lappend vsg $v
            lappend capacitance [expr {abs($i) / $slope}]
        }
    }
    set cd [fit::mos_cap $vsg $capacitance]

    # OUTPUT STAGE
    set itail_nominal [expr {abs($itail)}]
    simulate $block out [fill out.sp [concat $common [list @ITAIL@ $itail_nominal]]]
    set out [deck::read_pairs [file join $block out.dat] {trise tfall ithr}]
    set tau_rise [expr {([dict get $out trise] - 40e-6) / log(2.0)}]
    set tau_fall [expr {([dict get $out tfall] - 60e-6) / log(2.0)}]

    # CAPACITANCES
    # The winner's d, with Tc saturated, gives C_D and the fixed load on d. A
    # loser's Tc is fully on, so its d also carries s.
    set c_csn [fit::admittance_cap 30e6 $csn_re $csn_im]
    set c_win [fit::admittance_cap 30e6 $dwin_re $dwin_im]
    set c_lose [fit::admittance_cap 3e6 $dlose_re $dlose_im]
    set nets {}
    foreach k [deck::channels] {
        lappend nets d$k x${k}_s g$k
    }
    set wires [fit::net_caps $netlist $nets]
    set c_dx_win [expr {$c_win - [fit::mos_cap_at $cd [expr {$vdd - $dwin_op}]]}]
    set c_dx_lose [expr {$c_dx_win + [dict get $wires d$loser] - [dict get $wires d$winner]}]
    set c_s_lose [expr {$c_lose - [fit::mos_cap_at $cd [expr {$vdd - $dlose_op}]] - $c_dx_lose}]
    if {$c_dx_win <= 0.0 || $c_s_lose <= 0.0} {
        error "model: the d admittances leave no positive load (C_DX [expr {$c_dx_win * 1e15}] fF, C_S [expr {$c_s_lose * 1e15}] fF)"
    }
    set cells {}
    foreach k [deck::channels] {
        dict set cells $k C_DX [expr {$c_dx_win + [dict get $wires d$k] - [dict get $wires d$winner]}]
        dict set cells $k C_S [expr {$c_s_lose + [dict get $wires x${k}_s] - [dict get $wires x${loser}_s]}]
        dict set cells $k C_G [expr {$::booster_cap + [dict get $wires g$k]}]
    }

    # The winner's booster holds s a fixed step above csn. The ammeter on a
    # loser's d carries its input and I_B.
    set v_sref [expr {$swin_tran - $csn_tran}]
    set c_tc [expr {[dict get $cd c_inv] * $::tc_area / $::cd_area}]
    if {$ik <= 0.0} {
        error "model: no I_K in the array's supply ($ik A)"
    }
    set i_b [expr {abs($idlose) - abs($iinlose)}]
    if {$i_b <= 0.0} {
        error "model: no keep-alive current on d$loser ($idlose A against $iinlose A in)"
    }

    set params [dict create \
        I_TAIL $itail_nominal C_CSN $c_csn \
        I_S1 [dict get $t1 is] N1 [dict get $t1 n] VT1 [dict get $t1 vt] LAMBDA1 $lambda1 \
        I_S2 [dict get $t2 is] N2 [dict get $t2 n] VT2 [dict get $t2 vt] \
        C_D_DEP [dict get $cd c_dep] C_D_INV [dict get $cd c_inv] \
        V_CD [dict get $cd v_cd] W_CD [dict get $cd w_cd] \
        V_SREF $v_sref I_B $i_b I_K $ik I_BMAX [expr {$itail_nominal / 2.0}] C_TC $c_tc V_PIN $pin_win \
        I_SC [dict get $tc is] N_C [dict get $tc n] VT_C [dict get $tc vt] \
        I_TH [dict get $out ithr] TAU_RISE $tau_rise TAU_FALL $tau_fall]
    deck::write_params [file join $dir params.dat] $params $cells

    # MODEL
    set folder [file join $dir model]
    file mkdir $folder
    set osdi [file join $folder wta16.osdi]
    if {[catch {exec openvaf [file join $root model wta16.va] -o $osdi 2>@1} message]} {
        error "model: OpenVAF failed: $message"
    }
    set stimulus [file join $root bench stim decision.spice]
    simulate $folder decision [deck::model $osdi $vdd $params $cells [deck::read_text $stimulus] \
        "* model of wta16, decision stimulus"]
    set t_model [decision_of $folder $vdd]

    # TRANSISTORS
    set folder [file join $dir transistor]
    simulate $folder decision [deck::transistor [file join $root bench decision.sp] \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    set t_transistor [decision_of $folder $vdd]

    # FIGURES
    measure::figure t_decision_us $t_model
    measure::figure t_decision_transistor_us $t_transistor
    measure::figure decision_error_pct [expr {100.0 * abs($t_model - $t_transistor) / $t_transistor}]
    measure::figure i_tail_ua [expr {$itail_nominal * 1e6}]
    measure::figure c_csn_ff [expr {$c_csn * 1e15}]
    measure::figure i_s1_na [expr {[dict get $t1 is] * 1e9}]
    measure::figure n1 [dict get $t1 n]
    measure::figure vt1_v [dict get $t1 vt]
    measure::figure t1_fit_rms_pct [dict get $t1 rms_pct]
    measure::figure lambda1_per_v $lambda1
    measure::figure i_s2_na [expr {[dict get $t2 is] * 1e9}]
    measure::figure n2 [dict get $t2 n]
    measure::figure vt2_v [dict get $t2 vt]
    measure::figure t2_fit_rms_pct [dict get $t2 rms_pct]
    measure::figure i_sc_na [expr {[dict get $tc is] * 1e9}]
    measure::figure n_c [dict get $tc n]
    measure::figure vt_c_v [dict get $tc vt]
    measure::figure tc_fit_rms_pct [dict get $tc rms_pct]
    measure::figure c_tc_ff [expr {$c_tc * 1e15}]
    measure::figure i_k_na [expr {$ik * 1e9}]
    measure::figure v_pin_v $pin_win
    measure::figure c_d_dep_ff [expr {[dict get $cd c_dep] * 1e15}]
    measure::figure c_d_inv_ff [expr {[dict get $cd c_inv] * 1e15}]
    measure::figure v_cd_v [dict get $cd v_cd]
    measure::figure w_cd_mv [expr {[dict get $cd w_cd] * 1e3}]
    measure::figure c_dx_winner_ff [expr {$c_dx_win * 1e15}]
    measure::figure c_s_loser_ff [expr {$c_s_lose * 1e15}]
    measure::figure v_sref_v $v_sref
    measure::figure i_b_na [expr {$i_b * 1e9}]
    measure::figure i_th_ua [expr {[dict get $out ithr] * 1e6}]
    measure::figure tau_rise_ns [expr {$tau_rise * 1e9}]
    measure::figure tau_fall_ns [expr {$tau_fall * 1e9}]
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
