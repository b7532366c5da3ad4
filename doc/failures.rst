Design failures
===============

Each entry is something that did not work on the way, with its cause and the
fix. Outside the Layout section, every figure comes from the schematic, from
the block and macro testbenches run one corner at a time with ``signoff sim``
(bias, out, array, booster_loop, cell_loop, resolution, decision), or from
plain ngspice on scratch copies of those decks while the design was changing.
They describe the circuit as it was at that step and are not rerun by CI.

Output stage
------------

Threshold spread over corners
   A diode of W=96 with a mirror of W=2 (both L=0.5) switched at 0.66 to 0.76
   of I_TAIL across tt, sf_cold and fs_hot. The narrow mirror device sits in
   another part of the kit's width-dependent corner shift than the wide
   diode. Matching with ``nf`` fingers changed the model bin and made it
   worse, and W=4 L=1 nf=2 stops the model with a negative Dsub. A diode of
   W=192 with a mirror of W=4.2 brings the threshold to 0.59 to 0.61.

Pass device on the decision node
   An nfet with its gate at vdda was tried to shorten the swing of the
   decision node x. It held x one threshold below vdda, which left the
   restoring inverter's pfet half on, and a losing stage drew 21 nA to
   1.2 uA at fs_hot. It was removed.

Restoring inverter leakage
   With the pfet at L=0.15 a stage leaked 3.3 nA at fs_hot in power-down, so
   sixteen stages alone came near the power-down limit. L=0.35 brings it to
   13 pA.

lvt stand-in for T2 in the testbench
   An lvt pfet mirror feeding o leaked 0.87 uA at fs_hot with no gate drive,
   enough to assert win with no input. The testbench uses a regular-VT
   mirror. The same leakage means a losing T2 must be held well off, with its
   d far above csn.

Early switching times were a testbench artefact
   With one gate on the pstarve line, the current source's gate-drain
   capacitance pulled the line 24 mV and made the first switching edge look
   fast. The testbench now loads the line with fifteen more stages and waits
   for it to settle.

Measure lines taken as figures
   Every ``meas`` result is printed as ``name = value`` and was read as a
   figure. The testbenches send measure output to a file of their own.

Bias bank
---------

Narrow reference units do not scale
   A first cut built its references from W=0.5 and W=2 devices and gave a
   1.63 uA tail, 54 nA per starve unit and 6.9 nA of I_B. In the kit's binned
   models the current per um of width depends strongly on W (a pfet_01v8 of
   L=4 carries about three times more per um at W=1 than at W=4). Every
   reference now uses the receiving unit's own W and L, repeated or stacked
   in series.

Minimum-length pfet leakage
   The pdb inverter with its pfet at L=0.15 drew 20 nA in power-down at
   fs_hot. Every pfet in the block is now at L of 0.35 um or more.

Bias lines too slow to wake
   From their own references the lines took 9 to more than 24 us to settle
   after pd fell, because nib alone carries about 2 pF. A wake-up boost now
   drives each line from long-nfet currents for about 1 us and catches it on
   a diode clamp near its final value.

Boost overshoot and release kick
   Unclamped pull-ups sent nib to 1.04 V and ptail 0.8 V past their final
   values. Clamps switched at their source or drain then dumped channel
   charge into nk (25 mV) and disturbed every line. The clamps are diodes
   joined through transmission gates of W=2, and the drives are long nfets
   with static gates, whose current varies about 5 % over the corners where
   long pfets varied 2.7 times.

Slow CG replica
   At 25 nA the vcg replica had a 1.5 us time constant. It now runs at 50 nA
   through four CG devices in series, which sit at the density of one CG at
   200 nA.

Long series nfets at ss
   Two W=0.42 L=20 nfets in series failed the operating point at ss. They
   are W=0.5.

Switched gates on long stacks
   Swinging the gates of long series stacks pushed inner nodes below vssa,
   and the recovery drew about 1 nA for 20 us. The gates sit on vdda and the
   stack is switched at its top by a small device.

Timer capacitor
   290 fF gave a 0.34 us boost that left nib short of its level (6 us to
   settle at fs_hot), and 880 fF slowed every line. 450 fF is used.

Supply ringing in the testbench
   Trapezoidal integration rang the supply current by 1.2 uA from point to
   point. The bias testbench integrates with gear, and the averages agree.

Power-up with pd held low
   With vdda and vccd ramped from 0 V in 1 us or in 200 us and pd held low,
   the drawn bank stayed at zero current at every corner and no valid index
   came (startup testbench, seven extracted leaves, ``signoff sim`` on commit
   d158dc8, before the fix). At tt vcg sat at 0.20 V and iref at vdda, every
   output at 1.56 V, and vdda drew 33.6 uA with the inputs and the
   testbench's reference mirror. The reference reaches the master only
   through XMm2, whose gate is vcg, and vcg is made from pstarve, whose sink
   is cascoded on vcg too. The wake-up boost fires only on a falling pd, and
   every macro testbench started in power-down, so none of them showed it. An
   nfet diode from nk to vcg (W=1 L=4) now passes the reference into vcg
   while vcg sits a threshold below nk. Running, vcg is about 80 mV above nk
   and the diode is off. On commit b47863b the bias testbench's currents,
   levels and settling times moved by under 0.1 % (schematic, three corners),
   and the startup testbench gave a valid index on channel 5 at every corner
   with both ramps (seven extracted leaves).

WTA cell and array
------------------

Tail from a W=1 reference
   A single W=20 L=4 tail mirrored from a W=1 reference gave 1.31 uA instead
   of 2 uA, the lvt narrow-width effect again. The tail is two W=10 halves
   and the bias reference is built from W=4 units in series.

Booster sourced from vdda
   A booster with its source on vdda has a fixed V_SG. At fs_hot, keeping T1
   saturated at 240 to 300 nA needs that V_SG at 0.32 V or more, but with a
   20 nA winner the room for T1 and Tc together is only T1's V_SG (0.29 V),
   so d rose above s and the booster loop had no gain. The booster is now
   sourced from a shift line one diode drop above csn, so T1's V_SD follows
   its own V_SG.

Short boosters in triode
   A booster of W=8 L=0.35 and a Tc of W=10 L=0.35 left the booster in triode
   at fs_hot (6 to 26 mV of V_DS). The sizes were chosen again from a sweep of
   the fs_hot margins against the sf_cold compliance of the I_K sink.

C_D moved to s
   Placing C_D on s, to keep it out of the loser's slew, took the cell loop's
   margin to between -11 and +16 degrees, because the regulated cascode
   returns the capacitor's current to d and the capacitor vanishes from d.
   C_D stays on d.

Shift line starved by near-tie losers
   Fed by 0.2 uA, the shift line was drained by the DIBL leakage of
   near-tie losers' boosters and the winner lost regulation. Half the tail
   now flows through the line, and reaches csn through the shift diodes.

One wide shift diode
   A single W=9 diode in place of nine W=1 diodes moved the booster's offset
   by about 0.07 V and left T1 only 34 mV into saturation. The line uses unit
   diodes.

Booster margin after the stiff shift line
   The stiff line removed the booster's source degeneration, and the booster
   loop had 49 degrees at sf_cold with a 20 nA winner. 35 fF of MIM on gb
   restores it.

Resolution at fs_hot
   With T2 at L=0.35 a 2 % lead took only 0.48 of the tail at fs_hot, where
   T2's V_SG is near zero, the winner's d sits at csn and a loser can rise
   only 0.13 V. T2 at W=12 L=0.4 takes 0.80 of the tail. This costs the CG
   30 mV of its margin at sf_cold, which is now 6 mV with a 300 nA input.

