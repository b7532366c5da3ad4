#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here phases.tcl]

proc pwl {times levels} {
    set points {}
    set previous ""
    foreach t $times level $levels {
        if {$previous eq ""} {
            lappend points 0 $level
        } elseif {$level != $previous} {
            lappend points ${t}u $previous [expr {$t + $::phases::edge_us}]u $level
        }
        set previous $level
    }
    return "pwl([join $points { }])"
}

# The hysteresis sweep drives channel 10's set current and the code bits from
# one swept voltage, the travel. At 0 V every source is off, so the transient
# is unchanged.
proc sweep_sources {} {
    set current {0 0}
    set bit0 {0 0}
    set bit1 {0 0}
    set base [lindex [dict get [lindex $::phases::schedule(hysteresis) 0] in] 10]
    foreach segment $::phases::sweep {
        set code [dict get $segment code]
        foreach {travel level} [dict get $segment knots] {
            lappend current $travel [expr {$level - $base}]
        }
        set on [lindex [dict get $segment knots] 0]
        set off [dict get $segment end]
        lappend bit0 $on [expr {$code & 1}] $off [expr {$code & 1}]
        lappend bit1 $on [expr {$code >> 1 & 1}] $off [expr {$code >> 1 & 1}]
    }
    set points [lmap {x y} $current {format "%.6g, %.6gn" $x $y}]
    return [list \
        "* hysteresis sweep: V(sweep) is the travel" \
        ".csparam sweep_end=[format %.6g [dict get [lindex $::phases::sweep end] end]]" \
        ".csparam sweep_step=$::phases::sweep_step" \
        "Vsweep sweep 0 0" \
        "Bsweep vstim iset10 I=pwl(v(sweep), [join $points {, }])" \
        "Bsweep0 0 hyst0 I=vdd/1k*pwl(v(sweep), [join [lmap {x y} $bit0 {format "%.6g, %g" $x $y}] {, }])" \
        "Bsweep1 0 hyst1 I=vdd/1k*pwl(v(sweep), [join [lmap {x y} $bit1 {format "%.6g, %g" $x $y}] {, }])"]
}

# SUPPLY RAMPS
# The testbench runs once with t_ramp and again with second_ramp, and every
# phase after the first moves with the ramp, so the inputs must stay put.
proc ramp_params {name schedule} {
    set ramps $phases::ramps($name)
    if {[llength $ramps] != 2} {
        error "typeout: $name needs two ramps, one for each run"
    }
    set first [lindex $schedule 0]
    foreach phase [lrange $schedule 1 end] {
        foreach key {pd in hyst imax} {
            if {[dict get $phase $key] ne [dict get $first $key]} {
                error "typeout: $name changes $key after its first phase"
            }
        }
    }
    return [list \
        ".param t_ramp=[lindex $ramps 0]u" \
        ".param t_stop={t_ramp + [dict get [lindex $schedule end] start]u}" \
        ".csparam second_ramp=[lindex $ramps 1]e-6"]
}

