Design review
=============

The plan was read by reviewers who had no part in it, with only the
specification and the plan in hand. They worked concrete cases through it by
hand and from the kit's model cards; nothing was simulated in the review
itself. We keep each finding that held, with its fix and the testbench or run
that now covers it. The second group came from a later reading of the plan and
was checked against the first transistor-level cut. The numbers in the
failing cases are the reviewers' hand estimates. In the first two tables the
figures given in a fix come from the schematic, from the cell testbenches run
while the cell was designed. The current figures of every row are in the
README's results.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Power-down with the detectors still pulling. csn held at vdda leaves d
       undefined and every T2 conducting into its output diode; even with d at
       vdda, sixteen lvt T2 leak 0.25 to 2.6 uA at fs and 70 C, and
       minimum-length lvt switches add about 3 nA each.
     - serious
     - Each d is clamped to vdda by a pfet_01v8 switch, each output diode is
       opened by a series switch, and lvt devices stay in the signal stack.
     - ``powerdown`` at every corner, fs_hot included, detectors pulling
   * - 2
     - The power-down figure was I(vdda) less the input currents. In
       power-down the inputs fall below vssa, turn the CG devices on, and the
       difference goes negative, hiding up to 3 uA.
     - serious
     - The detectors are transistor sinks that stop near vssa. The figure is
       I(vdda) alone, as a magnitude, and the lowest in[i] is printed beside
       it.
     - ``powerdown``: ``i_pd_na`` and ``min_in_v``
   * - 3
     - Headroom was budgeted at ss. The kit's sf corner moves pfet_01v8_lvt
       by 0.149 V, so at 1.62 V, 0 C and 300 to 400 nA the CG leaves
       saturation.
     - serious
     - The slow corner is sf, 1.62 V, 0 C and the fast one fs, 1.98 V, 70 C.
       The input range is 0 to 300 nA and I_B is one long sink, so in[i] can
       sit near 0.13 V.
     - every row at sf_cold; ``wakeup`` with a 300 nA winner; ``array``
       prints the stack at 300 nA
   * - 4
     - The cell loop's budget did not close (26 to 39 degrees), and meeting
       45 degrees through C_D alone put the decision time at 10 to 13 us.
     - serious
     - I_TAIL of 2 uA with a wide T2, C_csn at most 2.7 pF, C_D about 100 fF,
       I_K only in regulated cells, and the exact three-pole criterion.
     - ``cell_loop`` (at least 45 degrees) at every corner with 240 and
       300 nA winners; ``decision`` at every corner
   * - 5
     - The readout logic on vccd was outside both current rows.
     - serious
     - The rows stay on vdda as the specification states them. The logic's
       power is to be reported beside them from the flow, and the logic is
       clock-gated by pd.
     - not built yet: the flow is on the pending list
   * - 6
     - The planned power-down fault (the tail's pd gate removed) cannot fail,
       because three other barriers block the path.
     - serious
     - The fault ties the bias bank's pd pin low at the top level, the only
       barrier on that path.
     - ``[[fault]] bias_pd_low``, fails ``spec:powerdown_current``
   * - 7
     - At fs_hot the booster's V_SG, which is T1's V_SD, falls below T1's
       saturation voltage, so T1 would track the booster's mismatch.
     - minor
     - The booster keeps T1 at least 50 mV into saturation at fs_hot, with
       its output inside the I_K sink's compliance at sf_cold.
     - ``booster_loop`` prints T1's saturation margin at each corner
   * - 8
     - The booster's margin was checked only with a 240 nA winner. In a dark
       scene the pole at s drops about twelve times.
     - minor
     - ``booster_loop`` runs at 240 nA and 20 nA, and the worse margin counts.
     - ``booster_loop``
   * - 9
     - The readout could sample during bias start-up with a settle count of
       0, and the first sample at 16 us lies close to the analog settling
       time.
     - minor
     - valid needs two equal consecutive samples, and the datasheet states
       the least settle count.
     - the logic's own testbench is not built yet (pending)
   * - 10
     - The half-ratio tail fault moved the decision time by only 0.3 us, and
       moving a T1 finger to its neighbour would only give a property error.
     - minor
     - The tail fault is a quarter ratio and must fail a named row. The
       layout fault ties a finger's drain to the neighbouring cell.
     - ``layout_finger`` in signoff/wta_array.toml, caught by lvs; the tail
       fault comes with the model (pending)
   * - 11
     - The decision budget used an average pull of 24 nA at typical; at ss
       the total is about 6.8 us before extraction.
     - minor
     - The decision time is budgeted at sf_cold, with a swing-limited loser
       as the fallback.
     - ``decision`` at every corner
   * - 12
     - One reading took the mismatch row to run at every corner.
     - none
     - No change: a row with samples and no corners runs at typical.
     -

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Encoding win[] before synchronising it. After a winner drops out, no
       cell holds half the tail for a few microseconds; if the next win bit
       rises just before a clock edge, a fast one-hot flag and slow index
       bits can be captured as one bit set with index 0, equal to the
       previous sample, so valid rises on a channel that never won.
     - serious
     - Each win bit is registered on its own and only the registered word is
       encoded. valid needs two consecutive registered words that are both
       one-hot and equal.
     - ``wakeup`` and ``function`` through the RTL in co-simulation; the
       ``logic`` testbench's cases skew_two_hot_sample, skew_empty_sample
       and skew_clean_swap change bits 1 to 3 ns from a clock edge
   * - 14
     - The cell may not meet both its 45 degree loop margin and the 10 us
       decision time: sixteen 22 um2 T1 gates put about 2.7 pF on csn and
       T1's channel-charge lag costs about 20 degrees, so C_D near 180 fF
       would be needed and the decision time would reach about 12 us.
     - serious
     - Held on the first cut: a MIM C_D of 7 x 7 um gave 41.9 degrees at
       fs_hot and 11.1 us at sf_cold. The suggested limiter that throttles Tc
       was simulated and dropped, because every loser then feeds its I_K sink
       and the array drew 3.5 uA. C_D is an lvt MOS capacitor that is
       depleted while a loser rests near vdda, and Tc is smaller; both rows
       are met at every corner.
     - ``cell_loop`` and ``decision`` at every corner

Review of the first cut
-----------------------

The first cut was read again against its own runs, woken with input scenes it
had not seen, and run at crossings of the specification's ranges, and the
remaining plan (layout, model, logic testbench, flow) was read with it. These
findings came out of that reading. The figures in the fixes come from the
schematic or from the extracted array, as each says, and the runs that made
them are named in the README, doc/failures.rst and doc/crossings.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The decision at sf_cold took 9.76 us on the schematic and about
       9.55 us at ss, 1.62 V, 0 C. The new winner's d slews about 1.2 V on a
       20 nA lead, so each fF that the drawn array adds to d costs about
       60 ns, and the layout can only add.
     - serious
     - T1 became two W=0.8 L=10 fingers (16 um2 in place of 24 um2), which
       unloads csn and bought cell-loop margin, spent on a smaller C_D (W=2.8,
       about 96 fF). The schematic with its estimated loads gave 8.14 us at
       sf_cold and 7.98 us at ss, 1.62 V, 0 C. With the array extracted the
       decision takes 8.62 us at sf_cold, and the slowest crossing is
       8.95 us.
     - ``decision`` at every corner with the array extracted; the crossings
   * - 16
     - With the T1 fingers mirrored, the long wire of a channel is s, which
       falls about 0.66 V when the channel wins (about 33 ns per fF). Fingers
       side by side along their length would give channel 0 about 42 fF of s
       wire.
     - serious
     - The fingers stand in two mirrored rows with the gate length vertical,
       channels 0 to 15 in one and 15 to 0 in the other, and the s tracks run
       between the rows. The extraction gives 8.9 to 13.9 fF on s and 12.0 to
       12.9 fF on d, device fringe included, so s stays above the 5 fF aim.
       The decision testbench also steps channel 2, the channel with the most
       wiring on s and d by that weighting.
     - ``decision`` (phase ``step_long``), extracted
   * - 17
     - The cell loop had 47.4 degrees at fs_hot, losing about 0.2 degrees for
       each 1 % rise of C_csn/C_D, so the drawn csn and a smaller C_D could
       take it under its 45 degree row.
     - serious
     - The smaller T1 raised the margin to 56.9 degrees before C_D was
       narrowed. csn and csg stay separate ports of the drawn array, joined in
       the analog top, so the loop is broken on the extraction. The extracted
       csn carries about 155 fF, and the loop keeps 50.8 degrees at fs_hot and
       50.5 degrees at the worst crossing.
     - ``cell_loop`` at every corner with the array extracted; the crossings
   * - 18
     - The readout logic on vccd leaks about 65 to 120 nA at ff and 70 C in
       power-down, against 50 nA, and draws about 0.9 uA at 1 MHz.
     - serious
     - wta_logic_supply in wta16: a pfet_01v8 header (W=4 L=0.35) from
       vccd to the logic's rail, which is held at vssd in power-down, nfet
       clamps on index and valid, and a supply-good detector with a release
       delay that holds the logic's reset until the rail is within 0.1 mV of
       vccd.
     - ``powerdown`` adds the vccd current to its figure; ``wakeup`` runs the
       logic from the held reset through the clamps; ``logic_supply``
       testbench
   * - 19
     - A tail at a quarter of its ratio leaves no output asserted, so the
       decision testbench errors and the model row fails only by crashing.
     - serious
     - The model's command testbench prints its fitted I_TAIL under the row
       ``model_tail_current`` (1.55 to 2.45 uA). At 0.7 of the ratio the
       transistors still failed to drop the old winner at fs_hot, so the
       planted fault sets the tail at 0.8 of its ratio, where they decide at
       every corner and the fitted tail falls to 1.42 to 1.49 uA.
     - ``tail_ratio`` fault failing ``model_tail_current``
   * - 20
     - At fs_hot the winner of a 2 % lead clears the output threshold by
       about one threshold sigma, and the mismatch row runs at tt alone.
     - minor
     - The mismatch testbench's 40 seeds also run at sf_cold and fs_hot
       outside CI. Both gave 40 of 40 on the drawn array. The least d gap was
       268 mV at fs_hot.
     - ``make mismatch-corners``, recorded in doc/crossings.rst
   * - 21
     - The array testbench probed inner nodes (x5.s, a device's vdsat), which
       the flat, renamed extraction does not have.
     - minor
     - The array testbench reads the array's ports only. Its 2 % lead gives
       the drawn array's own row, the winner's share of the tail (at least
       0.7). T1's saturation margin is printed by ``booster_loop``.
     - ``array`` in signoff/wta_array.toml, extracted
   * - 22
     - A reset test that holds X on win[] after reset would make valid X on
       correct logic.
     - minor
     - The reset test drives X on win[] and settle_count only while reset or
       pd is asserted, then known values, and counts the output bits that
       are ever unknown after the first release. Each phase must also end
       with valid on its winner.
     - ``logic`` (logic.unknown_outputs)
   * - 23
     - The loop testbenches took their ac operating point from op and only
       printed the transient's state beside it, so an op in the no-winner
       state would still have given a margin.
     - minor
     - Both loop testbenches write the transient's end and the operating
       point on d and csn, and the post script gives no margin and fails the
       run when the two differ by more than 10 mV. Its tests hold a pair
       9 mV apart that passes, pairs 11 mV apart either way that fail, the
       worse of two cases in both orders, and a missing or garbled state.
     - ``booster_loop`` and ``cell_loop``; tests/loop.test.tcl

Review of the finished macro
----------------------------

The signed-off macro was read again as a finished block: the drawn array and
its extraction, the model and its fit, the readout with its flow and supply,
and the whole macro against 24 input scenes it had not seen, at tt, sf_cold
and fs_hot. The failing cases below were read from those runs. The figures
in the fixes name their runs here or in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The same macro testbench run twice gave two readouts. At fs_hot two of
       72 unseen-scene runs held valid high with index bit 1 missing for
       25 us while win[] was clean, and reruns passed. Icarus's co-simulation
       shim runs in a thread of its own and lost an output event under load.
     - serious
     - The macro testbenches run the readout in Verilator (vlnggen), built
       from the RTL by the Makefile and evaluated in ngspice's own thread,
       through one input and one output vector. The readout's own testbench
       and reset test stay in Icarus.
     - ``make repeat`` (function and wakeup three times at fs_hot, two runs
       side by side, index, valid and win[] compared sample for sample),
       recorded in the README; the index_errors rows
   * - 25
     - Active current counted vdda alone. The routed readout drew 1.46 uA at
       tt and 1 MHz, so the macro took 3.76 uA on both supplies against
       3 uA. Every flip-flop was clocked every period, and the latch-and-AND
       clock gate cost extra clock buffers.
     - serious
     - The readout's registers run on the kit's integrated clock gate
       (sky130_fd_sc_hd__dlclkp_1), enabled by a change detector that
       compares win[] with the registered word through two flip-flops on the
       free clock, so the clock stops between winner changes. The free
       branch of the clock tree is built of small buffers without latency
       balancing. The 3 uA is split into two rows of our own, vdda at most
       2.6 uA and vccd at most 0.4 uA at tt.
     - ``vdda_budget`` (supply testbench) and ``logic_current_tt`` (flow)
   * - 26
     - The model ran at 27 C at every corner while its parameters were
       fitted at the corner's temperature.
     - serious
     - Every model deck takes the corner's temperature, and the bench fails
       when ngspice's log reports another.
     - ``model`` at every corner
   * - 27
     - The model's input was an ideal current with a fixed pin level, which
       ate the winner's lead at sf_cold. Its decision time was not monotonic
       in the lead there, and the two benches were fed differently.
     - serious
     - The pin is a node of the model, with the row amplifier as a
       common-gate device fitted from a wta_rowamp block run. Model and
       transistors are fed through the same detector.
     - ``model`` stimuli at several levels and leads; ``make model-sweeps``
   * - 28
     - Tc's gate charge was scaled from C_D by area and counted twice. The
       one compared figure agreed because errors of opposite sign cancelled.
     - serious
     - Tc's gate charge is fitted from a gate-charge ramp. The model's own ac
       admittance at a winner's and a loser's d must match the transistors'
       within 5 %, and the model row is the worst of several stimuli.
     - ``model`` (model.decision_error_pct, the admittance check)
   * - 29
     - The drawn array had no guard ring. Its csn well ended 0.5 um from the
       edge where the output stages will sit, so a neighbour's well could
       merge with csn, which DRC of the array alone cannot see.
     - serious
     - A vssa p+ ring surrounds the array with every n-well at least 1.3 um
       inside it. T2 is folded into two fingers, which makes csn about
       40 fF lighter.
     - ``drc`` of wta_array
   * - 30
     - DRC and LVS cannot see the matching: with the four T1 dummies removed,
       or the mirrored row reordered, both still pass, because fingers are
       merged and dummies dropped before comparison.
     - serious
     - ``make check-matching`` reads the device lines of Magic's extraction,
       maps each T1 finger to its channel, and requires equal centroids, two
       fingers a channel and four dummies. It runs in ``make test``.
     - faults ``layout_dummy`` and ``layout_mirror`` in wta_array, each
       passing DRC and LVS and failing the check; tests/matching.test.tcl
   * - 31
     - The d pins sat 14 um inside the array, so the route from each row
       amplifier was unbudgeted while extraction already cost 1.14 us at
       sf_cold.
     - serious
     - The d pins sit on the array's top edge at the channel pitch, on
       metal 2. csg has one gate-contact rail. The route inside the array
       now costs 16.5 to 18.5 fF on each d (was 12.0 to 12.9 fF).
     - ``decision`` at sf_cold, extracted
   * - 32
     - With previous_one_hot dropped from the agreement, the readout
       testbench still passed: channel 0 after a dark scene and channel 14
       after the two-hot word 8 and 6 get valid one clock early.
     - minor
     - Both cases are in the readout testbench, and the slip is a planted
       fault.
     - ``logic``; fault ``logic_previous``
   * - 33
     - The reset-removal check at the flip-flops had 0.087 ns at the flow's
       fast corner and less at ff and -40 C, which the flow does not time.
     - minor
     - The reset release reaches the registers from a flip-flop on the
       falling edge of the gated clock, half a period from their rising
       edges.
     - ``flow`` (removal slack printed at both corners, hold slack row)

The findings on the array's edge, applied to the drawn leaves
-------------------------------------------------------------

Findings 29 to 31 were met on the array first. The four leaves drawn after
it were laid out against the same three points; the table says how each
leaf answers them and which run or check covers the answer.

.. list-table::
   :header-rows: 1
   :widths: 12 24 24 24 16

   * - Leaf
     - Guard ring and wells (29)
     - Matching that DRC and LVS cannot see (30)
     - Pins on the edge and wires to the neighbours (31)
     - Covered by
   * - wta_rowamp
     - A vssa p+ ring whose side strips sit on the 2.5 um pitch lines and
       are shared by neighbouring channels. The leaf has no n-well: the CG
       and the I_B sink are nfets.
     - The CG is one device in five W=1 fingers; the sixteen channels match
       as copies of one cell. No script checks it.
     - d on the bottom edge on its channel's d pin, so the bank abuts the
       array with no wire between them; vcg (30 um) and nib (54 um) from
       the bias bank are loaded in wta16 from the floorplan's lengths.
     - signoff/wta_rowamp.toml (DRC, LVS, pin row); ``decision`` at sf_cold
       on five extractions
   * - wta_out
     - A vssa p+ ring with the pfets' n-well 1.3 um inside its inner edge,
       side strips shared on the 5.6 um pitch.
     - The one-finger copy sits between two runs of 25 diode fingers, at
       their centroid. ``make check-matching`` extracts the stage and
       requires fifty diode fingers, one copy and the copy at the centroid.
     - o on the top edge towards the array (3 to 27 um routes in wta16),
       win on the bottom towards the readout.
     - signoff/wta_out.toml (DRC, LVS, threshold row, fault out_centroid
       through the matching check)
   * - wta_bias
     - A vssa p+ ring; the pfet rows share one n-well at least 1.3 um
       inside it.
     - The nk mirror's units and the tail and cascode reference stacks each
       stand in a common-centroid row closed by dummies. No script checks
       the centroids; the tail ratio is watched through the tail current.
     - nk, ptail and pcas on the right edge at the array's heights (7 um
       each); pdb 53 um, pstarve 38 um and pd 141 um, the longest wire,
       all loaded in wta16 from the floorplan's lengths.
     - signoff/wta_bias.toml (DRC, LVS, tail row); fault tail_ratio, drawn
       in the layout, caught by wta16's model tail row
   * - wta_logic_supply
     - A vssd p+ ring with the header's n-well 1.3 um inside it.
     - None needed: the block holds a header, clamps, decoupling and a
       rail detector, and no matched pair.
     - vccd, rst_n and pd on the left; vlogic, rst_logic_n, index and valid
       on the right towards the readout (3 um each).
     - signoff/wta_logic_supply.toml (DRC, LVS, rail-drop and
       reset-release rows)

Review of the plan beyond the specification
-------------------------------------------

The plan for the two modes was read against the landed macro by arithmetic
alone, before either mode was built. Each fix below is in the circuit, and
the last column names the row or run that covers it. The figures of those
rows are in the README's results, named by their runs.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - The winner's T1 carries its input plus I_B and its hysteresis
       current, so a bare replica would copy 30 nA for a 20 nA input
       (+50 %). In a tree the error adds up at every level, and a root's CG
       could leave saturation at sf_cold.
     - serious
     - The replica's diode node sinks a matched I_B unit and a copy of the
       winner's own hysteresis legs. Fixed units could not follow the
       winner's share of the tail (19 to 30 % low at code 3 and 20 nA), so
       every output stage carries a second copy of its legs, switched by the
       code bits and by its own win, onto hrep. Both sink through an nfet at
       vcg, at a pin's level.
     - imax_copy (20 to 300 nA, codes 0 and 3, imax at 0.10 and 0.25 V,
       every corner, signoff/wta16_modes.toml); copy_at_pin
       (signoff/wta_imax.toml); fault replica_ib in both; hysteresis_cg_saturation
       (a 300 nA winner at code 3, every corner)
   * - 35
     - The replica's diode sits at its V_GS while the copy sits at a
       receiving pin's 0.10 to 0.25 V, so the copy loses exp(-V_DS/U_T)
       (3.4 % at 0.10 V and 70 C) plus DIBL.
     - serious
     - A gate at vcg alone left 4 % between the two held levels. A small
       amplifier now drives the diode's cascode so that the diode's drain
       follows imax. Its tail is a unit of the array's tail, and a fifth
       diode finger on its own cascode at vcg keeps the diode's gate near
       its working level when a receiving pin in power-down makes the
       amplifier close the cascode.
     - imax_copy at 0.10 and 0.25 V; imax_pair and imax_pair_decisions
       (two macros, the receiver woken for each case, every corner,
       signoff/wta16_modes.toml)
   * - 36
     - With casc_en high the replica's booster takes its I_K from the shift
       line, so the winner's T2 carries about 5 % less and a 2 % lead at
       fs_hot clears the output threshold by less.
     - serious
     - A 100 nA unit from ptail, switched by casc_en, feeds the shift line.
       Resolution, the decision steps and the cell loop run with casc_en
       high too.
     - resolution_casc and decision_time_casc (signoff/wta16_modes.toml);
       cell_loop_casc (signoff/wta16_modes.toml), every corner
   * - 37
     - A hysteresis leg that copies the winner's T2 current into its input
       puts a negative capacitance of about 27 fF on d at code 3, about 8
       degrees of the cell loop at fs_hot.
     - serious
     - The legs take their gate from od through a kit poly resistor into a
       MOS capacitor, a pole near 60 kHz against the loop's 1.5 MHz
       crossover. The kit's high-value poly resistors are silent in ngspice
       and carry their temperature coefficient, so the filter's kT/C is left
       out of the noise figures.
     - cell_loop_hyst_phase_margin and booster_loop_hyst_phase_margin
       (code 3, every corner, signoff/wta16.toml); the takeover rows at
       codes 0 to 3 (signoff/wta16_modes.toml)
   * - 38
     - OpenSTA's static probabilities charge the gated flip-flops at about
       86 % of their clock power whatever the circuit does, so the vccd row
       could never show the clock stopping.
     - serious
     - The vccd figure takes its switching activity from a timed gate-level
       run of the routed netlist (a steady winner, one change per 1000
       clocks), read back by OpenSTA, with the enable's duty printed beside
       it.
     - logic_current_tt (the flow's tt power row)

Power-up with pd held low
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - Supplies ramped from 0 V with pd low leave the bias bank at zero
       current, every output asserted and valid low.
     - serious
     - A diode from nk to vcg starts the bank.
     - startup_pd_low, every corner