Plain cell against the cell loop and the decision time
   With a MIM C_D of 7 x 7 um and Tc of W=10 L=0.6, the cell loop had 41.9
   degrees at fs_hot with a 300 nA winner and the decision took 11.1 us at
   sf_cold; a larger C_D mends one and breaks the other. A swing limiter that
   throttles Tc (an lvt pfet from d to g, gate on csn) was tried in a scratch
   copy: the decision improved only 0.6 us, and every loser then fed its
   100 nA I_K sink, so the array drew 3.5 uA with a 300 nA winner and 20 nA
   losers. C_D is instead an lvt MOS capacitor to vdda, about 137 fF when
   inverted at the winner's d and depleted while a loser rests near vdda, so
   a loser that starts to win moves about 40 % less charge. With a smaller Tc
   (W=6 L=0.5) both rows are met at tt, sf_cold and fs_hot.

Booster gain below one at low frequency
   At fs_hot with a 20 nA winner the booster's loop gain falls below one
   under about 3 kHz, because of d's own impedance, and the loop measurement
   found no crossing from above. The sweep starts at 10 kHz.

Losers' boosters leaking the tail at fs_hot
   With a 2 % lead at fs_hot no output asserted. Each loser's booster (L=0.5
   lvt, V_SG about -0.07 V) had its drain pulled to vssa by I_K, and with
   1.6 V across it DIBL let it pass about 37 nA from the shift line, 0.55 uA
   in all. The winner kept 1.0 uA against the output stage's 1.22 uA
   threshold. A cascode under the booster, with its gate on the cell's own
   d, now cuts that path in a loser and leaves about 15 nA, and the winner
   carries 1.35 uA.

Cascode variants under the booster
   Gated by csn, the cascode left a loser's booster 0.19 V of V_SD and the
   winner reached only 1.22 uA. Gated by d at W=6, the resolution passed but
   the decision at sf_cold rose to 10.08 us, because the cascode's own V_SG
   makes the new winner's booster engage about 70 mV late and s undershoots;
   W=1 gives 9.76 us. At L=1 the higher threshold left the winner's booster
   about 0.02 V of V_SD, its s fell, the losers' d followed through T1's
   output conductance and their T2 leakage doubled. More shift diodes, a
   narrower booster, a booster body on s and a longer booster each moved the
   winner's current by too little to matter.

T1 area alone against the decision time
   The decision time at sf_cold was 9.76 us, which left the drawn array about
   0.24 us. T1 was split into two W=0.8 L=10 fingers (16 um2 against 24 um2)
   with C_D unchanged. The cell loop rose from 47.4 to 56.9 degrees at fs_hot,
   because the smaller gates unload csn, but the decision took 9.88 us at
   sf_cold, since the slew of the new winner's d is set by C_D. The fingering
   was kept and the margin it freed was spent on C_D. These figures and the
   two entries below come from ``signoff sim`` (decision at sf_cold,
   cell_loop at fs_hot) on scratch copies of the cell and array.

C_D against the freed loop margin
   With the 16 um2 T1, the MOS C_D was narrowed at L=4.5. W=3.2 gave 52.8
   degrees at fs_hot and 8.72 us at sf_cold, W=2.8 gave 50.2 degrees and
   8.14 us, and W=2.4 gave 47.2 degrees and 7.55 us. The last leaves too
   little for the extracted csn, which we budget at about 0.15 pF (48.7
   degrees with W=2.8). W=2.8, about 96 fF inverted, is used. It gives
   7.98 us at ss, 1.62 V and 0 C (a scratch configuration that adds that
   corner), and 8.93 us at sf_cold with 10 fF more on every d and 5 fF more
   on every s.

Shorter T1 fingers
   Two W=1 L=8 fingers have the same area as two W=0.8 L=10 fingers but 1.5
   times the W/L. In DC sweeps of the device (plain ngspice, 240 nA) their
   V_SG is 50 to 70 mV lower at the three corners and gm/I at tt rises from
   7.2 to 8.5 per volt, so the current error rises from 2.0 to 2.3 % sigma.
   With C_D at W=2.8 they gave 7.84 us at sf_cold and 48.0 degrees at
   fs_hot. The thinner matching and loop margins buy less than a smaller C_D
   does, so the fingers are W=0.8 L=10, which keep the W/L of the former
   W=2 L=12 device and its V_SG within 10 mV. Between these widths the
   current per um moves only about 10 mV of V_SG.

Small lead among 20 nA inputs at fs_hot
   With every input near 20 nA and one of them 10 % ahead, the macro asserts
   no output at fs_hot. This case is not run by a testbench of ours and is
   kept as a failing case. At that level T1's V_SG is small, so the losers' d
   have little room above csn, and their fifteen T2 keep a large share of the
   tail at 70 C. The winner's share then stays under the output stage's
   threshold. No fix was made. Decisions are specified for the 200 nA class,
   and the pin tables and the table of outputs outside the normal case say
   so.

Layout
------

The figures in this section come from ``signoff run signoff/wta_array.toml
--only drc,lvs`` and ``signoff extract signoff/wta_array.toml`` on
layout/wta_array.tcl as it was at that step, so they describe the drawn array
and not the schematic.

C_D strips chained in series
   C_D was first drawn across the column with its gate vertical, and each
   C_D's source strip was bridged on metal 1 to the drain strip of the next
   C_D in its row. The bridges put the sixteen capacitors in series between
   the row ends, and netgen found vdda short of 26 source and drain terminals.
   C_D is now turned so its source and drain face vdda rails above and below
   its row, and the gate strip lies under the d line.

MIM via stacks too close to the plates
   gb reached each MIM's top plate through a via stack 0.55 um above the
   bottom plate. KLayout flagged capm.2b_a (1.2 um from a bottom plate to
   other metal 3) and Magic capm.11 (1.34 um from the capacitor) at every
   stack. The stack now sits 1.2 um above the plate, which sets the MIM row
   pitch at 7.3 um.

Minimum metal 1 on the steering device
   With L=0.4 the generator's lower gate contact of T2 carries 0.0828 um2 of
   metal 1, under the 0.083 um2 minimum (met1.6). T2 is drawn with its upper
   gate contact only.

N-taps out of reach of the lower T1 row
   With n-taps only above the first finger row and below the cascodes, the
   drain ends of the lower row were more than 15 um from a tap (LU.3), and so
   was the last C_D row. A tap runs through the s track band, tied on local
   interconnect with metal only at the row ends so the tracks do not couple to
   a vdda rail, and taps separate the C_D rows.

Narrower column pitch
   A column pitch of 2.3 um instead of 2.5 um shortens channel 0's s track by
   3 um but put the gb via stacks of the MIMs within reach of the neighbouring
   plates (capm.11, met3.3c). The pitch stays at 2.5 um.

s tracks on one metal
   With all sixteen s tracks on metal 3 at a 0.65 um pitch, channel 0's s came
   to 15.7 fF, 4.2 fF of it to the next track. Alternating the tracks between
   metal 3 and metal 4, moving them 1 um from the csg bars and tying the band's
   tap on local interconnect brought it only to 14.9 fF, because most of the
   remaining load is to csg and vdda along the 37 um track.

Row amplifier missing in the array testbench
   Under the array's own configuration only wta_array is a cell, and ngspice
   stopped on the unknown wta_rowamp subcircuit. The testbench includes the
   row amplifier's schematic, which the macro configuration replaces with its
   own cell.