file mkdir [file join $here stim]
foreach name [lsort [array names phases::schedule]] {
    set schedule $phases::schedule($name)
    set times {}
    foreach phase $schedule {
        lappend times [dict get $phase start]
    }

    set lines [list "* Stimulus of the $name testbench, typed out by bench/typeout.tcl from bench/phases.tcl" ""]
    if {[info exists phases::ramps($name)]} {
        lappend lines {*}[ramp_params $name $schedule]
    } else {
        lappend lines ".param t_stop=[lindex $times end]u"
    }
    set pd_levels {}
    foreach phase $schedule {
        lappend pd_levels [expr {[dict get $phase pd] ? "{vdd}" : 0}]
    }
    lappend lines "Vpdsrc pdsrc 0 [pwl $times $pd_levels]"
    for {set channel 0} {$channel < 16} {incr channel} {
        set levels {}
        foreach phase $schedule {
            lappend levels [lindex [dict get $phase in] $channel]n
        }
        lappend lines "Iset$channel vstim iset$channel [pwl $times $levels]"
    }
    foreach bit {0 1} {
        set levels {}
        foreach phase $schedule {
            lappend levels [expr {[dict get $phase hyst] >> $bit & 1 ? "{vdd}" : 0}]
        }
        lappend lines "Vhyst${bit}src hyst${bit}src 0 [pwl $times $levels]"
    }
    set levels {}
    foreach phase $schedule {
        lappend levels [dict get $phase imax]
    }
    if {"pin" ni $levels} {
        lappend lines "Vimax imax 0 [pwl $times $levels]"
    }
    if {$name eq "hysteresis"} {
        lappend lines {*}[sweep_sources]
    }
    set channel [open [file join $here stim $name.spice] w]
    puts $channel [join $lines "\n"]
    close $channel
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

proc series {prefix} {
    set names {}
    for {set channel 0} {$channel < 16} {incr channel} {
        lappend names $prefix$channel
    }
    return [join $names " "]
}

# FRAME
# frame.spice holds the supplies at their level from the start, and
# frame_ramped.spice raises them from 0 V over t_ramp, with the reference
# taken from vdda and the reset pin tied to vccd.
set device "W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
set supplies(frame) [list "* supplies and reference" \
    "Vdda vdda 0 {vdd}" \
    "Vccd vccd 0 {vccd}" \
    "Vstim vstim 0 {vdd}" \
    "Iref vstim iref 100n" \
    "Rpd pdsrc pd 1k" "" \
    "* reset, released at 1 us" \
    "Vrst rstsrc 0 pwl(0 0 1u 0 1.01u {vccd})" \
    "Rrst rstsrc rst_n 1k" ""]
set supplies(frame_ramped) [list "* supplies from 0 V" \
    "Vdda vdda 0 pwl(0 0 {t_ramp} {vdd})" \
    "Vccd vccd 0 pwl(0 0 {t_ramp} {vccd})" \
    "Vstim vstim 0 {vdd}" \
    "Rpd pdsrc pd 1k" "" \
    "* reference mirrored twice, so iref never rises above vdda" \
    "Iref0 vstim refn 100n" \
    "XMrefn refn refn 0 0 sky130_fd_pr__nfet_01v8 $device" \
    "XMrefs refp refn 0 0 sky130_fd_pr__nfet_01v8 $device" \
    "XMrefd refp refp vdda vdda sky130_fd_pr__pfet_01v8 $device" \
    "XMrefo iref refp vdda vdda sky130_fd_pr__pfet_01v8 $device" "" \
    "* reset tied to vccd" \
    "Rrst vccd rst_n 1k" ""]

proc write_frame {name supplies} {
    set lines [list "* Frame of the macro testbenches, typed out by bench/typeout.tcl" ""]
    lappend lines {*}$supplies \
        "* modes: hysteresis from the stimulus, the cascade output from casc" \
        ".param casc=0" \
        "Rhyst0 hyst0src hyst0 1k" \
        "Rhyst1 hyst1src hyst1 1k" \
        "Vcasc cascsrc 0 {casc ? vdd : 0}" \
        "Rcasc cascsrc casc_en 1k" "" \
        "* macro" \
        "xdut vdda 0 vccd 0 iref pd rst_n rst_logic_n vlogic [series in] [series win] idx0 idx1 idx2 idx3 valid hyst0 hyst1 casc_en imax wta16" "" \
        "* logic input and wiring on every output"
    for {set channel 0} {$channel < 16} {incr channel} {
        lappend lines "Cwin$channel win$channel 0 10f"
    }
    foreach pin {idx0 idx1 idx2 idx3 valid} {
        lappend lines "C$pin $pin 0 10f"
    }
    lappend lines "Cwrst rst_logic_n 0 30f \$ reset tree of the logic"
    lappend lines "" "* detectors"
    for {set channel 0} {$channel < 16} {incr channel} {
        lappend lines "xdet$channel in$channel 0 iset$channel detector w={det_w} l={det_l}"
    }
    write_lines [file join $::here lib $name.spice] $lines
}

foreach frame {frame frame_ramped} {
    write_frame $frame $supplies($frame)
}

# READOUT
set settle_count 16
set bits {}
for {set bit 5} {$bit >= 0} {incr bit -1} {
    lappend bits [expr {($settle_count >> $bit) & 1 ? "high" : "low"}]
}
set win_high_first {}
set digital_high_first {}
for {set channel 15} {$channel >= 0} {incr channel -1} {
    lappend win_high_first win$channel
    lappend digital_high_first win${channel}_d
}
# The clock is digital: an analog clock's edges through the clock tree's
# buffers cost ngspice about 28 time points each, so that the function
# testbench's 525 us took about 30 minutes with other testbenches beside it.
# The tree's charge is drawn from the rail as its average, C V f, which
# follows the rail down in power-down; the rail's drop under the tree's edges
# is the logic supply's own row (bench/logic_rail.sp).
set lines [list "* Readout logic in co-simulation, typed out by bench/typeout.tcl" \
    "* 1 MHz clock, settle count $settle_count; reset from the macro's held reset, drivers and clock load on its switched rail" ""]
lappend lines "* digital clock, rising at 0.5 us and every 1 us after" \
    "aclock high clk_d clock_osc" \
    ".model clock_osc d_osc(cntl_array=\[0 10\] freq_array=\[1meg 1meg\] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)" \
    "Vhigh high 0 {vccd}" \
    "Vlow low 0 0" "" \
    "* settle count, win\[15:0\], pd, rst_n" \
    "aread_in \[$bits $win_high_first pd rst_logic_n\] \[s5_d s4_d s3_d s2_d s1_d s0_d $digital_high_first pd_d rst_n_d\] read_adc" \
    "aread \[s5_d s4_d s3_d s2_d s1_d s0_d $digital_high_first pd_d rst_n_d clk_d\] \[valid_d idx3_d idx2_d idx1_d idx0_d\] readout" \
    "aread_out \[valid_d idx3_d idx2_d idx1_d idx0_d\] \[valid_a idx3_a idx2_a idx1_a idx0_a\] read_dac" \
    ".model read_adc adc_bridge in_low={vccd/2} in_high={vccd/2}" \
    ".model read_dac dac_bridge out_low=0 out_high={vccd} t_rise=1n t_fall=1n" \
    ".model readout d_cosim simulation=\"\$ROOT/build/cosim/readout.so\"" "" \
    "* output drivers and clock load"
foreach pin {valid idx3 idx2 idx1 idx0} {
    lappend lines "xdrive_$pin ${pin}_a $pin vlogic 0 logic_buffer"
}
lappend lines "* the clock tree, 0.5 pF switched once a period (bench/lib/logic_cells.spice), as its average current" \
    "Bclock vlogic 0 i=0.5p * 1meg * max(v(vlogic), 0)"
write_lines [file join $here lib readout.spice] $lines
