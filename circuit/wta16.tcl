#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]

proc series {prefix {count 16}} {
    set names {}
    for {set channel 0} {$channel < $count} {incr channel} {
        lappend names $prefix$channel
    }
    return [join $names " "]
}

set lines [list "* wta16, typed out by circuit/wta16.tcl" ""]
lappend lines ".subckt wta16 vdda vssa vccd vssd iref pd rst_n rst_logic_n vlogic [series in] [series win] [series index 4] valid" "" \
    "* BIAS" \
    "xbias vdda vssa iref pd pdb nib vcg nk ptail pcas pstarve wta_bias" "" \
    "* ROW AMPLIFIERS"
for {set channel 0} {$channel < 16} {incr channel} {
    lappend lines "xrow$channel vssa in$channel d$channel vcg nib wta_rowamp"
}
lappend lines "" "* ARRAY" \
    "* csn and csg are one net here; the cell-loop testbench opens them apart" \
    "xarray vdda vssa csn csn [series d] [series o] nk ptail pcas pdb wta_array" "" \
    "* OUTPUT STAGES"
for {set channel 0} {$channel < 16} {incr channel} {
    lappend lines "xout$channel vdda vssa o$channel win$channel pstarve pd pdb wta_out"
}

lappend lines "" "* LOGIC SUPPLY" \
    "xsupply vccd vssd pd rst_n vlogic rst_logic_n [series index 4] valid wta_logic_supply"

# WIRING
# Estimated loads of the wires between the drawn array and the blocks that are
# not drawn yet; the array's own wiring comes from its extraction.
lappend lines "" "* WIRING"
for {set channel 0} {$channel < 16} {incr channel} {
    lappend lines "Cwd$channel d$channel vssa 5f \$ estimated, row amplifier to the array"
}
lappend lines \
    "Cwcsn csn vssa 10f \$ estimated, csn to csg outside the array" \
    "Cwnk nk vssa 20f \$ estimated, bias bank to the array" \
    "Cwptail ptail vssa 10f \$ estimated, bias bank to the array" \
    "Cwpcas pcas vssa 10f \$ estimated, bias bank to the array" \
    "Cwpdb pdb vssa 20f \$ estimated, bias bank to the array"
lappend lines "" ".ends wta16"

set channel [open [file join $here wta16.spice] w]
puts $channel [join $lines "\n"]
close $channel