Four T1 fingers
   With four finger rows, the s crossing switched to metal 4 below the first
   band and so ran through the metal 4 tracks of the second, shorting every
   channel's s (netgen found one net with sixteen gates and seventeen
   terminals). The switch is now below the last band. The shared vdda rail
   between the two row pairs also left the inner rows more than 15 um from an
   n-tap (LU.3), and a tap now sits between the pairs.

Booster testbench after the finger split
   The booster loop testbench read T1's saturation voltage from the device
   xm1, which the split into XM1a and XM1b removed, and every run of
   booster_phase_margin stopped in ngspice. It reads XM1a, since the fingers
   share s and are equal.

Decision time after extraction
   With the drawn array in the macro, the decision at sf_cold takes 10.27 us
   (``signoff sim -j 2 signoff/wta16.toml decision --corner sf_cold`` on the
   extracted layout of commit c3759ef), against 9.16 us for the same testbench on the schematic
   without wire loads (``--schematic``). The first floorplan, with the MIMs
   over three C_D rows at a 7.3 um pitch, put 16.5 fF on d and took 10.5 us.
   Moving the MIMs over the boosters, C_D into two rows and dropping C_D's
   second gate contact brought d to 12.3 to 13.3 fF. What remains is d's
   48 um run from the cascode to T2 past the booster, pull-up, C_D and tail
   rows, and on s (9.1 to 14.4 fF) the link between a channel's two fingers,
   which the common centroid sets at up to fifteen column pitches. The layout
   could not recover the last 0.27 us with the cell sizes of that time. With
   the W=0.8 L=10 fingers and the 96 fF C_D (see "C_D against the freed loop
   margin") the same testbench gives 8.62 us on the extraction (commit
   fe7a0d2), and 8.95 us once wta16 carries the estimated wires to the undrawn
   blocks (CI run of b74f049).

Replica in the array
--------------------

The replica is drawn as a 17th column of the array, with its two T1 fingers in
the mirrored rows. The first entry comes from ``signoff run -j 2
signoff/wta_array.toml --only drc,lvs`` on layout/wta_array.tcl as it was at
that step, the second from plain ngspice on a scratch deck at the three
corners.

cen pin under the metal 3 area rule
   cen has no device in the array, so its pin was first only the 0.3 by 0.3 um
   label patch on metal 3. Magic (met3.6) and KLayout (m3.6) both flagged it
   under the 0.24 um2 minimum area. The pin is now a 1 um stub.

Cascade feed unit above a twentieth of the tail
   The feed unit (pfet_01v8_lvt W=1 L=4 on ptail) carries 144 nA at tt,
   135 nA at sf_cold and 151 nA at fs_hot where a W=10 L=4 half carries
   1.0 uA, with both drains 0.5 V below vdda. That is the lvt narrow-width
   effect of "Tail from a W=1 reference" again, and it puts 35 to 51 % more
   into the shift line than the replica's I_K takes out. The unit is drawn
   as the schematic sizes it, between the two tail halves on their ptail
   bridge, so a wider unit at L=4 only moves the halves apart.

Readout logic and its supply
----------------------------

The entries below come from the logic testbenches in Icarus (``signoff sim
signoff/wta16.toml logic``) and from the wakeup testbench at sf_cold on the
schematic of every block but the array, which is the extraction (``signoff sim
-j 3 signoff/wta16.toml wakeup --corner sf_cold``, on the tree of commit
2b043bd before its measurement counted held states only).

Reset held from time zero missed by the flip-flops
   With rst_n and pd initialised low and high in their declarations, the
   asynchronous clears saw no edge, the gated clock never ran, and every
   register came out of reset unknown. Both testbenches now leave the inputs
   unknown for the first nanosecond and then assert them, as a supply ramp
   would.

``$isunknown`` on a concatenation
   In Icarus 13, ``$isunknown({valid, index})`` returned 1 with valid at 1 and
   index at 1100, and every case failed. The testbench tests the XOR reduction
   of the outputs against x, and the reset test compares each bit with 0 and 1.

Mixed index at the edge where valid rises
   With the logic's outputs driven by buffers on the switched rail, the
   wakeup testbench counted one index error at sf_cold. At the edge where
   valid rose, index went from 12 to 3, and its rising bits led its falling
   bits by about 0.3 ns, so one time point showed valid with code 15. index
   and valid are registered on the same edge and are read on the clock, so
   the measurement now counts a readout state only once it has held for
   50 ns. A state held that long is still counted, and its test holds a 1 ns
   mixed code that passes and a 60 ns one that fails.

Readout lost an output event in Icarus co-simulation
   Run against 72 unseen input scenes at fs_hot on commit 021698b, two runs
   held valid high with index bit 1 missing for 25 us (winner 14 read as 12,
   winner 6 as 4) while win[] was clean, and reruns of the same decks passed.
   Icarus's d_cosim shim runs vvp in a thread of its own, and under load one
   output change never reached ngspice. The macro testbenches now run the
   readout in Verilator (vlnggen), which evaluates in ngspice's own thread.
   ``make repeat`` runs the function and wakeup testbenches three times at
   fs_hot, two of the runs side by side, and requires the same index, valid
   and win[] at every sample. Its first trial (the wakeup testbench twice
   at tt, on the tree committed as be4f8c1) gave 16541 samples with every
   saved column identical.

Readout flow
------------

The figures in this section come from ``make flow`` (ORFS on sky130hd, the
routed readout logic, power from the flow's own report with a 1 MHz clock and
rare win changes) with flow/ as it was at that step.

Path slack taken for the end point's slack
   The first corner report took the worst slack from the path object of each
   timing end, as ORFS's own critical-path figure does. That path carries no
   required time, so its slack was the arrival time negated, and the slow
   corner showed -2.93 ns of setup slack where the end point had 16.7 ns. The
   report now takes the slack of the end point itself.

Clock tree power at 1 MHz
   The stock clock tree was built of 13 clkbuf_16 with three dummy loads, and
   took 2.57 uW of the 3.71 uW that the logic drew at the slow corner (2.3 uA).
   Restricting the tree to clkbuf_2 and clkbuf_4 and leaving out the dummy
   loads brings the clock to 0.86 uW and the logic to 1.99 uW (1.24 uA).

Routing that stops with violations
   With the detailed router limited to one iteration, ORFS's route target
   finished with exit status 0 and left 20 shorts on metal 1. The flow
   testbench therefore counts the router's last total and its violation report
   itself, and fails when the two disagree.

Model
-----

The first two entries come from ``signoff sim -j 3 signoff/wta16.toml model
--corner CORNER`` on the extracted array, with the model as it was at that
step.

Cascode without its booster node
   With Tc and the booster folded into one regulating conductance, the model
   decided in 2.88 us at fs_hot against 4.92 us on the transistors (41 %).
   When a new winner's s reaches regulation, the booster must lift Tc's gate
   by about 1 V, and Tc's channel charge (about 23 fF) holds d for more than
   a microsecond. The model now has Tc as an EKV device with its gate g on
   C_G, driven by the booster against I_K, and couples half of Tc's gate
   charge to s and half to d. fs_hot then agrees within 1 %.

Ideal input sink
   With the booster node added, sf_cold woke into a relaxation oscillation,
   and every d was pulled below vssa by the ideal input current. The input
   sink now stops at the pin level read from the point run, as the row
   amplifier's CG does, and the losers settle near vdda.

