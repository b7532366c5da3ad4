namespace eval phases {
    variable edge_us 0.1
    variable schedule
    variable ramps
}

# SCENES
proc phases::scene {rest args} {
    set currents [lrepeat 16 $rest]
    foreach {channel value} $args {
        lset currents $channel $value
    }
    return $currents
}

# A phase runs from start (us) until the next one begins, and the last entry only
# marks the end of the run. Currents are in nA. expect is the channel that must
# win by the phase's end, "none" where no output may be asserted, or "any" where
# the outcome is only reported. The hysteresis code and the level at which
# imax is held may follow as pairs (hyst 3 imax 0.25); imax "pin" leaves imax
# to the deck.
proc phases::phase {start pd currents expect {name ""} args} {
    set phase [dict create start $start pd $pd in $currents expect $expect name $name hyst 0 imax 0.1]
    foreach {key value} $args {
        if {![dict exists $phase $key] || $key in {start pd in expect name}} {
            error "phases: no mode $key"
        }
        dict set phase $key $value
    }
    return $phase
}

# RESOLUTION
# A 2% and a 0.5% lead, each on an edge and a middle channel, every case
# woken from power-down.
set phases::schedule(resolution) [list \
    [phases::phase 0   1 [phases::scene 200 0 204] any] \
    [phases::phase 5   0 [phases::scene 200 0 204] 0 edge_2pct] \
    [phases::phase 45  1 [phases::scene 200 7 204] any] \
    [phases::phase 50  0 [phases::scene 200 7 204] 7 middle_2pct] \
    [phases::phase 90  1 [phases::scene 200 0 201] any] \
    [phases::phase 95  0 [phases::scene 200 0 201] 0 edge_0p5pct] \
    [phases::phase 195 1 [phases::scene 200 7 201] any] \
    [phases::phase 200 0 [phases::scene 200 7 201] 7 middle_0p5pct] \
    [phases::phase 300 0 [phases::scene 200 7 201] any end]]

# DECISION
# Winner at 220 nA, the rest at 200 nA, then one loser steps to 240 nA. The
# second step is taken by channel 2, whose s and d carry the most wiring in the
# drawn array.
set phases::schedule(decision) [list \
    [phases::phase 0   1 [phases::scene 200 5 220] any] \
    [phases::phase 5   0 [phases::scene 200 5 220] 5 settle] \
    [phases::phase 45  0 [phases::scene 200 5 220 10 240] 10 step] \
    [phases::phase 75  0 [phases::scene 200 10 220] 10 rearm] \
    [phases::phase 95  0 [phases::scene 200 10 220 2 240] 2 step_long] \
    [phases::phase 125 0 [phases::scene 200 10 220 2 240] any end]]

# MISMATCH
set phases::schedule(mismatch) [list \
    [phases::phase 0  1 [phases::scene 200 9 220] any] \
    [phases::phase 5  0 [phases::scene 200 9 220] 9 lead_10pct] \
    [phases::phase 50 0 [phases::scene 200 9 220] any end]]

# SUPPLY
set phases::schedule(supply) [list \
    [phases::phase 0  1 [phases::scene 200 3 240] any] \
    [phases::phase 5  0 [phases::scene 200 3 240] 3 active] \
    [phases::phase 60 0 [phases::scene 200 3 240] any end]]

# POWER-DOWN
# The detectors keep pulling, one of them at the top of the input range.
set phases::schedule(powerdown) [list \
    [phases::phase 0  1 [phases::scene 200 0 300] none powered_down] \
    [phases::phase 40 1 [phases::scene 200 0 300] any end]]

# WAKE-UP
# Wake with a 300 nA winner, then two winner changes.
set phases::schedule(wakeup) [list \
    [phases::phase 0   1 [phases::scene 200 12 300] any] \
    [phases::phase 5   0 [phases::scene 200 12 300] 12 wake] \
    [phases::phase 65  0 [phases::scene 200 3 260] 3 first_change] \
    [phases::phase 105 0 [phases::scene 200 7 240] 7 second_change] \
    [phases::phase 145 0 [phases::scene 200 7 240] any end]]

# START-UP
# The supplies rise from 0 V with pd held low throughout and channel 5
# leading. The testbench runs once for each ramp (us), and every phase after
# the first begins that much later, so each run is judged 50 us after its
# supplies reach their level.
set phases::ramps(startup) {1 200}
set phases::schedule(startup) [list \
    [phases::phase 0  0 [phases::scene 200 5 300] 5 power_up] \
    [phases::phase 50 0 [phases::scene 200 5 300] any end]]

