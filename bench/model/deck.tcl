namespace eval deck {
    variable tail_params {I_TAIL C_CSN}
    variable cell_params {
        I_S1 N1 VT1 LAMBDA1 V_SREF I_S2 N2 VT2 C_D_DEP C_D_INV V_CD W_CD I_B
        I_K I_BMAX C_TC I_SC N_C VT_C V_PIN
        I_TH TAU_RISE TAU_FALL
    }
    variable channel_params {C_DX C_S C_G}
}

proc deck::channels {} {
    return {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
}

proc deck::read_text {path} {
    if {![file readable $path]} {
        error "deck: no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# NAME VALUE FILES
proc deck::read_pairs {path names} {
    set pairs {}
    set row 0
    foreach line [split [string trim [read_text $path]] "\n"] {
        incr row
        if {[llength $line] != 2} {
            error "deck: $path line $row is not a name and a value"
        }
        lassign $line name value
        if {![string is double -strict $value]} {
            error "deck: $path line $row: '$value' is not a number"
        }
        dict set pairs $name $value
    }
    foreach name $names {
        if {![dict exists $pairs $name]} {
            error "deck: $path lacks $name"
        }
    }
    return $pairs
}

# Shared parameters as NAME value, those of one channel as NAME.k value.
proc deck::write_params {path params cells} {
    set lines {}
    dict for {name value} $params {
        lappend lines "$name $value"
    }
    dict for {k values} $cells {
        dict for {name value} $values {
            lappend lines "$name.$k $value"
        }
    }
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

proc deck::read_params {path} {
    variable tail_params
    variable cell_params
    variable channel_params
    set names [concat $tail_params $cell_params]
    foreach k [channels] {
        foreach name $channel_params {
            lappend names $name.$k
        }
    }
    set pairs [read_pairs $path $names]
    set params {}
    set cells {}
    dict for {name value} $pairs {
        if {[regexp {^(\w+)\.(\d+)$} $name -> base k]} {
            dict set cells $k $base $value
        } else {
            dict set params $name $value
        }
    }
    return [list $params $cells]
}

# MODEL DECK
# stimulus defines t_stop, the pd source pdsrc and a current source into
# isetK for every channel, as bench/typeout.tcl types them out.
proc deck::model {osdi vdd params cells stimulus title {saves ""}} {
    variable tail_params
    variable cell_params
    set lines [list $title "" ".control" "pre_osdi $osdi" ".endc" "" ".param vdd=$vdd" $stimulus ""]
    lappend lines "Vdda vdda 0 {vdd}" "Vstim vstim 0 {vdd}" "Rpd pdsrc pd 1k" ""
    lappend lines "Ntail vdda 0 csn pd tail" \
        ".model tail wta16_tail [join [lmap name $tail_params {string cat $name = [dict get $params $name]}]]"
    set shared [join [lmap name $cell_params {string cat $name = [dict get $params $name]}]]
    foreach k [channels] {
        set own [join [lmap {name value} [dict get $cells $k] {string cat $name = $value}]]
        lappend lines "N$k vdda 0 csn d$k s$k iset$k pd win$k cell$k" \
            ".model cell$k wta16_cell $shared $own"
    }
    if {$saves eq ""} {
        set saves "[join [lmap k [channels] {string cat "v(win$k)"}]] v(d2) v(d5) v(d10) v(csn)"
    }
    lappend lines "" ".tran 20n {t_stop}" "" ".control" "set wr_singlescale" "set wr_vecnames" \
        "run" "wrdata outputs.dat $saves" ".endc" ".end"
    return [join $lines "\n"]
}

# TRANSISTOR DECK
# The macro testbench itself, with the corner's header and netlist after its
# title line and its includes made absolute.
proc deck::transistor {path header netlist} {
    set folder [file dirname [file normalize $path]]
    set lines [split [read_text $path] "\n"]
    set out [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> file]} {
            set line ".include [file normalize [file join $folder $file]]"
        }
        lappend out $line
    }
    return [join $out "\n"]
}

# CHANNELS OF THE POINT RUN
proc deck::point_channels {winner lead rest} {
    set lines [list "* STIMULUS"]
    foreach k [channels] {
        lappend lines "Iset$k 0 iset$k [expr {$k == $winner ? $lead : $rest}]n"
    }
    lappend lines "" "* DETECTORS, ROW AMPLIFIERS AND AMMETERS ON D"
    foreach k [channels] {
        lappend lines "xdet$k in$k vssa iset$k detector" \
            "xrow$k vssa in$k dr$k vcg nib wta_rowamp" \
            "Vdm$k dr$k d$k 0" \
            "Cwd$k d$k vssa 5f"
    }
    lappend lines "" "* OUTPUT STAGES WITH AMMETERS ON O"
    foreach k [channels] {
        lappend lines "Vo$k o$k os$k 0" \
            "xout$k vdda vssa os$k win$k pstarve pd pdb wta_out" \
            "Cwin$k win$k vssa 10f"
    }
    return [join $lines "\n"]
}