Tail fault at 0.7 of the mirror ratio
   With the tail's reference diode drawn wider by 1/0.7, the transistors at
   fs_hot never dropped the old winner's output in the decision testbench
   (the new one rose at 53.6 us), so the model testbench stopped with no
   decision and the fault crashed instead of moving the tail row (``signoff
   run -j 6 signoff/wta16.toml`` on commit 0ed1ef4). At fs_hot the losers'
   leakage and the output threshold of about 0.6 of the tail leave little
   room once the tail shrinks. The planted fault now draws the diode wider by
   1/0.8. The transistors then decide at every corner, and the fitted tail
   falls to 1.42, 1.49 and 1.44 uA at tt, sf_cold and fs_hot against the row's
   1.55 uA (``signoff sim signoff/wta16.toml model --corner C`` on a patched
   copy of commit 93f4c26).

Model testbench after the modes
   With the cascade output and the hysteresis mode merged, the macro contains
   wta_mode and wta_imax, but the model testbench listed only the five older
   leaves, so its netlist (the cells.spice of ``signoff sim signoff/wta16.toml
   model --corner tt`` on commit 34a78a3) had no subcircuit for either, and the
   stimuli it wrote for the low-level, high-level and small-lead steps left
   the hysteresis pins and imax without sources. The testbench now lists
   every leaf, and its stimuli drive hyst0, hyst1 and imax as the typed-out
   ones do.

Replica's units fitted after they left wta_imax
   When the replica's fixed hysteresis units were taken out of wta_imax, its
   fit deck lost the sources on hen1 to hen3, but its second sweep still
   raised Vh1 to Vh3 for code 3. ngspice 45 skips an alter of a missing
   source without a message (checked on a two-line deck), so that sweep
   repeats code 0, and the fit of I_HU would find no drop and stop the
   testbench. This was found by reading the deck and was not run. The model
   now takes the winner's legs from hrep, I_HU is gone, and the replica's
   deck has one sweep, for the gain and the I_B unit.