# FUNCTION
# Every channel wins in turn, then a 300 nA input, a tie of two leaders and
# a dark scene.
apply {{} {
    set schedule [list \
        [phases::phase 0 1 [phases::scene 200 0 240] any] \
        [phases::phase 5 0 [phases::scene 200 0 240] 0 channel_0]]
    set start 45
    for {set channel 1} {$channel < 16} {incr channel} {
        lappend schedule [phases::phase $start 0 [phases::scene 200 $channel 240] $channel channel_$channel]
        incr start 25
    }
    lappend schedule [phases::phase $start 0 [phases::scene 200 6 300] 6 over_range]
    incr start 25
    lappend schedule [phases::phase $start 0 [phases::scene 200 2 240 13 240] any tie]
    incr start 40
    lappend schedule [phases::phase $start 0 [phases::scene 0] any dark]
    incr start 40
    lappend schedule [phases::phase $start 0 [phases::scene 0] any end]
    set ::phases::schedule(function) $schedule
}}

# CASCADE OUTPUT
# With the cascade output enabled throughout: one winner at five levels over
# a dark scene, imax held at 0.10 V and then at 0.25 V at each, at hysteresis
# codes 0 and 3; then the 2 % resolution cases and the decision steps at code 0.
apply {{} {
    set schedule [list [phases::phase 0 1 [phases::scene 0 6 20] any]]
    set start 5
    foreach code {0 3} {
        foreach level {20 50 100 200 300} {
            set scene [phases::scene 0 6 $level]
            set settle [expr {$level == 20 ? 30 : 12}]
            lappend schedule [phases::phase $start 0 $scene 6 h${code}_${level}_010 hyst $code imax 0.10]
            incr start $settle
            lappend schedule [phases::phase $start 0 $scene 6 h${code}_${level}_025 hyst $code imax 0.25]
            incr start $settle
        }
    }
    foreach {place channel} {edge 0 middle 7} {
        lappend schedule [phases::phase $start 1 [phases::scene 200 $channel 204] any]
        incr start 5
        lappend schedule [phases::phase $start 0 [phases::scene 200 $channel 204] $channel ${place}_2pct]
        incr start 40
    }
    lappend schedule [phases::phase $start 1 [phases::scene 200 5 220] any]
    incr start 5
    lappend schedule [phases::phase $start 0 [phases::scene 200 5 220] 5 settle]
    incr start 40
    lappend schedule [phases::phase $start 0 [phases::scene 200 5 220 10 240] 10 step]
    incr start 30
    lappend schedule [phases::phase $start 0 [phases::scene 200 10 220] 10 rearm]
    incr start 20
    lappend schedule [phases::phase $start 0 [phases::scene 200 10 220 2 240] 2 step_long]
    incr start 30
    lappend schedule [phases::phase $start 0 [phases::scene 200 10 220 2 240] any end]
    set ::phases::schedule(cascade) $schedule
}}

# CASCADE PAIR
# The first macro's winner on channel 6 at 300 and then 100 nA drives a second
# macro's in[0] through imax. The second macro's own stimulus is in its deck.
set phases::schedule(cascade_pair) [list \
    [phases::phase 0   1 [phases::scene 0 6 300] any "" imax pin] \
    [phases::phase 5   0 [phases::scene 0 6 300] 6 p300_below imax pin] \
    [phases::phase 30  0 [phases::scene 0 6 300] 6 p300_above imax pin] \
    [phases::phase 50  0 [phases::scene 0 6 100] 6 p100_below imax pin] \
    [phases::phase 95  0 [phases::scene 0 6 100] 6 p100_above imax pin] \
    [phases::phase 125 0 [phases::scene 0 6 100] any end imax pin]]

# HYSTERESIS
# Channel 5 wins at 200 nA over channel 10 at 190 nA, the rest at 150 nA.
# From the state at the end of the transient, a DC sweep takes channel 10 up
# past channel 5 and back down at each code in turn: from the bottom to the
# top and down to the bottom again, then the next code. Top and bottom lie
# 1.5 times the code's width plus 4 nA from the winner at the pins, which pass
# about 0.95 of the set current, with 2 and 4 nA more to spare. Last comes a
# 300 nA winner at code 3 in the transient.
set phases::schedule(hysteresis) [list \
    [phases::phase 0   1 [phases::scene 150 5 200 10 190] any] \
    [phases::phase 5   0 [phases::scene 150 5 200 10 190] 5 settle] \
    [phases::phase 35  0 [phases::scene 200 5 300] 5 over_range hyst 3] \
    [phases::phase 65  0 [phases::scene 200 5 300] any end hyst 3]]

