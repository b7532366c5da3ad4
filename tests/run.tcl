set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0
set missed 0
set known {}
# A case named in tests/misses.txt may fail without failing the run, and is
# printed as a miss.
set misses_file [file join $root tests misses.txt]
if {[file exists $misses_file]} {
    set channel [open $misses_file]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line ne "" && ![string match "#*" $line]} {
            lappend known [lindex $line 0]
        }
    }
    close $channel
}

proc outcome {name ok detail} {
    global passed failed missed known
    if {$ok} {
        incr passed
        puts "pass  $name"
    } elseif {$name in $known} {
        incr missed
        puts "miss  $name ($detail)"
    } else {
        incr failed
        puts "FAIL  $name ($detail)"
    }
}

# check: the script's result must satisfy the condition, with $result bound
proc check {name script condition} {
    if {[catch {uplevel #0 $script} result]} {
        outcome $name 0 "error: $result"
        return
    }
    set ok [uplevel #0 [list apply [list result [list expr $condition]] $result]]
    outcome $name $ok "result $result"
}

# check_error: the script must raise an error
proc check_error {name script} {
    if {[catch {uplevel #0 $script} result]} {
        outcome $name 1 ""
    } else {
        outcome $name 0 "no error, result $result"
    }
}

set ::root $root
foreach test [lsort [glob -directory [file join $root tests] *.test.tcl]] {
    source $test
}

if {$missed} {
    puts "$missed listed misses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