Model testbench past its time-out on the schematic
   ``signoff sim signoff/wta16.toml model --corner tt --schematic`` stopped
   after 30 minutes with no figure. Each schematic output stage is 111
   devices (87 before the replica's copy of the legs), with its fifty diode
   fingers unfolded, so the block runs took 13 minutes and each of the six
   decision decks on the transistors about 5 minutes. The bench's own
   command, run directly with the header and netlist of that signoff run
   and one ngspice thread, took 46 minutes and gave a decision_error_pct of
   0.70 % and 3.31 % at code 2. The extracted run folds the fingers (see
   Testbench time with sixteen drawn output stages), but the drawn wta_out
   and wta_imax have no hrep yet.

   The extracted run timed out too, at all three corners side by side with
   six other macro testbenches on 8 cores: its block runs took 16 minutes
   and its six transistor decks about 4 minutes each, one after another.
   The transistor decks need nothing that is fitted, so they were started
   before the block runs, all six at once, each in a folder of its own on
   one ngspice thread. Under the same load the testbench then ended in 24 to
   28 minutes a corner (``signoff sim signoff/wta16.toml model``, tt and
   sf_cold, one corner a run, 1.12 % and 1.63 %). A macro deck holds 1.1 to
   2.2 GB, and when ``make modes`` ran beside CI the kernel killed three of
   its decks for memory, so six decks at three corners would not fit the
   machine's 24 GB beside CI's other testbenches. The six decks now run one
   after another in one background shell, beside the block runs. The planted fault tail_ratio ran the whole testbench a
   second time at every corner, only to read the fitted tail, so it moved to
   the bias bank's configuration, whose own row reads the tail line in
   seconds, and the configurations now run side by side.

Modes testbench past its time-out
   ``make modes`` ran the modes, cascade and two-macro testbenches at three
   corners side by side, and the modes testbench passed 30 minutes at every
   corner (about 17 minutes a corner earlier, before the output stages grew
   the replica's copy of the legs). The recorded configuration allows these
   testbenches 90 minutes.

   The run after that (commit 8d23014) shared the machine with CI, and the
   kernel killed the modes decks at tt and sf_cold and the two-macro deck at
   fs_hot for memory (exit code -9). Its other rows were met; it was stopped
   during its planted fault, and the modes configuration has no passing run
   on this design yet.

Array repairs
-------------

The entries below come from ``signoff run -j 2 signoff/wta_array.toml --only
drc,lvs``, ``signoff extract signoff/wta_array.toml`` and ``signoff sim -j 2
signoff/wta16.toml decision --corner sf_cold`` on layout/wta_array.tcl as it
was at that step, so they describe the drawn array and not the schematic.

d pins on the top edge
   Taking d from the cascode up to a pin on the top edge, across both finger
   rows and the s band, raised the extracted load on d from 12.0 to 12.9 fF
   to 16.5 to 18.5 fF. The decision at sf_cold went from 8.95 to 9.28 us,
   although csn is about 40 fF lighter with T2 folded. About 1.05 fF of each
   d is to csg, 0.75 fF of it from crossing the lower finger row (d stopped
   under the band). Running d there 0.3 um from the finger's centre instead
   of 0.55 um, or in the gap between fingers under the neighbour's s on
   metal 4, left that coupling within 0.05 fF of where it was, and so did
   moving the upper row's gate contact to the other side, so it is fringe to
   the gates on both sides of the wire and not the contact under it. The
   band adds about 1.9 fF, most of it to the s lines beside d, and the upper
   row about 1.6 fF. The plain route was kept. A pin on the bottom edge
   would add only about 1 fF by estimate, but the output stages take that
   edge.

Mirror fault with both rows in one order
   The first planted mirror fault gave the second T1 row the first row's
   order. Both fingers of a channel then stood in one column with their two
   track vias 0.6 um apart, and DRC failed (m3.2 and m4.2 in KLayout, 8 and
   16 places), so the fault no longer showed what DRC and LVS miss. The fault
   now rotates the mirrored row by half its length, which keeps a channel's
   two fingers in different columns and puts channels 0 to 7 10 um left of
   centre.

Model testbench on the repaired array
   ``signoff sim -j 2 signoff/wta16.toml model --corner C`` on commit e8b3702
   stopped at sf_cold and fs_hot with "the d admittances leave no positive
   load" (C_S of -67 fF at sf_cold). ngspice printed the loser's d impedance
   at 3 MHz as whole numbers (74215 and -392255 ohm), and the admittance fit
   divided them as integers, so the loser's capacitance came out as 0 fF
   instead of 131 fF. The fit now works in floating point (see the entries
   on the model below). In a scratch copy of the model testbench as it was
   before its pin node, with that change alone, the model rows gave 6.47,
   16.46 and 1.45 % and a tail of 1.794, 1.838 and 1.778 uA at tt, sf_cold
   and fs_hot.

Readout with a stopped clock
----------------------------

The entries below come from ``tclsh flow/run.tcl FOLDER 2`` (ORFS on
sky130hd, then the timed gate-level run of the routed netlist at the tt
Liberty and OpenSTA's power report from its activity), with the readout that
gates its clock through sky130_fd_sc_hd__dlclkp_1 and flow/ as it was at that
step.

Free clock balanced against the gated tree
   With the stock clock-tree settings the free clock's branch, which drives
   only the change detector's two flip-flops and the clock gate, was padded
   with three delay buffers to match the latency of the gated tree, and both
   branches were built of clkbuf_4. Every buffer on that branch toggles each
   period, and the clock group took 0.53 of the 0.63 uW that the logic drew
   at tt (0.347 uA against the 0.4 uA budget). Restricting the tree to
   clkbuf_1 and clkbuf_2 gave 0.302 uA, with five delay buffers. With latency
   balancing off (``-no_insertion_delay``) the free branch keeps three clkbuf_2
   and the logic draws 0.149 uA, with 0.133 ns of hold slack left at the fast
   corner.

Gate-level run without delays
   OpenSTA writes each SDF delay as (min::max) with the typical field empty,
   and Icarus, which reads the typical field by default, annotated nothing:
   the clock buffers' outputs switched at the same instant as the clock pin.
   The netlist is now compiled with ``-Tmax``, which takes the maximum field,
   and with ``-ginterconnect``, without which every INTERCONNECT entry failed.

Kit cell models that do not elaborate as a whole
   The timing view of sky130_fd_sc_hd__lpflow_bleeder_1 names VPWR in its
   specify block without having that port, so Icarus stopped on the kit's
   Verilog models as long as every module was a root. The gate-level run names
   its top with ``-s``, which elaborates only the cells the netlist uses.

Model with a pin node
---------------------

The entries below come from ``signoff sim -j 2 signoff/wta16.toml model
--corner CORNER`` on the extracted array while the pin became a node of the
model, or from plain ngspice on scratch copies of its decks.

Row amplifier fitted with the winner's d
   The common-gate device was first fitted on a source sweep with its drain
   at the winner's d. At sf_cold that d sits at 0.22 V, so from 0.1 V of
   source up the device left saturation and the forward-only fit took in
   its reverse term. The model then woke at sf_cold with every pin at
   18 mV and every d at 0.44 V, a state with no winner. The sweep now holds
   the drain 0.4 V below vdda and divides out the output conductance first.

Admittance read as integers
   ngspice printed a loser's impedance as whole numbers (127453 and
   -449889 ohm), and Tcl divided them as integers, so the loser's admittance
   came out as zero and the C_S step ran away to 137 fF. The admittance is
   now computed in floating point.

Model operating point by gmin stepping
   With op seeded only on csn and the winner's d, gmin and source stepping
   both failed and ngspice fell back to a transient operating point, which
   landed in a different state from one admittance run to the next. The
   booster's sink and the booster were cut off hard below vssa and above
   vdda, which left g floating. Both are now smooth through zero, every node
   of a cell has a 1 pS leak, and op is seeded on every d, s and pin from a
   transient of the model woken from power-down.

Shared slope factor in T1's drain term
   With the forward slope factor (1.78 at tt) in the drain term as well, a
   loser's d rested at 1.671 V against 1.606 V on the transistors, and the
   loser's admittance differed by 5.8 % at tt. A triode sweep of a loser's
   d in place now fits the drain term's own factor (1.11 at tt), and the
   difference falls to 1.9 %.

Low level at a 10 % lead
   With the low-level stimulus at 50 nA and a 10 % lead, the transistors at
   fs_hot raised the new winner's output 24 us after the step but never
   dropped the old winner's, so the bench stopped with no decision. A 10 %
   lead at 50 nA is not resolved there, by the macro and not only by the
   model. The low-level stimulus leads by 20 %, which the transistors decide
   in 11.6 us at fs_hot.

Tc fitted near its saturation edge
   With the tail fault planted, a winner's d at fs_hot sits only 0.12 V
   below its s, and the Tc fit, which keeps points at least 0.15 V into
   saturation, had none left. The T1 sweep now holds the winner's d at
   least 0.4 V below its s.

Undecided stimuli under the tail fault
   With the tail fault planted, neither the transistors nor the model
   decided the low level or the 2 % lead at fs_hot (the old winner's output
   never fell), and the testbench stopped, so the fault crashed it instead
   of moving the tail row. A stimulus that either side leaves undecided now
   gives no error, the testbench prints no decision_error_pct (so the
   agreement row fails) and still prints the fitted tail. With the fault the
   tail falls to 1.417, 1.489 and 1.438 uA at tt, sf_cold and fs_hot, below
   the row's 1.55 uA (``signoff sim -j 2 signoff/wta16.toml model --corner
   tt,sf_cold,fs_hot`` on a patched copy of commit 4b7af6d).

Drawn leaves
------------

Output stage ratio after equal fingers
   The copy and the diode were drawn with equal W=4.2 fingers, the copy at
   the diode's centroid. That removed the narrow-width loss that a single
   W=192 diode had against the W=4.2 copy, and at 1:46 the threshold fell
   to 0.560, 0.542 and 0.529 of the tail at sf_cold, tt and fs_hot, only
   0.029 above the stage's 0.5 bound at fs_hot. The diode is now 50 fingers
   (W=210), 1:50, and the threshold is back at 0.61, 0.59 and 0.58
   (extracted).

Row amplifier folded to the channel pitch
   A single W=4 CG does not fit the array's 2.5 um d pitch with the shared
   ring strips, so it was drawn as four W=1 fingers. Its bench first read
   the pin with the detector set to 300 nA, but at these pin levels the
   detector's mirror passes only about 280 nA. Read where 300 nA actually
   reaches the pin, the four fingers gave 0.0984 V at sf_cold, under the
   row's 0.10 V. Five W=1 fingers (W=5) lower the CG's V_GS and give
   0.1058 V, while the pin's move per volt on d, the saturation row, rises
   from 0.059 to 0.072 against its 0.1 (``signoff sim -j 1
   signoff/wta_rowamp.toml rowamp``, extracted). The cell grew by 1.3 um.

Estimated wire loads inside the leaves
   wta_bias carried three 100 fF capacitors for the rails to the banks and
   wta_out one of 20 fF for o. LVS compares the drawn leaf with its
   schematic and fails on elements that cannot be drawn, so the loads moved
   to the top (circuit/wta16.tcl), where they are now taken from the
   floorplan's wire lengths (4 fF at most on the bias lines, 2.1 fF on the
   longest o route), and into the block testbenches that need them.

Decoupling strap of the logic supply
   The first LVS of wta_logic_supply failed because the metal between the
   two decoupling columns reached vssd only through the substrate. It is
   now strapped to the rail and the ring on metal 2.

Bias bank script that routed by itself
   The first drawing of the bias bank read the device lines of its
   schematic, grouped terminals into nets and assigned tracks and trunks by
   algorithm, which is a router in all but name. It was rewritten with the
   devices, their nets, every row's tracks and every trunk written in the
   script, as the array's is. The same GDS came out first, and rows
   rearranged by hand then brought the block from 114.4 x 122.8 um to
   96.0 x 96.4 um and its extracted wiring from 1635 to 1148 fF.

Probe of the CG by its device name
   The array testbench read the CG's saturation voltage from the device
   xmcg of row 5, which no longer exists once the CG is four fingers. It
   reads the first finger (xmcg0), whose operating point equals the
   others'.

Decision time with the drawn output stage
   With the row amplifiers and output stages drawn, about 3.4 fF of wiring
   on the stage's inverter input x raised the stage's rise after a full step
   from about 0.38 to 0.61 us, and the decision at sf_cold from 9.28 us
   (extracted array, schematic leaves) to 9.78 us with the first wire
   estimates. With the floorplan's loads, which are smaller than the old
   estimates, the five extractions give 9.45 us (``signoff sim -j 1
   signoff/wta16.toml decision --corner sf_cold`` on commit 7e67633).

