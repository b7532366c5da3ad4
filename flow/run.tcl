lassign $argv folder cores
if {$folder eq ""} {
    puts stderr "usage: tclsh flow/run.tcl FOLDER ?CORES?"
    exit 2
}
if {$cores eq ""} { set cores 2 }
if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
    puts stderr "flow: FLOW_HOME does not hold ORFS"
    exit 1
}

set config [file normalize [file join [file dirname [info script]] config.mk]]
set folder [file normalize $folder]
if {[string first [file normalize $env(FLOW_HOME)] $folder] == 0} {
    puts stderr "flow: $folder lies inside FLOW_HOME"
    exit 1
}

# FRESH RUN
# make would reuse the results of an earlier run, so every stage is cleared.
foreach stage {logs objects reports results} {
    file delete -force [file join $folder $stage]
}
file mkdir $folder
cd $folder

set start [clock milliseconds]
set status [catch {
    exec make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
        WORK_HOME=$folder NUM_CORES=$cores finish > [file join $folder flow.log] 2>@1
} message]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

set channel [open [file join $folder run_time.txt] w]
puts $channel [format "%.1f" $seconds]
close $channel

if {$status} {
    puts stderr "flow: ORFS stopped after [format %.0f $seconds] s, see [file join $folder flow.log]"
    exit 1
}
puts "flow: finished in [format %.0f $seconds] s"