# The sweep's travel runs at 1 nA of set current a unit inside the band where
# each hand-over is expected (0.6 to 1.4 times the code's width at the pins,
# with 1 to 1.5 nA to spare) and at 5 nA a unit outside it, so its 0.2 steps are
# 0.2 nA where the figure is read and 1 nA elsewhere. knots lists travel and
# set current.
namespace eval phases {
    variable sweep_step 0.2
    variable sweep {}
}
apply {{} {
    set travel 0.0
    foreach code {0 1 2 3} width {0 5 10 20} {
        set reach [expr {1.05 * (1.5 * $width + 4)}]
        set top [expr {200 + $reach + 2}]
        set bottom [expr {200 - $reach - 4}]
        set band_low [expr {max(199.0, 200 + 1.05 * 0.6 * $width - 1)}]
        set band_high [expr {min($top, 200 + 1.05 * 1.4 * $width + 1.5)}]
        # A DC point can land on the balanced state of two equal channels,
        # which is unstable, when the code and a near tie arrive in one step.
        # The code therefore changes only at the bottom.
        set start $travel
        set knots [list [expr {$travel + 0.01}] $bottom]
        set travel [expr {$travel + 0.01 + ($band_low - $bottom) / 5.0}]
        lappend knots $travel $band_low
        set travel [expr {$travel + $band_high - $band_low}]
        lappend knots $travel $band_high
        set travel [expr {$travel + ($top - $band_high) / 5.0}]
        lappend knots $travel $top
        set turn $travel
        set back_high [expr {min(201.0, 200 - 1.05 * 0.6 * $width + 1)}]
        set back_low [expr {max($bottom, 200 - 1.05 * 1.4 * $width - 1.5)}]
        set travel [expr {$travel + ($top - $back_high) / 5.0}]
        lappend knots $travel $back_high
        set travel [expr {$travel + $back_high - $back_low}]
        lappend knots $travel $back_low
        set travel [expr {$travel + ($back_low - $bottom) / 5.0}]
        lappend knots $travel $bottom
        set distinct {}
        foreach {at level} $knots {
            if {![llength $distinct] || $at > [lindex $distinct end-1] + 1e-9} {
                lappend distinct $at $level
            }
        }
        lappend ::phases::sweep [dict create code $code start $start turn $turn end $travel knots $distinct]
        set travel [expr {$travel + $::phases::sweep_step}]
    }
}}

# MODES
# With hysteresis on, a tie and a dark scene each keep one winner. Then the code
# is switched while a challenger sits inside one code's band and outside
# another's, so an output may change only where the band allows it. A phase
# that moves the winner lasts 30 us, because at sf_cold a challenger 6 nA
# outside the band took 19 us to take over, and the 2.4 % lead at code 0 gets
# the resolution testbench's 40 us.
set phases::schedule(modes) [list \
    [phases::phase 0   1 [phases::scene 200 4 240] any "" hyst 3] \
    [phases::phase 5   0 [phases::scene 200 4 240] 4 wake hyst 3] \
    [phases::phase 45  0 [phases::scene 200 2 240 13 240] any tie hyst 3] \
    [phases::phase 75  0 [phases::scene 0] any dark hyst 3] \
    [phases::phase 105 0 [phases::scene 150 9 230 7 200] 9 lead_3 hyst 3] \
    [phases::phase 125 0 [phases::scene 150 9 200 7 214] 9 inside_3 hyst 3] \
    [phases::phase 145 0 [phases::scene 150 9 200 7 214] 7 outside_1 hyst 1] \
    [phases::phase 175 0 [phases::scene 150 9 205 7 200] 7 inside_2 hyst 2] \
    [phases::phase 195 0 [phases::scene 150 9 205 7 200] 9 outside_0 hyst 0] \
    [phases::phase 235 0 [phases::scene 150 9 205 7 236] 7 outside_3 hyst 3] \
    [phases::phase 265 0 [phases::scene 150 9 205 7 236] any end hyst 3]]