Testbench time with sixteen drawn output stages
   With every leaf extracted, each of the sixteen output stages brought its
   fifty diode fingers as fifty devices, 912 devices in the output bank
   alone, and the function testbench at tt ran for more than 20 minutes,
   which took the whole of CI past 30. layout/merge_parallel.tcl now folds
   the parallel fingers of the output stage's extraction into one device
   with m (summing each junction with its own orientation and keeping every
   capacitor), and wta16 simulates that netlist through the cell's
   ``extracted`` key: eight devices a stage. The decision at sf_cold reads
   9.50 us on it (``signoff sim -j 1 signoff/wta16.toml decision --corner
   sf_cold`` on commit 2c95be8), against 9.45 us on commit 7e67633, which
   had the unmerged stage and the CG still in four fingers; the two runs
   differ in both, so the 0.05 us is not the merge's alone. With the fold, the whole of
   CI took 24.3 minutes on 8 cores (CI run of commit c291d8c on a clean
   clone).

Cascade output
--------------

Copy held at 0.10 V and at 0.25 V
   The copy's error changes by 3.9 to 4.5 % between imax held at 0.10 V and at
   0.25 V, at every corner and level in the cascade testbench. Block runs of
   the diode and copy alone, from W=24 L=2 to W=96 L=4 and W=48 L=8 a device,
   gave 3.2 to 4.6 %. In weak inversion a drain at 0.10 V loses exp(-V_DS/U_T)
   of the current (2 % at 27 C, 3.4 % at 70 C). The rest changed little with
   L. The diode's drain follows a receiving pin's level through the nfet at
   vcg, from about 0.2 V at 20 nA to 0.12 V at 300 nA, where the centre of the
   two held levels would need it lower at 20 nA and higher at 300 nA. The copy
   misses 2 % at 20 nA with imax at 0.10 V (-4.0 % at tt, -4.3 % at fs_hot)
   and at 300 nA with imax at 0.25 V (+2.7 % at tt, +3.2 % at sf_cold). Into a
   receiving row amplifier on the same vcg, which is how a cascaded macro uses
   it, the copy is within 0.7 % in wta_imax's own row and within 0.34 % in the
   two-macro testbench.

   The cascode's gate now comes from a small amplifier instead of vcg. A pfet
   pair on a 10 nA tail compares x with imax and sets the gate so that x
   follows imax, and diode and copy see the same drain voltage at every level.
   Broken at the pair's x input, the loop crosses over at 0.44 to 0.48 MHz
   with 35 dB of gain below it and 60 to 80 degrees of phase margin, at 20
   and 300 nA with imax held at 0.10 and 0.25 V, at all three corners (ac
   analysis in plain ngspice on a scratch copy of the imax_block testbench,
   schematic). At hysteresis code 0 the cascade testbench's worst point is now
   -1.48 % at tt, -1.50 % at sf_cold and -1.25 % at fs_hot, where it was
   -4.0 % and +2.7 % at tt before (``signoff sim signoff/wta16.toml cascade``
   one corner a run, extracted, and the old schematic with ``--schematic`` at
   tt). Two effects remain. The replica's I_B unit sinks about 0.16 nA more
   than the row amplifier's own, because its drain sits on the diode's gate,
   0.17 V above the pin, which is -0.8 % at 20 nA. The 0.25 V points are read
   4 to 5 us after imax steps by 0.15 V, while the diode's gate is still
   recovering from the charge that moved x (a time constant near 3 us at
   20 nA, computed), and on the extraction they sit up to 0.9 % below the
   0.10 V points.

Copy amplifier latched on at wake-up
   In the two-macro testbench the copy took 3.2 uA from the receiving pin after
   both macros woke, and held it for more than 25 us at tt. The receiving pin
   starts near ground, so the amplifier held g low while dr charged the diode's
   gate with the cascode off. The copy then pulled the pin to a few mV, x sat
   at ground under the diode, and with imax and x both near zero the amplifier
   had almost no input left to raise g. The old design had g on vcg, which
   rises with the bias bank. ``signoff sim signoff/wta16.toml cascade_pair``
   (extracted) gave 1048 % at tt, 672 % at sf_cold and 1422 % at fs_hot. An
   nfet from vdda to g with its gate on dx (W=0.42 L=1 to W=4 L=0.5) lets the
   block escape, but only 10 to 40 us after waking (scratch copies of the
   two-macro testbench at tt and of the block testbench with a receiving row
   amplifier woken with it at all corners, schematic).

   Two causes were found in scratch runs of wta_imax with a receiving row
   amplifier whose gate rises 6 us after the replica's current (schematic, all
   three corners). The amplifier's tail hung from nib, which its 50 nA takes
   about 15 us to charge, so the amplifier was dead while dx charged. Its tail
   is now a unit of the array's tail on ptail, and comes up with the array. A
   pin that sits near ground while the replica's current flows (a receiver in
   power-down) still leaves the cascode off, so the copy took 5 uA for 15 us
   at 300 nA.

   A fifth diode finger now has a cascode of its own at vcg, which conducts
   whatever g does, and the copy has a fifth finger too. With the main cascode
   off, dx stops within 58 mV of its working level, so the copy stays under
   five times the input and the waking pin rises. The finger's drain sits at a
   pin's level rather than at imax, which costs about 0.4 % with imax at
   0.10 V. The copy then settled within 20 us at 20 nA and 14 us at 300 nA at
   every corner, with imax held at 0.10 or 0.25 V and with a late receiving
   pin (scratch runs of the block, schematic). Two bypasses came first and are
   described below.

Bypass to ground at wake-up
   The first fix was a current-starved inverter on g that closed a bypass from
   dx to ground while g was below 0.41 V. g also falls below 0.41 V while dx
   charges after waking, because x follows dx through the open cascode past
   imax before the diode conducts, and the amplifier closes the cascode. The
   bypass then emptied dx every 5 to 7 us, and the copy stayed near zero
   through the first 25 us of the cascade testbench (-104 % at 20 nA, tt,
   schematic).

Bypass into a diode finger
   The bypass was then led into one diode finger instead of ground, which met
   the scratch runs of the block. In the two-macro testbench it still let the
   copy take 3.2 uA (1048 % at tt, extracted). The sender's wake-up boost
   charged dx by 0.2 V/us while g was still rising from ground, the inverter's
   weak pull-up took 3 us to raise h, and once the amplifier had lifted g past
   0.41 V with the cascode barely on, h fell while dx stood at 1.07 V.

Copy read too soon after imax steps
   The cascade testbench read each 0.25 V point 4 to 5 us after imax stepped
   up from 0.10 V. dx moves a little with x, and at 20 nA it settles with a
   time constant near 2 us (1.6 pF of gate on 1.2 MOhm), so the 0.25 V points
   read up to 2.4 % low at tt (extracted) where the 0.10 V points were within
   1.1 %. The 0.25 V windows are now as long as the 0.10 V ones, 20 us at
   20 nA and 12 us above.

   The first code 3 point then read -2.2 % at tt, -2.3 % at sf_cold and
   -2.0 % at fs_hot (extracted), where the 0.25 V point 20 us later read
   -0.2 %. It follows a step from 300 to 20 nA and the switch to code 3. The
   detector's own current was still rising (16.8 nA at 10 us, 19.1 nA at
   20 us, 19.25 nA settled) and the copy lagged it. The 20 nA windows are now
   30 us long.

Operating point of the imax testbench
   With the amplifier and the bypass the block's operating point has more than
   one solution. ngspice's op under the sign-off's compatibility mode left
   16 nA out of imax's node sum at 300 nA and fs_hot (-5.4 %), and failed its
   gmin and source stepping at tt (21.8 %). The testbench now reads the copy
   after 60 us of transient at each level.

Hysteresis units against the winner's legs
   At hysteresis code 3 the copy is 19 to 30 % low at 20 nA and 5 to 8 % low at
   50 nA at every corner (extracted), and was -23.5 % at tt before the
   amplifier as well (schematic). The replica's units come from nib and sink
   20.9 to 21.1 nA at tt, while the winner's legs take 1/98.5 of its own T2
   current, which was 1.73 uA with a 20 nA input and 1.85 uA at 300 nA, so they
   sink 17.6 to 18.7 nA (scratch copy of the cascade testbench at tt with
   ammeters on the legs and the units, schematic). The difference follows the
   winner's share of the tail, which depends on the scene, so no unit inside
   wta_imax can track it. With the units replaced by an ideal copy of the
   winning stage's leg current in the same scratch run, every code 3 point came
   within 1.31 %. Each output stage now carries a second copy of its legs,
   switched by the same code bits and by its own win, onto hrep, which the
   replica sinks. The cascade testbench's worst code 3 point went to -3.0 %
   at tt (schematic).

I_B unit and legs' copies on the diode's gate
   The replica's I_B unit and the legs' copies had their drains on dx, 0.17 V
   above a pin. The legs' copies sank 1.2 % more there than at 0.2 V (one
   output stage alone at tt, schematic), and the I_B unit about 0.16 nA more.
   Both now sink through an nfet at vcg, the row amplifier's CG, which holds
   hrep near a pin's level, and the worst code 3 point of the cascade
   testbench went from -3.0 % to -0.85 % at tt (schematic). The block's own
   testbench had fed dr with exactly 10 nA for I_B, so it read the change as
   +1.5 %. It now feeds dr with the current of an I_B unit whose drain sits on
   the receiving pin, as the winner's does.

Hysteresis units on nk
   The first units were six W=1 L=20 devices in series on nk, for an exact
   ratio to the I_K unit. Their 5 pF of gate slowed nk and the tail reference
   after power-down, and the supply testbench read 13 nA less on vdda with
   casc_en low than without the cascade output. The units now hang from nib as
   two I_B devices in series (5.2 nA), and a switch joins their gates to nib
   only while casc_en is high. The difference is now under 0.1 nA.

Narrow hysteresis units
   Two W=0.5 L=20 devices in series on nk gave 6.1 nA at fs_hot and 8.1 nA at
   sf_cold, a 30 % spread against a leg that follows I_TAIL. Units built from
   the line's own device size stay within 2 % over the corners.

Hysteresis
----------

Leg units of narrow fingers
   A unit is 1/400 of the diode, an eighth of one W=4.2 finger. Four W=2.1
   fingers in series gave 4.42 to 4.55 nA a unit with 2 uA in the diode at
   the three corners (plain ngspice, typical passives), 11 % low, because
   the narrower finger has a higher threshold. Eight W=4.2 fingers in
   series keep the ratio in finger count and gave 4.92 to 5.40 nA. Two
   W=1.05 fingers in series gave 3.42 to 5.50 nA.

No high-value poly resistor makes noise
   ``.noise`` on 100 um of res_high_po_0p35 and of res_xhigh_po_0p35 gives
   zero at every frequency. Both are written as resistors whose value is an
   expression of their own voltage, which ngspice treats as noiseless, and
   the generic res_high_po sets ``isnoisy=0``. Only res_generic_po (48 ohm a
   square) is noisy, and a 1.4 MOhm filter of it would be about 7 mm long.
   We kept res_xhigh_po_0p35 and estimate the filter's noise by hand: the
   kT/C of og is about 60 uV, 0.2 % of a leg's current, and it does not
   reach d above the filter's pole. Both resistors do follow temperature
   here: 100 um of res_xhigh_po_0p35 read 596, 572 and 539 kOhm at 0, 27
   and 70 C, and res_high_po_0p35 110, 112 and 115 kOhm.

MOS capacitor in the stage's column
   A pfet_01v8_lvt capacitor from og to vdda needs an n-well, and with the
   well 1.3 um inside the guard ring the stage's 5.6 um pitch leaves a
   well 2.5 um wide. The capacitor is an nfet with its gate on vdda and its
   channel on og, inverted at every corner, in the substrate. One finger of
   L=30 stopped ngspice with "could not find a valid modelname", because
   the kit's nfet has no bin that long, so it is two fingers of L=15. The
   filter's pole reads 84 kHz at tt and 93 kHz at fs, 70 C, with typical
   passives (plain ngspice, one stage with 2 uA in o).

Filter on od at code 0
   With the filter's resistor tied straight to od, the decision at sf_cold
   with hysteresis off read 7.805 us against 7.627 us before the legs were
   added (schematic, ``signoff sim -j 1 signoff/wta16.toml decision --corner
   sf_cold --schematic``). While a new winner's od rose by about 0.4 V in a
   microsecond, the 1.4 MOhm resistor fed about 0.3 uA of its 2 uA into the
   filter's capacitor. A switch on hen1 now opens the filter at code 0 and
   in power-down.

A transient ramp cannot show the takeover lead
   The first hysteresis testbench ramped channel 10 past a 200 nA winner at
   0.5 nA/us. At tt on the schematic, code 0 had not handed over at a lead
   of 3.9 nA at the pins, and at code 1 the challenger was 10.5 nA ahead at
   the end of its ramp with no takeover. A challenger that just passes the
   fold moves d by about 1.2 V on the small excess of its input, so the
   ramp lags the fold by about the square root of twice the ramp rate times
   that charge, about 12 nA at 0.5 nA/us and 100 fF. The testbench now
   sweeps channel 10 by DC sweeps, which follow the branch point by point
   from the state that a transient from power-down reaches, and fails if a
   sweep's first point lies more than 10 mV from that state.

Sweep time
   One DC point of the macro took about 0.35 s with KLU and longer with
   Sparse, and the first sweep of 500 points in 0.1 nA steps was not done
   after six minutes at tt. Each sweep now takes 1 nA steps to find the
   hand-over and then 0.1 nA steps over the last 1.4 nA before it, with KLU.

Sweep under the sign-off's compatibility mode
   Through ``signoff sim`` the whole sweep took over 20 minutes at tt, and
   every DC point went through gmin stepping, where the same deck run by
   hand took 100 s. The sign-off's .spiceinit sets ngspice's HSPICE
   compatibility mode, in which a dc sweep solves each point as a new
   operating point instead of starting from the point before. The sweep
   then forgot which channel held the tail: at code 1 the challenger took
   over at a lead of 0.6 nA. The testbench is now a command
   (bench/hysteresis.tcl) that runs the same deck with the sign-off's init
   lines less ngbehavior. Its transient agreed with the deck's within
   0.1 uV, and the whole testbench takes about 2 minutes at tt.

A code change next to a tie
   Each code's sweep used to start with channel 10 at 199 nA, in the same
   DC step as the new code. At codes 1 and 3 that step landed on the
   balanced state of the two channels, which is a DC solution but an
   unstable one, and the challenger took over at a lead of 0.3 to 0.9 nA
   with the code on. The code now changes with channel 10 at the bottom of
   the sweep, and channel 10 comes up from there in 1 nA steps.

Code changes too short at sf_cold
   In the modes testbench at sf_cold a challenger 6.4 nA outside code 1's
   band had not taken over 20 us after the code changed, and the phases
   after it were judged against the wrong winner (4 index errors). A phase
   in which the winner must move now lasts 30 us, and 40 us for the 2.4 %
   lead at code 0, the resolution testbench's time for its 2 % cases.

Index held over from a tie
   The modes testbench counted one index error at every corner. After the
   tie and dark phases, which expect no particular winner, the readout
   still showed channel 13 while the next phase's winner, channel 9, was
   being decided, and the measurement allowed only the new winner and the
   previous phase's expected one, which was none. An index that the phase
   before ended on may now stand until the new winner arrives, and a third
   index is still an error (tests index_held_after_tie and
   index_third_after_tie).

State of the sweep's first point
   ``echo $&v(xdut.d5)[0]`` printed the whole vector followed by ``[0]``,
   so the state file held one garbled line and the measurement stopped on
   it. The first point is now taken into a vector with ``let`` and printed
   from there.

Output stage's extraction and the finger folder
   layout/merge_parallel.tcl stopped on the filter resistor's lines, which
   carry no W. It now copies every line that is not a transistor as it is.

Resistor next to the switch
   The first placement left the resistor 0.2 um from the power-down
   switch's diffusion, against 0.48 um for poly resistor to diffusion and
   0.525 um for the precision resistor's implant to N+ diffusion. The gap
   is 1.2 um.

Mode decoder risers
   The source and drain risers of the mode decoder started 0.65 um from the
   gate and touched the generator's strip metal at less than 0.14 um, 177
   metal 1 spacing errors. They stand 0.78 um from the gate at a device
   pitch of 2.2 um.

Replica's copy of the legs
--------------------------

The entries below come from ``signoff run -j 2 signoff/wta_out.toml --only
drc,lvs,pex`` on layout/wta_out.tcl as it was at that step, with the
coupling capacitances read from the extracted netlist.

Notches in win's route
   win first rose on metal 3. Its wires stopped at each other's centre
   lines, and a 0.3 um wire left the 0.5 um pad of the via at the
   restoring inverter. Both left notches under 0.3 um, which Magic (met3.1,
   met3.2) and KLayout (m3.1, m3.2) flagged at both ends of the route. The
   route now turns only inside via pads, and the jog from the inverter's
   via is as wide as the pad.

win beside og
   On metal 3 at x = 5.1 um, 0.2 um beside og's metal 2 along the filter,
   win took 3.1 fF from og. At every edge of win that steps the filter's
   1.1 pF by about 5 mV, which moves the legs' current by about 15 % until
   the filter settles (computed for weak inversion). Run over the ring's
   side strip on metal 3, win still took 2.0 fF. It now rises on metal 4
   over the side strip and takes 0.77 fF from og.

CI time with the modes
----------------------

The entries below come from the project's CI run of commit 5327f4f (it
ended after 52 minutes with exit code 2), from ``signoff run -j 8
signoff/wta16.toml`` of commit 1293cdb run alone, from ``signoff sim`` of
single testbenches at tt, and from copies of their decks run by hand with
ngspice's ``rusage``.

Flow under make signoff
   The flow testbench stopped after 20 s: "No rule to make target
   .../2_1_floorplan.sdc". ``make signoff`` runs the configurations side by
   side with ``make -j``, and its MAKEFLAGS (the job server and -k) reached
   ORFS's own make through flow/run.tcl, so ORFS's stages started out of
   order. flow/run.tcl now clears MAKEFLAGS, MFLAGS, MAKELEVEL and
   MAKEOVERRIDES before it calls make; ``make -j4 flow`` then finished in
   74 s.

Steps of 20 ns
   Every macro testbench ran with ngspice's largest step at its 20 ns print
   step, so the decision testbench took 6298 time points for 125 us. With
   the largest step at 100 ns it took 1315 points and 2.4 times less time
   for a decision time of 7.365 against 7.368 us at tt, and the resolution
   testbench at tt took 132 against 490 s with the same one-hot results.
   The model's point run reads currents at one instant: with 100 ns there
   the tail's sum read 1.50 against 1.78 uA while every node voltage agreed
   within 0.01 mV, and the model testbench stopped at tt with "no I_K in
   the array's supply". The Verilog-A model's decision deck stopped at
   "timestep too small" 0.4 us after pd fell. Both keep 20 ns.

Function testbench past its time-out
   The function testbench (525 us at tt, with the readout co-simulated) had
   not finished after 30 minutes. Of the wakeup testbench's 11346 time points
   (145 us), 9534 lay within 60 ns after a clock edge: each edge of the pulse
   source has two corners, after which ngspice restarts its step below
   0.1 ns, and the clock tree's two buffers switched 0.5 pF on the logic's
   rail inside the edge. On the first 40 us of the wakeup deck, 1 ns edges
   gave the same number of points, Gear integration 30 % more, a smooth
   clock (tanh of a sine, without corners) ran slower still because the step
   shrank by trial at every edge, and removing the tree's buffers halved the
   points. The clock now comes from a digital source into the
   co-simulation (XSPICE d_osc, rising at 0.5 us and every 1 us after, as
   before), and the tree's charge is drawn from the rail as its average
   current, C V f. The wakeup testbench at tt then took 137 s (wake-up
   20.45 against 20.46 us, no index error) and the function testbench 461 s
   (no index error). The rail's drop under the tree's edges remains the
   logic supply's own row, on bench/logic_rail.sp.

Model block runs in the compatibility mode
   The sign-off's .spiceinit selects ngspice's HSPICE compatibility mode,
   which solves each point of a dc sweep as a new operating point. The
   model's cell, replica, legs and row-amplifier runs are dc sweeps, and in
   the sign-off run at sf_cold they took about 9 minutes, where the same
   decks by hand took 45 s. They now run with plain continuation
   (deck::plain_init, as the hysteresis testbench does); their tables
   agreed with the sign-off run's within 0.4 mV and 0.03 %.

A minute before each macro deck simulates
   ``rusage`` on the decision deck gave "Subckt and Param expansion time =
   62.9 s" before the first time point. Each of the kit's fet subcircuits
   carries its own bins of model cards (about 5300 lines for nfet_01v8),
   and the macro instantiates 1557 devices; removing every extracted
   capacitor saved 7 s of it. A reset after an alterparam expands the
   netlist again, about 30 s a time. Eight such runs side by side took 79 s
   each. CI ran about ninety macro decks. The model testbench ran six
   transistor decks at every corner; they are now one transient with the six
   stimuli one after another, each woken from power-down (deck::joined),
   and each step is given about twice its slowest decision. The model's
   point run alters its ac sources instead of three resets. Each mismatch
   seed is a run of its own and the 40 seeds are the specification's. The
   mismatch run was judged 19.5 us after pd fell instead of 44.5 us in the
   CI run of commit b632faa (the first seed's winner had risen 3.9 us after
   pd fell in an earlier run). All 40 seeds chose the correct winner there,
   but in seed 23 the winner's output rose 9 us after pd fell and the
   runner-up's d was still rising at the end of the record, so a late
   change could have gone unseen; the run judges at 44.5 us again. The
   cell-loop row with casc_en high moved to the recorded modes
   configuration, and the hysteresis sweep with its planted fault, which
   took about 6 minutes a corner and as long again in the fault stage.

Array testbench on the drawn row amplifier
   ``make model-sweeps`` stopped at its array run: "the measure vdsat_cg
   found nothing" at every corner. The array testbench reads the row
   amplifier's CG by its device name (xrow5.xmcg0), and in the macro's
   configuration, where the row amplifier is drawn, the extraction renumbers
   its devices; no row of that configuration uses the array testbench, so CI
   did not show it. The sweeps now take the array testbench from wta_array's
   own configuration, where only the array is drawn, as its winner_share row
   does.
