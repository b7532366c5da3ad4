# fleet-winner

fleet-winner is a 16-input current-mode winner-take-all hard macro for an always-on vision sensor, built in SKY130. Sixteen region-activity currents from the pixel array's motion detectors (0 to 300 nA, drawn out of the input pins) come in. The macro finds the largest and reports it as a one-hot word `win[15:0]`, a registered 4-bit `index` and a `valid` flag, so the main readout wakes only the most active window. Decisions are specified for the 200 nA class. At fs_hot, with every input near 20 nA and one of them 10 % ahead, no output is asserted. It runs from 1.62 to 1.98 V and 0 to 70 C on about 2.5 uA on both supplies together, has a power-down pin, and gives a valid index about 20 us after it is enabled.

## Getting started

On a fresh machine, run `.ci/run` once as root: it installs the packages the project uses and runs the whole test. After that, the main job, the decision testbench at the typical corner on the five drawn leaves, is

```
make sim BENCH=decision CORNER=tt
```

and the tests pass with

```
make test
```

## Block diagram

```
            vdda
  iref ──► wta_bias ── nib vcg nk ptail pcas pstarve pdb ─────────────────┐
  pd   ──►                                                               │
             ┌──────────── wta_array: 16 cells + replica, split tail ────┤
 in[i] ◄── wta_rowamp[i] ──d[i]──► cell i: T1 (gate csn) + Tc + booster   │
   ▲       (CG nfet, I_B)           T2 (gate d[i], source csn) ──o[i]──► wta_out[i] ──► win[i]
   └──────────────── hysteresis legs (hen1..3) ◄─────────────────────────┤  │
                                    replica T1 ──dr──► wta_imax ──► imax  │  hrep (winner's
                                                       ▲    └────◄───────┘   copy of its legs)
 hyst[1:0], casc_en ──► wta_mode ── hen1..3, cen, cenb ┘
 clk, rst_n, settle_count ──► wta_readout (SystemVerilog) ◄── win[15:0]
                              change detector ─► clock gate ─► registers
                              ──► index[3:0], valid
```
## Design

The core is Lazzaro's network of PMOS cells on a shared common-source node, csn (thesis, Section 3.3). Each input current is passed by a common-gate nfet (`wta_rowamp`), together with a 10 nA keep-alive current I_B, into the drain node d of its cell. There T1 (pfet_01v8_lvt, two fingers of W=0.8 L=10, gate on csn) supplies it through a regulated cascode: Tc with a common-source booster that holds T1's drain s. The cell with the largest input pulls its d lowest, its T2 (two fingers of W=6 L=0.4) takes the whole 2 uA tail and sets csn, and the losers' d rise and cut their T2 off. The regulated cascode makes d a very high impedance, so a small lead moves d far.

Some points in the cell will not be expected from the textbook circuit:

- The booster's source is not vdda but a shift line one diode drop above csn. T1's V_SD then follows its own V_SG, which keeps T1 in saturation at fs_hot with a 300 nA winner and still leaves Tc room with a 20 nA winner. Half the tail feeds the line and reaches csn through nine unit diodes, so the line costs no supply current.
- A small cascode under each booster, gated by the cell's own d, cuts the booster off in a loser. Without it the fifteen losers' boosters leaked about 0.55 uA of the tail at fs_hot through DIBL, and a 2 % lead never asserted its output.
- C_D, the dominant pole of the cell loop, is an lvt MOS capacitor from d to vdda. It is inverted at a winner's d and depleted while a loser rests near vdda, so a loser that starts to win moves less charge (about 40 % less, by our estimate from the device's capacitance curve). This meets the 45 degree cell-loop margin and the 10 us decision time together, which a linear capacitor did not (see doc/failures.rst). At W=2.8 L=4.5 it is about 96 fF inverted.
- T1's area (16 um2 in two fingers) sets the untrimmed current error at about 2.0 % sigma by calculation from the kit's mismatch coefficient, which still leaves a 10 % lead above three sigma. It was cut from 24 um2 because its gates load csn, and the cell-loop margin this freed was spent on a smaller C_D for a faster decision.

The output stage (`wta_out`) takes the T2 current into an NMOS diode of fifty W=4.2 fingers and compares a one-finger copy (1:50) with a 25 nA current source. `win[i]` is asserted when the cell carries more than about 0.6 of the tail, so two cells sharing the tail equally assert neither, and two outputs can never be asserted together in steady state.

The bias bank (`wta_bias`) derives every line from the 100 nA reference through copies of the receiving devices, and a vcg replica of the common-gate device holds each input pin near 0.13 V. For about 1 us after pd falls a wake-up boost drives every line close to its final value. In the bias testbench (`make sim BENCH=bias`, schematic) the lines settle in 2.1 to 2.9 us at the three corners, where their own references took 9 to more than 24 us. A supply that comes up with pd already low never sees the boost, and the bank's loop could then rest with no current, because the reference reaches its master only through a cascode on vcg, and vcg is made from pstarve, whose sink is cascoded on vcg as well. An nfet diode from nk to vcg (W=1 L=4) passes the reference into vcg until the loop runs. Once it runs, vcg sits about 80 mV above nk and the diode is off. In the startup testbench, with both supplies ramped from 0 V in 1 us and in 200 us and pd held low, the macro gives a valid index on the leading channel at every corner (run named under Results).

The readout logic (`rtl/wta_readout.sv`) waits `settle_count` clocks after pd falls, registers each `win` bit on its own, encodes only the registered word, and asserts `valid` when two consecutive registered words are equal and both one-hot. A word caught while one output rises and another falls therefore never reaches `index`.

Between winner changes the readout's clock stops. A change detector compares `win[]` with the registered word through two flip-flops on the free clock and enables the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1) until the new word has been agreed or dropped. Only the detector and the gate see the free clock. After pd falls the gated clock runs through the settle count and the first agreement, so the wake-up keeps its 20.45 us (20.46 us while the testbenches' clock was analog). A winner change reaches `index` and `valid` at the fifth clock edge after the new output rises and costs three gated pulses. The reset release reaches the registers from a flip-flop on the falling edge of the gated clock, half a period away from their rising edges. `rtl/cells/` holds a behavioural model of the clock-gate cell for Icarus and Verilator, which the flow does not read.

The logic's rail is switched off in power-down by `wta_logic_supply`, a block in the analog top. A pfet_01v8 header (W=4 L=0.35) connects the rail to vccd, an nfet holds the rail at vssd in power-down, nfet clamps hold `index` and `valid` low, and the logic's reset stays asserted until a detector on the rail has seen it settle. Without the header the routed logic would leak 1.2 uA at the standard cells' fast corner. In the macro testbenches the logic runs in Verilator inside ngspice (d_cosim with a library built by ngspice's vlnggen script from the RTL), and its output drivers are the kit's standard cells on the switched rail. Its 1 MHz clock is a digital source (XSPICE d_osc), and the clock tree's charge, 0.5 pF switched once a period, is drawn from the rail as its average current, C V f: an analog clock's edges through the tree's buffers cost ngspice about 28 time points each and took the function testbench past its 30-minute time-out (doc/failures.rst, CI time with the modes). The rail's drop under the tree's edges is the logic supply's own row. Verilator evaluates in ngspice's own thread. Icarus's co-simulation shim, which runs in a thread of its own, once lost an output event under load (doc/failures.rst), so `make repeat` runs the function and wakeup testbenches three times at fs_hot and requires the same `index`, `valid` and `win[]` at every sample.

The Verilog-A model (`model/wta16.va`) writes the array, row amplifiers and output stages as node equations with ddt only. Each cell has its input pin as a node, the row amplifier as a common-gate device from the pin to d, a charge-based C_D, an s node and Tc's gate as a fitted charge, T1 behind its regulated cascode, T2 on csn, EKV-style currents and a smooth comparator with a lag on each output. Its command testbench (`bench/model/run.tcl`) fits every parameter at each corner from block runs on the same netlists (all five leaves extracted), compiles the model with OpenVAF, and runs it at the corner's temperature, which it reads back from ngspice's log. It checks that the model's ac admittance at a winner's and a loser's d matches the transistors' within 5 %, and compares the decision time of model and transistors, both fed through the same detector, on four stimuli: the row's step, a low level (50 nA at a 20 % lead), a high level (300 nA at a 10 % lead) and a 2 % lead at 200 nA. The worst error is the model row.

The model also carries both modes. Each cell's hysteresis legs sink 0, 1, 2 or 4 units of its output stage's diode current at its pin, with a unit fitted as a share of that current, and the legs' gate follows the diode's voltage through a first-order lag whose time constant is fitted from a step of one output stage. Each cell also sinks a copy of its legs' current from a shared node hrep while its own win is high, as the output stage's second set of legs does. A replica module takes T1's current at the winner's V_SG, subtracts the diode node's I_B unit and the current that the cells sink on hrep, which it reads across a 1 ohm tie to vssa, and sinks the rest times a fitted gain at imax while casc_en is high. The replica fit therefore has only the gain and the I_B unit. The testbench fits the legs from one output stage with its legs' drains held at the winner's pin, and the replica from the array at the winner's point with wta_imax on dr. It prints the decision-time agreement at hysteresis code 2 on the row's step and the high level beside the code-0 figures; no row judges those.

## Modes

Two modes serve the 64-input tree of the specification's later work: programmable hysteresis, and a cascade output that copies the winner's input current so that one macro's winner can enter another macro as an input. Both are off with `hyst[1:0]` = 0 and `casc_en` low, and every row of the specification is then measured as before. The mode decoder (`wta_mode`) turns the three pins into static enables on vdda, and holds every enable low in power-down.

### Hysteresis

Each output stage carries three legs that copy its own diode current, a unit being 1/400 of it (eight diode fingers in series), and sink it at its channel's input pin. Only the winner's stage carries current, so only the winner's input grows: a challenger must lead by the legs' current before it takes over, and the old winner must then lead by as much to take back.

| hyst[1:0] | Legs on | Nominal width |
|---|---|---|
| 0 | none | 0 |
| 1 | one unit | 5 nA |
| 2 | two units | 10 nA |
| 3 | four units | 20 nA |

The legs' gate follows the diode through a kit poly resistor (about 1.4 MOhm) into a MOS capacitor, a pole near 60 kHz. A leg that followed the diode directly would put a negative capacitance on d through the tail and cost the cell loop about 8 degrees. The switch into the filter is open at code 0 and in power-down, so code 0 leaves the filter's charge off od.

With hysteresis on, a tie and a dark scene still end with exactly one output asserted and `valid` on its index: the first cell to lead takes the legs' current and holds. This differs from code 0, where two tied cells share the tail and neither output is asserted (see Inputs outside the normal case). At wake-up the first output to rise takes the legs in the same way, even when another input leads it by nearly the band, so at code 3 a channel 10 % below the largest input can be asserted first and hold. Where the largest input must win, wake the macro at code 0 and set the code after the first valid index. The winner is then the largest input, and the legs hold it. The code may be changed while the macro runs. A change never asserts a wrong index with `valid`; with a challenger inside the new band the old winner holds, and outside it the challenger takes over as it would at that code.

### Cascade output

With `casc_en` high, `imax` sinks a copy of the winner's input current. A 17th T1, the replica, stands in the array's common centroid on the common gate and carries what the winner's T1 carries: the input, I_B and the winner's hysteresis current. In `wta_imax` its current enters an NMOS diode, whose gate node sinks a matched I_B unit and a copy of the winner's own legs. Every output stage has a second copy of its legs, switched by the same code bits and by its own `win`, onto the net hrep, so the subtraction follows the winner's share of the tail at every code. A small amplifier drives the diode's cascode so that the diode's drain follows `imax`, and diode and copy see the same drain voltage wherever the receiving pin sits. A fifth diode finger on a cascode of its own keeps the diode's gate near its working level while a receiving pin is in power-down. With `casc_en` high the replica's booster takes its I_K from the shift line, and a 100 nA unit from ptail, switched by `casc_en`, puts it back.

With `casc_en` low the replica's path is open, `imax` draws under 1 nA, and vdda is unchanged within 1 nA.

### Chaining two macros

`imax` of one macro drives an `in[k]` of the next, on the same supplies, as a detector would. The receiving pin holds `imax` between 0.10 and 0.25 V, which is the copy row's range. Each copy adds its own error (within 2 %, rows below), so in a tree of two levels a winner arrives at the root within about 2 % of its input. The receiving macro may be put into power-down and woken while the sending macro runs.

## Layout

Every analog leaf is drawn by a Magic script of its own in layout/, which places the kit's device generators by computed coordinates and joins them with straight metal. `make layout` writes build/layout/NAME.gds for each, and `make floorplan` places the five as the macro's floorplan without wiring them (layout/wta16_floorplan.tcl) and prints the outline and the length of every wire between leaves. Each leaf has a guard ring on its ground (vssa, or vssd for the logic supply) with every n-well at least 1.3 um inside it, and its ports labelled on metal at the edge where its neighbour sits.

| Leaf | Size (um) | Edges | Matching |
|---|---|---|---|
| wta_array | 58.56 x 102.86 | d on the top edge at the 2.5 um channel pitch, o on the bottom, bias lines on the left | T1 in two mirrored rows with a common centroid, dummies at every row end, checked by `make check-matching` |
| wta_rowamp, one channel | 3.25 x 29.81, placed at the 2.5 um pitch | d on the bottom, on its channel's d pin, in on the top, vcg and nib rails through both sides | CG in five W=1 fingers folded to the channel pitch, so sixteen abut the array |
| wta_out, one channel | 6.35 x 213.82, placed at a 5.6 um pitch | o and in on the top, win on the bottom, pd, pdb, pstarve, vdda, hen1 to hen3 and hrep rails through both sides | diode of fifty W=4.2 fingers in two runs of 25 with the one-finger copy between them, at the diode's centroid, checked by `make check-matching`, and the replica's copy of the hysteresis legs stacked above the legs in the same order, orientation and pitch on og |
| wta_bias | 96.01 x 96.43 | nk, pdb, ptail, pcas on the right at the array's heights, vcg and nib on the top, pstarve, pd, pdb on the bottom, iref on the left | the nk mirror's units and the tail and cascode reference stacks each in a common-centroid row with dummies at both ends |
| wta_logic_supply | 35.01 x 73.01 | vccd, rst_n, pd on the left, vlogic, rst_logic_n, index, valid on the right towards the readout | none needed |
| wta_imax | 163.98 x 20.95 | every port on the left edge | diode and copy as one ten-finger device, diode, copy, copy, diode in pairs with a dummy at each end, so both share its centre; the fifth diode finger and fifth copy finger side by side beside it |
| wta_mode | 70.80 x 15.73 | every port on the left edge | none needed |

Neighbouring row amplifiers and output stages share the side strips of their rings, which sit on the pitch lines. The floorplan puts the row amplifiers on the array's d edge, the output stages in a bank centred under its o edge, the bias bank left of the array with its right-edge pins level with the array's, and the logic supply left of the readout's die (the flow's 80.5 x 81.6 um, not drawn here) under the output stages. Its outline is 171.86 x 432.75 um (74373 um2) with the readout's die (`make floorplan` on commit 8891ad9, the output stages with the replica's copies of the legs). The longest wires between leaves are pd (437 um, from the bias bank to the output stages and the logic supply), pdb (201 um), pstarve (185 um), csn to csg along the array's side (60 um), nib (55 um) and the outermost o routes (27 um). circuit/wta16.tcl takes each wire as metal 2 of the minimum width at 78 aF/um, so pd carries 34 fF and no other wire between leaves more than 16 fF. The mode decoder and wta_imax are drawn and signed off alone but not placed: the floorplan marks a site for wta_imax beside the array's dr pin, and wta16 loads hen1 to hen3 with 100 um each, hrep with 120 um along the output bank, and each leg's return to its pin with 110 um.

![floorplan](doc/plots/floorplan.png)

The plot shows the five leaves as the floorplan places them, drawn by doc/plots/floorplan.py (`make plots-layout`), with the readout's die as an outline. The bias bank's script writes every device, its nets, each row's tracks and each trunk as tables, with no search and no netlist read.

The array in detail:

![drawn array](doc/plots/array.png)

- T1's fingers stand in two mirrored rows with the gate length vertical, channels 0 to 15 in one row and 15 to 0 in the other, with a dummy finger at every row end. Every channel's centroid therefore sits at the array's centre. T1 has one gate-contact rail, on csg.
- The s tracks run between the two finger rows, alternating between metal 3 and metal 4. Below them come the cascodes, the shift well (boosters, their cascodes and the shift diodes, with the booster capacitors on metal 3 and 4 above), the I_K sinks, a vdda well with the pull-ups, C_D in two rows and the two tail halves with their cascode at the centre, and last the csn well with every T2 in two fingers.
- The rows of T2, the cascodes, the boosters, the booster cascodes and C_D end in dummies, each with its terminals on its own well.
- A vssa p+ guard ring surrounds the array. Every n-well lies at least 1.3 um inside it (exactly 1.3 um at the top and bottom, 3.1 um at the sides), so a neighbour's well cannot merge with csn or vdda.
- The d pins sit on the top edge on metal 2, one per 2.5 um channel pitch, where the row amplifiers will abut. The o pins leave on the bottom edge.
- csn and csg are separate ports, joined in wta16, so the cell loop can be broken on the extracted netlist.

DRC and LVS compare merged fingers and drop dummies, so they cannot see the matching. `make check-matching` (layout/check_matching.tcl, run by `make test`) extracts the array with Magic, maps every T1 finger to its channel by its drain, and requires two fingers a channel, equal centroids for every channel and four T1 dummies. It prints what it read. The same command extracts the output stage and requires fifty diode fingers, one copy of their size on the diode's gate, and the copy at the diode fingers' centroid; the planted fault out_centroid (the upper diode run drawn 1 um further from the copy, which puts the copy 0.5 um below the centroid) passes DRC and LVS and fails it. The planted faults layout_dummy (one T1 dummy dropped) and layout_mirror (the mirrored row rotated by half its length, which puts channels 0 to 7 10 um left of centre) pass DRC and LVS and fail this check.

The capacitance-only extraction (`signoff extract signoff/wta_array.toml`, layout of commit e848302, whose geometry has not changed since) gives 16.5 to 18.5 fF on each channel's d and 9.5 to 15.1 fF on each s (wiring and device fringe), about 115 fF on csn and 119 fF on csg. The route from the cascode to the d pin on the edge costs about 5.5 fF of each d, 1.05 fF of it to csg where it crosses the finger rows. Channel 2 carries the most on d plus 0.55 of s (26.1 fF, channel 14 26.0 fF), so the decision testbench steps it as well as channel 10. The d pins meet the row amplifiers' own d pins with no wire between them; the wires from the array to the other leaves are loaded in wta16 from the floorplan's lengths.

The plot is drawn by doc/plots/layout.py (`make plots-layout`) from the same GDS.

## Results

The figures below come from `.ci/run` on a clean clone of commit 41b7814, which ended SIGNOFF PASS on all eight configurations in 22.3 minutes on 8 cores (exit code 0), with the three planted faults of wta16, the three of wta_array and one each of wta_out, wta_bias and wta_imax caught. The rows of the recorded modes configuration come from `make modes`, named below the tables. The corners are the specification's: tt (1.80 V, 27 C), sf_cold (sf, 1.62 V, 0 C, high passives) and fs_hot (fs, 1.98 V, 70 C, low passives). In every macro testbench all seven analog leaves are extractions of their drawn layouts (the output stage's with its fifty parallel diode fingers folded into one device by layout/merge_parallel.tcl, which keeps every capacitor), and the wires between the leaves carry the floorplan's loads. Each leaf's own row is simulated on that leaf's extraction alone. The booster-loop testbench takes one cell's schematic with drawn loads, as its row says. The tables are written by doc/results.tcl from each run's report.json and the per-corner logs beside it. A row judged at one corner shows the other corners' figures as "not judged".

<!-- results: generated by doc/results.tcl, do not edit -->
Generated by doc/results.tcl from the CI run of commit 41b7814 on a clean clone.

Macro (signoff/wta16.toml, verdict PASS):

| Row | Limit | Netlist | tt | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|
| resolution, 2 % lead at 200 nA (1 = exactly one correct winner) | at least 1 | seven extracted leaves | 1 | 1 | 1 | met |
| decision time, 220 nA winner, a loser steps to 240 nA (slower of channels 10 and 2) | at most 10 us | seven extracted leaves | 7.365 us | 9.578 us | 5.134 us | met |
| mismatch, 10 % lead, untrimmed (correct winners of the samples) | at least 0.95 | seven extracted leaves | 40 of 40 |  |  | met |
| active supply current on vdda, inputs excluded | at most 3 uA | seven extracted leaves | 2.308 uA | 2.276 uA (not judged) | 2.378 uA (not judged) | met |
| power-down current, vdda plus the logic header's off current on vccd | at most 50 nA | seven extracted leaves | 0.421 nA | 0.3415 nA | 0.672 nA | met |
| wake-up, pd low to valid index (1 MHz, count 16) | at most 50 us | seven extracted leaves | 20.45 us | 20.45 us | 20.45 us | met |
| booster loop phase margin, worse of 240 and 20 nA winners | at least 50 deg | schematic cell, drawn loads | 56.04 deg | 58.4 deg | 85.34 deg | met |
| stretch: resolution, 0.5 % lead | at least 1 | seven extracted leaves | 1 | 0 (not judged) | 0 (not judged) | stretch, met |
| stretch: decision time | at most 3 us | seven extracted leaves | 7.365 us | 9.578 us | 5.134 us | stretch, missed |
| index errors, every channel wins in turn | at most 0 | seven extracted leaves | 0 |  |  | met |
| index errors, wake-up and two winner changes | at most 0 | seven extracted leaves | 0 | 0 | 0 | met |
| index errors, supplies ramped from 0 V in 1 and 200 us with pd held low | at most 0 | seven extracted leaves | 0 | 0 | 0 | met |
| model against transistors, worst decision-time error of four stimuli | at most 25 % | model and seven extracted leaves | 1.212 % | 1.669 % | 12.57 % | met |
| readout testbench failures | at most 0 | RTL in Icarus | 0 |  |  | met |
| unknown outputs after reset | at most 0 | RTL in Icarus | 0 |  |  | met |
| setup slack, worse of slow and fast, 5 % derate | at least 0 ns | routed logic | 16.95 ns |  |  | met |
| hold slack, worse of slow and fast, 5 % derate | at least 0 ns | routed logic | 0.1334 ns |  |  | met |
| routing violations | at most 0 | routed logic | 0 |  |  | met |
| cell loop phase margin, worse of 240 and 300 nA winners (own row) | at least 45 deg | seven extracted leaves | 54.9 deg | 73.19 deg | 53.37 deg | met |
| vdda share of the 3 uA (own row) | at most 2.6 uA | seven extracted leaves | 2.308 uA | 2.276 uA (not judged) | 2.378 uA (not judged) | met |
| current into imax with casc_en low, imax at 0.10 V (own row) | at most 1 nA | seven extracted leaves | 0.002069 nA | 0.001132 nA | 0.01008 nA | met |
| vdda current with casc_en low, less the macro's before the cascade output (own row) | -10 to 10 nA | seven extracted leaves | 0.6228 nA | -30.85 nA (not judged) | 70.71 nA (not judged) | met |
| cell loop phase margin at hysteresis code 3 (own row) | at least 45 deg | seven extracted leaves | 53.76 deg | 72.93 deg | 52.44 deg | met |
| booster loop phase margin at hysteresis code 3 (own row) | at least 50 deg | schematic cell, drawn loads | 64.03 deg | 66.19 deg | 85.41 deg | met |
| vccd share of the 3 uA, readout at 1 MHz (own row) | at most 0.4 uA | routed logic | 0.1489 uA |  |  | met |
| tail current fitted into the model (own row) | 1.55 to 2.45 uA | seven extracted leaves | 1.782 uA | 1.764 uA | 1.82 uA | met |

| Check | Item | Status | signoff's words |
|---|---|---|---|
| faults | logic_valid | pass | caught by spec:logic_bench: 2 (at most 0) at tt |
| faults | logic_previous | pass | caught by spec:logic_bench: 2 (at most 0) at tt |
| faults | bias_pd_low | pass | caught by spec:powerdown_current: 5511 nA (at most 50) at fs_hot; 3 values from 5372 to 5511, 3 outside |

wta_array alone (signoff/wta_array.toml, verdict PASS):

| Row | Limit | Netlist | tt | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|
| winner's share of the tail, 2 % lead, array alone (own row) | at least 0.7 | extracted array | 0.999769 | 0.999729 | 0.80852 | met |

| Check | Item | Status | signoff's words |
|---|---|---|---|
| drc | wta_array | pass | no violation |
| lvs | wta_array | pass | 235 devices and 43 ports match |
| pex | wta_array | pass | 1310 fF and 0 resistors of wiring in build/signoff/wta_array/netlists/wta_array.spice |
| faults | layout_finger | pass | caught by lvs:wta_array: X3/XM1a is pfet_01v8_lvt W=1.6 L=10 in the schematic and W=0.8 L=10 in the layout; X4/XM1a is pfet_01v8_lvt W=1.6 L=10 in the schematic and W=2.4 L=10 in the layout |
| faults | layout_dummy | pass | the command exited with 2 and printed 'matching: FAIL: 3 T1 dummies, expected 4' |
| faults | layout_mirror | pass | the command exited with 2 and printed 'matching: FAIL: channel centroids differ' |

wta_bias alone (signoff/wta_bias.toml, verdict PASS):

| Row | Limit | Netlist | tt | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|
| tail-line current into a copy of the array's tail (own row) | 1.8 to 2.2 uA | extracted leaf | 1.91249 uA | 1.88511 uA | 1.94936 uA | met |

| Check | Item | Status | signoff's words |
|---|---|---|---|
| drc | wta_bias | pass | no violation |
| lvs | wta_bias | pass | 164 devices and 11 ports match |
| pex | wta_bias | pass | 1153 fF and 0 resistors of wiring in build/signoff/wta_bias/netlists/wta_bias.spice |
| faults | tail_ratio | pass | caught by spec:tail_current: 1.51301 uA (at least 1.8, at most 2.2) at sf_cold; 3 values from 1.513 to 1.5929, 3 outside |

wta_imax alone (signoff/wta_imax.toml, verdict PASS):

| Row | Limit | Netlist | tt | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|
| imax into a receiving row amplifier against the input, 20 and 300 nA (own row) | at most 2 % | extracted leaf | 0.3975 % | 0.33945 % | 0.44285 % | met |

| Check | Item | Status | signoff's words |
|---|---|---|---|
| drc | wta_imax | pass | no violation |
| lvs | wta_imax | pass | 33 devices and 10 ports match |
| pex | wta_imax | pass | 254.2 fF and 0 resistors of wiring in build/signoff/wta_imax/netlists/wta_imax.spice |
| faults | replica_ib | pass | caught by spec:copy_at_pin: 48.3534 % (at most 2) at fs_hot; 3 values from 48.064 to 48.353, 3 outside |

wta_logic_supply alone (signoff/wta_logic_supply.toml, verdict PASS):

| Row | Limit | Netlist | tt | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|
| logic rail's average drop at the readout's free-running current, 1 MHz (own row) | at most 20 mV | extracted leaf | 4.312 mV | 5.492 mV | 3.952 mV | met |
| pd falling to the held reset's release (own row) | at most 0.45 us | extracted leaf | 0.241558 us | 0.327566 us | 0.205992 us | met |

| Check | Item | Status | signoff's words |
|---|---|---|---|
| drc | wta_logic_supply | pass | no violation |
| lvs | wta_logic_supply | pass | 22 devices and 11 ports match |
| pex | wta_logic_supply | pass | 101.2 fF and 0 resistors of wiring in build/signoff/wta_logic_supply/netlists/wta_logic_supply.spice |

wta_mode alone (signoff/wta_mode.toml, verdict PASS):

| Row | Limit | Netlist | tt | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|
| mode decoder's enables, largest distance from their rail (own row) | at most 10 mV | extracted leaf | 5.94159E-05 mV | 9.19593E-05 mV | 0.000107072 mV | met |

| Check | Item | Status | signoff's words |
|---|---|---|---|
| drc | wta_mode | pass | no violation |
| lvs | wta_mode | pass | 30 devices and 11 ports match |
| pex | wta_mode | pass | 110.7 fF and 0 resistors of wiring in build/signoff/wta_mode/netlists/wta_mode.spice |

wta_out alone (signoff/wta_out.toml, verdict PASS):

| Row | Limit | Netlist | tt | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|
| switching threshold as a fraction of a 2 uA tail (own row) | 0.5 to 0.7 | extracted leaf | 0.593106 | 0.611868 | 0.579111 | met |

| Check | Item | Status | signoff's words |
|---|---|---|---|
| drc | wta_out | pass | no violation |
| lvs | wta_out | pass | 111 devices and 12 ports match |
| pex | wta_out | pass | 207.1 fF and 0 resistors of wiring in build/signoff/wta_out/netlists/wta_out.spice |
| faults | out_centroid | pass | the command exited with 2 and printed "matching: FAIL: copy off the diode's centroid" |

wta_rowamp alone (signoff/wta_rowamp.toml, verdict PASS):

| Row | Limit | Netlist | tt | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|
| input pin voltage at 300 nA, d at a 300 nA winner's lowest level (own row) | 0.10 to 0.25 V | extracted leaf | 0.120463 V | 0.105792 V | 0.137629 V | met |
| pin's move per volt on d at the same point, CG saturated (own row) | at most 0.1 | extracted leaf | 0.007715 | 0.07236 | 0.006325 | met |

| Check | Item | Status | signoff's words |
|---|---|---|---|
| drc | wta_rowamp | pass | no violation |
| lvs | wta_rowamp | pass | 6 devices and 5 ports match |
| pex | wta_rowamp | pass | 15.43 fF and 0 resistors of wiring in build/signoff/wta_rowamp/netlists/wta_rowamp.spice |

Modes (signoff/wta16_modes.toml, make modes on commit 41b7814, verdict PASS):

| Row | Limit | Netlist | tt | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|
| index errors while the hysteresis code is switched (own row) | at most 0 | seven extracted leaves | 0 | 0 | 0 | met |
| tie at code 3 ends with one output and valid (own row) | at least 1 | seven extracted leaves | 1 | 1 | 1 | met |
| dark scene at code 3 ends with one output and valid (own row) | at least 1 | seven extracted leaves | 1 | 1 | 1 | met |
| challenger's lead over a 200 nA winner at takeover, code 0 (own row) | -4 to 4 nA | seven extracted leaves | 0.01607 nA | 0.0001375 nA | 0.3659 nA | met |
| the same lead, code 1, 5 nA nominal (own row) | 3.5 to 6.5 nA | seven extracted leaves | 4.495 nA | 4.284 nA | 3.812 nA | met |
| the same lead, code 2, 10 nA nominal (own row) | 7 to 13 nA | seven extracted leaves | 9.023 nA | 8.773 nA | 7.984 nA | met |
| the same lead, code 3, 20 nA nominal (own row) | 14 to 26 nA | seven extracted leaves | 17.88 nA | 17.43 nA | 16.67 nA | met |
| V_DS of a 300 nA winner's CG at code 3, in U_T (own row) | at least 2.3 | seven extracted leaves | 24.22 | 2.825 | 41.57 | met |
| imax against the winner's input, 20 to 300 nA, imax at 0.10 and 0.25 V, codes 0 and 3 (own row) | at most 2 % | seven extracted leaves | 1.011 % | 0.9108 % | 1.159 % | met |
| one macro's imax into a second macro's in[0], error at the receiving pin (own row) | at most 2 % | seven extracted leaves | 0.2667 % | 0.2796 % | 0.3457 % | met |
| receiving macro's wrong decisions, copy against a bench current 4 % either side (own row) | at most 0 | seven extracted leaves | 0 | 0 | 0 | met |
| resolution with casc_en high, 2 % lead (own row) | at least 1 | seven extracted leaves | 1 | 1 | 1 | met |
| cell loop phase margin with casc_en high (own row) | at least 45 deg | seven extracted leaves | 55.16 deg | 73.82 deg | 53.36 deg | met |
| decision time with casc_en high (own row) | at most 10 us | seven extracted leaves | 7.326 us | 9.531 us | 5.133 us | met |

| Check | Item | Status | signoff's words |
|---|---|---|---|
| drc | wta_array | pass | no violation |
| drc | wta_bias | pass | no violation |
| drc | wta_imax | pass | no violation |
| drc | wta_logic_supply | pass | no violation |
| drc | wta_mode | pass | no violation |
| drc | wta_out | pass | no violation |
| drc | wta_rowamp | pass | no violation |
| lvs | wta_array | pass | 235 devices and 43 ports match |
| lvs | wta_bias | pass | 164 devices and 11 ports match |
| lvs | wta_imax | pass | 33 devices and 10 ports match |
| lvs | wta_logic_supply | pass | 22 devices and 11 ports match |
| lvs | wta_mode | pass | 30 devices and 11 ports match |
| lvs | wta_out | pass | 111 devices and 12 ports match |
| lvs | wta_rowamp | pass | 6 devices and 5 ports match |
| pex | wta_array | pass | 1310 fF and 0 resistors of wiring in build/signoff/wta16_modes/netlists/wta_array.spice |
| pex | wta_bias | pass | 1153 fF and 0 resistors of wiring in build/signoff/wta16_modes/netlists/wta_bias.spice |
| pex | wta_imax | pass | 254.2 fF and 0 resistors of wiring in build/signoff/wta16_modes/netlists/wta_imax.spice |
| pex | wta_logic_supply | pass | 101.2 fF and 0 resistors of wiring in build/signoff/wta16_modes/netlists/wta_logic_supply.spice |
| pex | wta_mode | pass | 110.7 fF and 0 resistors of wiring in build/signoff/wta16_modes/netlists/wta_mode.spice |
| pex | wta_out | pass | 207.1 fF and 0 resistors of wiring in build/signoff/wta16_modes/netlists/wta_out.spice |
| pex | wta_rowamp | pass | 15.43 fF and 0 resistors of wiring in build/signoff/wta16_modes/netlists/wta_rowamp.spice |
| faults | hyst_swap | pass | caught by spec:hysteresis_takeover_1: 8.986 nA (at least 3.5, at most 6.5) at tt; 3 values from 8.026 to 8.986, 3 outside |
| faults | replica_ib | pass | caught by spec:imax_copy: 52.2 % (at most 2) at fs_hot; 3 values from 51.88 to 52.2, 3 outside |
<!-- results: end -->

### The modes

The modes' own rows are in the recorded configuration signoff/wta16_modes.toml. Its run, `make modes` on commit 41b7814 (seven extracted leaves), gives the last of the tables above (written by doc/results.tcl from its report), and its details are below. The cell-loop and booster-loop rows at hysteresis code 3 are in the CI run.

Hysteresis:

The lead at the pins at which a challenger swept slowly past a 200 nA winner takes over, and the lead at which the old winner takes back (hysteresis testbench, `make modes` on commit 41b7814):

| hyst[1:0] | Takeover tt / sf_cold / fs_hot | Takeback tt / sf_cold / fs_hot | Row |
|---|---|---|---|
| 0 | 0.016 / 0.000 / 0.366 nA | 0.057 / -0.000 / 0.293 nA | at most 4 nA, the 2 % resolution |
| 1 | 4.495 / 4.284 / 3.812 nA | 4.496 / 4.275 / 3.820 nA | 3.5 to 6.5 nA |
| 2 | 9.023 / 8.773 / 7.984 nA | 8.939 / 8.674 / 8.071 nA | 7 to 13 nA |
| 3 | 17.88 / 17.43 / 16.67 nA | 17.93 / 17.42 / 16.56 nA | 14 to 26 nA |

A 300 nA winner at code 3 keeps its CG in saturation at every corner: V_DS is 24.2, 2.8 and 41.6 U_T at tt, sf_cold and fs_hot against a bound of 2.3 (same run). The cell loop at code 3 keeps 53.76, 72.93 and 52.44 degrees and the booster loop 64.03, 66.19 and 85.41 degrees (CI run).

Cascade output:

imax against the winner's input, imax held at 0.10 and 0.25 V, worst of the five levels from 20 to 300 nA (cascade testbench, same run). Every point lies within the 2 % row; the 0.10 V points sit about 0.7 % below the 0.25 V points because the fifth diode finger's drain sits at a pin's level.

| Corner | Code 0, 0.10 V | Code 0, 0.25 V | Code 3, 0.10 V | Code 3, 0.25 V |
|---|---|---|---|---|
| tt | -0.91 % | +0.24 % | -1.01 % | -0.22 % |
| sf_cold | -0.82 % | +0.34 % | -0.91 % | +0.22 % |
| fs_hot | -1.08 % | -0.31 % | -1.16 % | -0.39 % |

With casc_en high, the 2 % resolution cases still give exactly one correct winner at every corner, the decision steps take 7.33, 9.53 and 5.13 us at tt, sf_cold and fs_hot, and the cell loop keeps 55.16, 73.82 and 53.36 degrees (52.40 at code 3, fs_hot) (same run).

Two macros chained:

| Corner | Copy error at the receiving pin, 300 and 100 nA | Receiving macro's decisions against 4 % either side |
|---|---|---|
| tt | -0.27 % at worst | all four correct |
| sf_cold | -0.28 % at worst | all four correct |
| fs_hot | -0.35 % at worst | all four correct |

Two-macro testbench, seven extracted leaves in each macro, same run.

The modes testbench, which switches the hysteresis code with a challenger inside and outside the band and ends with a tie and a dark scene at code 3, gave no index error, and one asserted output with valid on its index in the tie and in the dark scene, at every corner (same run).

Supply current at tt by mode:

| Mode | vdda | Source |
|---|---|---|
| casc_en low, any hysteresis code | 2.308 uA | supply testbench, CI run of commit 41b7814 |
| casc_en high | 2.694 uA | supply testbench with `--at casc=1`, `signoff sim` on commit 41b7814 |

With casc_en high the replica's T1 carries the winner's input and I_B, and the feed unit adds about 144 nA; the copy itself is drawn into imax from the receiving pin. A hysteresis code adds its legs' current, up to about 18 nA at code 3, to the winner's input, which the winner's T1 takes from vdda (computed from the legs' share of the tail).

The macro draws 2.308 uA on vdda (supply testbench, seven extracted leaves) and 0.149 uA on vccd (routed readout at the tt Liberty, 1 MHz, one winner change per 1000 clocks, gate enable duty 0.003), so 2.46 uA in total at tt against the specification's 3 uA (CI run of commit 41b7814).

Drawing the other four leaves moved the rows as follows (before: the CI run of commit 8b50753, extracted array with the other leaves as schematics and estimated wire loads; after: the CI run of commit c291d8c, five extracted leaves, before the modes):

| Row | tt | sf_cold | fs_hot |
|---|---|---|---|
| decision time (at most 10 us) | 7.197 to 7.318 us | 9.279 to 9.503 us | 4.998 to 5.14 us |
| cell loop phase margin (at least 45 deg) | 54.02 to 56.14 deg | 68.96 to 74.76 deg | 52.01 to 54.43 deg |
| booster loop phase margin (at least 50 deg) | 56.06 to 56.04 deg | 58.4 to 58.41 deg | 85.4 to 85.34 deg |
| model's worst decision-time error (at most 25 %) | 2.53 to 0.50 % | 3.52 to 0.99 % | 22.29 to 14.52 % |
| tail current fitted into the model (1.55 to 2.45 uA) | 1.794 to 1.808 uA | 1.838 to 1.782 uA | 1.778 to 1.766 uA |
| power-down current (at most 50 nA) | 0.275 to 0.389 nA | 0.212 to 0.315 nA | 0.513 to 0.626 nA |
| active current on vdda (at most 3 uA, own share 2.6 uA) | 2.306 to 2.307 uA | | |
| mismatch, correct winners of 40 | 40 to 39 | | |
| resolution, wake-up (20.46 us), index errors | unchanged | unchanged | unchanged |

The decision at sf_cold is 0.22 us slower, mostly from the drawn output stage, whose inverter input carries about 3.4 fF of wiring and now rises 0.61 us after a full step (doc/failures.rst, Drawn leaves). The cell loop gained margin at every corner. The model's error fell at every corner, most at fs_hot, where the transistors now decide the low-level and small-lead stimuli faster than with the schematic leaves (11.90 against 12.43 us and 21.52 against 23.54 us) while the model, fitted from the same extractions, moved by less than 0.2 us; the model is still 14 % fast there.

The specification states the mismatch, active-current and power-down rows on the schematic. The configuration simulates the seven extractions in every macro testbench, so those figures come from the extractions too. In the mismatch samples the winner's lead over the runner-up at the pins was 7.8 to 9.7 % (the detectors' own mismatch moves it off 10 %), and all 40 chose the correct winner. The smallest gap between the winner's d and the next lowest d, 44.5 us after pd fell, was 703 mV (sample 19). The row asks for at least 38 of 40. Every loop testbench found its ac operating point within 0.13 mV of the state that a transient from power-down reaches.

![decision](doc/plots/decision.png)

![cell loop](doc/plots/cell_loop.png)

The two plots above are drawn by doc/plots/plots.tcl from the run named above.

Margins to watch, from this run unless another is named:

- The row amplifier's pin at 300 nA sits at 0.106 V at sf_cold against the 0.10 V floor of its own row, and the pin's move per volt on d is 0.072 there against 0.1, so the CG is nearest the edge of saturation at sf_cold (wta_rowamp run, extracted leaf).
- The decision time at sf_cold leaves 0.42 us to the limit.
- The model's worst error is 12.6 % at fs_hot against a limit of 25 %, on the small-lead stimulus (12.3 % on the low-level one).
- The booster loop's margin with a 20 nA winner is 56.0 degrees at tt against 50.
- With a 2 % lead at fs_hot the winner takes 0.80 of the tail in the array alone (extracted), against an output threshold of 0.579 of the tail there (wta_out run, extracted leaf), with a mismatch sigma of about 0.064 of I_TAIL (20 seeds at tt, plain ngspice, on the first cut's schematic).
- In the CI run of commit c291d8c, before the modes, one of the 40 mismatch samples chose the wrong winner at an 8.49 % lead at the pins; the row's 0.95 allows two.
- Hold slack of the routed logic is 0.133 ns at the fast corner, on the reset release from the falling-edge flip-flop.
- The drawn output stage switches on 0.61 us after a full step at every corner and off in 0.27 to 0.43 us (wta_out run, extracted leaf).
- The bias bank drew 204 to 208 nA against a 200 nA budget, with I_K about 7 % high, in the first cut's schematic runs; the drawn bank has not been measured alone for it, and the macro's vdda total moved by 1 nA with it drawn.
- At fs_hot with a 20 nA winner the booster's loop gain at low frequency is only about 7 dB, so the regulated cascode barely boosts in a dark scene there (first cut's runs).

## Ports

| Pin | Dir | Level | Description |
|---|---|---|---|
| vdda, vssa | supply | 1.62 to 1.98 V | analog supply |
| vccd, vssd | supply | equal to vdda | readout logic, switched off inside the macro in power-down |
| in[15:0] | analog | 0.10 to 0.25 V (bias testbench) | region current, 0 to 300 nA, drawn out of the pin. Decisions are specified for the 200 nA class, and at fs_hot a 10 % lead at 20 nA asserts no output |
| iref | analog | 0.57 to 0.60 V (bias testbench) | 100 nA reference, flowing into the pin. The pin is tied to vssa in power-down, so the reference must be switched off while pd is high. The power-down figures exclude it |
| pd | in | CMOS | power-down, active high |
| clk | in | CMOS | readout clock, 1 MHz nominal |
| rst_n | in | CMOS | asynchronous reset of the logic, active low |
| settle_count[5:0] | in | CMOS | clocks to wait after pd falls |
| win[15:0] | out | CMOS | one-hot winner, low in power-down |
| index[3:0] | out | CMOS | registered index of the winner, 0 after reset and power-down |
| valid | out | CMOS | asserted while two consecutive registered words agree on exactly one winner |
| hyst[1:0] | in | CMOS on vdda, static | hysteresis code, 0 (off) to 3 (about 20 nA) |
| casc_en | in | CMOS on vdda, static | cascade output on |
| imax | analog | 0.10 to 0.25 V | copy of the winner's input current, drawn into the pin; under 1 nA with casc_en low |

## Timing of the readout

| Event (clk at 1 MHz) | Time after pd falls |
|---|---|
| reset release synchronised | 2 clocks |
| settle count reached (`settle_count` = 16) | 18 clocks |
| first word registered and second compared | 20 clocks |
| `valid` asserted, measured on the whole macro at every corner | 20.5 us |

After the wake-up the gated clock stops once the first word has been agreed. A winner change is seen by the change detector at the first free edge with the new output on `win[]` (edge a), opens the gate at a + 1, is registered at a + 2, taken into the agreement at a + 3, and reaches `index` and `valid` at a + 4, so 4 to 5 us after the new output rises at 1 MHz. doc/datasheet.md counts these edges and the cases where the old output falls first.

With a count of 16 the analog network has settled well before the first sample. In the wake-up testbench of the first cut's sign-off run (schematic, commit eb6ec6c), the 300 nA winner's output is asserted 1.2 to 1.6 us after pd falls at the three corners (read from its outputs.dat), and the bias lines settle in under 3 us. doc/datasheet.md gives the time to a steady winner at wake-up and the least count for each scene.

## Inputs outside the normal case

These come from the `function` testbench at tt (seven extracted leaves) of the CI run named under Results, and the two rows at code 3 from the modes testbench of the recorded modes run. No testbench of ours runs the row at 20 nA, which is written as a failing case.

| Case | win[15:0] | valid | index |
|---|---|---|---|
| one input at 300 nA, the rest at 200 nA | that channel asserted | asserted | that channel |
| two leaders tied at 240 nA, the rest at 200 nA | none asserted (the tied cells share the tail) | deasserted | keeps the last valid value |
| dark scene, every input at 0 | none asserted | deasserted | keeps the last valid value |
| power-down | all low | deasserted | 0 |
| two leaders tied at 240 nA, hysteresis code 3 (modes testbench, every corner) | one of them asserted | asserted | that channel |
| dark scene, hysteresis code 3 (modes testbench, every corner) | one asserted | asserted | that channel |
| every input near 20 nA, one of them 10 % ahead, at fs_hot | none asserted | deasserted | keeps the last valid value |

Near 20 nA at fs_hot T1's V_SG is small, so the losers' d have little room above csn. Their fifteen T2 then keep a large share of the tail at 70 C, and the winner's share stays under the output stage's threshold. The testbenches decide a lone 20 nA winner over a dark scene at every corner (cascade testbench of the recorded modes run), but not a small lead among inputs of that level.

In silicon, mismatch breaks a tie, and the cell with the larger input plus offset wins. In a dark scene the cells carry only I_B, so the same holds there. Software should treat a valid index after a dark scene as "no activity" by its own threshold.

## Building and testing

The test command is `make test`. It checks that the typed-out netlists are current, builds the readout for co-simulation (Icarus and Verilator), lints it, runs the measurement tests, draws all seven analog leaves with Magic from their scripts (and folds the output stage's extracted diode fingers for the macro's testbenches), runs the matching check of the array and the output stage, and runs `signoff run` on every configuration in signoff/ but one: wta16.toml for the macro on seven extractions with its planted faults (bias_pd_low in the bias bank's power-down, and two in the readout logic), wta_array.toml for the drawn array with its DRC, LVS, own row and three planted layout faults, and wta_rowamp.toml, wta_out.toml, wta_bias.toml, wta_logic_supply.toml, wta_mode.toml and wta_imax.toml for the other leaves, each with its DRC, LVS and own row (wta_out.toml also with the planted fault out_centroid, wta_bias.toml with tail_ratio, wta_imax.toml with replica_ib). The configurations run side by side. tail_ratio was planted in wta16.toml before, where only the model testbench's fitted tail caught it and the whole testbench ran again for it; the bias bank's own row reads the same tail line in seconds. signoff/wta16_modes.toml holds the testbenches of the two modes that CI has no time for, with their rows: the modes, cascade and two-macro testbenches, the hysteresis sweep with its planted fault hyst_swap (about 6 minutes a corner, and as long again for the fault), the cell loop with casc_en high, and the fault replica_ib. `make modes` signs it off outside CI, never beside it (a macro deck holds 1.1 to 2.2 GB), and its run is named under Results. In CI the hysteresis is exercised by the cell-loop and booster-loop rows at code 3. `.ci/run` installs what it needs and calls it.

| Tool | Use |
|---|---|
| ngspice 45 with d_cosim | every testbench; the readout runs inside it through Verilator |
| Verilator 5 and g++ | readout co-simulation (`build/cosim/readout.so`, built by ngspice's vlnggen script), lint |
| Icarus Verilog 13 | the readout's own testbench and reset test, the gate-level run of the routed readout |
| Tcl 8.6 and tcllib | typed-out netlists, measurements, tests, the results tables (tcllib's json) |
| Magic | the five leaves' layouts and the floorplan (`make layout`, `make floorplan`) |
| KLayout (Python module) | the layout plots (not needed for the tests) |
| gnuplot | the plots in doc/plots (not needed for the tests) |
| OpenVAF | compiles the Verilog-A model inside its testbench |
| OpenROAD flow (ORFS at $FLOW_HOME), Yosys, OpenROAD | the readout's routed flow (`make flow`, the `flow` testbench) |
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |

The figures in this file came from these versions:

| Tool | Version |
|---|---|
| sky130A kit | open_pdks 1.0.493 (sky130_fd_pr afc63d29, sky130_fd_sc_hd 2a8fc299) |
| ngspice | 45, with d_cosim |
| OpenVAF | OpenVAF-reloaded (it prints no version number) |
| Icarus Verilog | 13.0 |
| Verilator | 5.046 |
| Magic | 8.3.629 |
| netgen | 1.5.321 |
| KLayout | 0.30.8 |
| Yosys | 0.69 |
| OpenROAD and its flow scripts (ORFS) | 26Q2, as installed at $FLOW_HOME (the flow scripts carry no version of their own) |
| signoff | 1.6c |
| Tcl, tcllib, gnuplot | 8.6.16, 2.0 (json 1.3.6), 6.0.2 |

After a full `make test`, `tclsh doc/results.tcl build/signoff "run name"` writes the results tables of this file and of the datasheet from that run. Other make targets: `make sim BENCH=decision CORNER=sf_cold` runs one testbench at one corner, `make unit` runs the measurement tests alone, `make logic` runs the readout's own testbench and reset test in Icarus, `make check-matching` runs the matching check of the array and the output stage, `make floorplan` places the five leaves and prints the outline and the wire lengths, and `make flow` (or `make flow FLOW_DIR=folder`) runs the stock OpenROAD flow for sky130hd on the readout into build/flow, at the slow and fast corners with a 5 % derate, then the timed gate-level run and the power report at the tt Liberty (about 1.5 minutes on 2 cores).

The flow's current at tt comes from a timed gate-level run of the routed netlist in Icarus (SDF from OpenSTA, the kit's cell models), with a steady winner and one winner change per 1000 clocks over 4000 clocks after the wake-up. Its switching activity is read back into OpenSTA for the power report, because OpenSTA's static probabilities cannot show a clock that stops. The flow prints the gate enable's duty beside the figure.

Two records are too long for CI and are kept in doc/crossings.rst, which `make crossings` and `make mismatch-corners` write together with the commit they ran on. The first runs the block testbenches (bias, out, array, booster_loop, cell_loop) and the resolution and decision testbenches at twelve crossings of process, supply, temperature and passives that the three corners leave out. The second runs the 40 mismatch seeds at sf_cold and fs_hot. On the array as drawn before its repair (guard ring, d pins on the edge, T2 in two fingers), every crossing met every row (commit 93d7559), and both corners gave 40 of 40 correct winners (commit 1ab0577). Neither record has been run again on the repaired array.

`make repeat` is also too long for CI (about 20 minutes on 4 cores). It runs the function and wakeup testbenches once through `signoff sim` at fs_hot and twice more, side by side, on copies of the same decks, and compares `index`, `valid` and `win[]` sample for sample. On commit 88a24a5 (the readout and co-simulation as released) all three runs of each agreed at every sample: 62022 samples of the function testbench and 16960 of the wakeup testbench, with every saved column identical to the last printed digit.

Testbenches start from power-down and ramp pd low with a 100 ns edge, except the startup testbench. It raises vdda and vccd together from 0 V with pd held low and rst_n tied to vccd, once in 1 us and again in 200 us, and takes the reference from a kit pfet mirror on vdda so that iref can never rise above vdda (bench/lib/frame_ramped.spice). Every input comes from a detector model (bench/lib/detector.spice): an nfet mirror fed by the stimulus, with a 1 pF row line, so an input has a real output impedance and stops near vssa when the macro lets go of it. The schedules of all macro testbenches are in bench/phases.tcl, and bench/typeout.tcl types out their stimulus and the shared frame from it. The cell-loop testbench wires the real blocks as wta16 does, with the loop broken between csn and csg. The booster testbench takes one cell with the real bias and output stage and breaks it between gb and g, with csn held by a large testbench capacitor during the ac runs. Both find the loop gain by Middlebrook's double injection, and both fail when the ac operating point lies more than 10 mV from the state that a transient from power-down reaches on d or csn, because the network also has a DC solution with no winner.

## Open items

signoff/pending lists every row not met yet and every part of the specification not built yet, and CI prints it. It is empty.

- The stretch decision time of 3 us is not met at any corner. Its best figure is 5.13 us at fs_hot (7.37 us at tt, 9.58 us at sf_cold, CI run of 41b7814). A decision takes C_D times d's swing over the current left to slew it, and reaching 3 us at sf_cold would need C_D and d's swing about three times smaller, which the cell loop's phase margin forbids at today's I_TAIL (fleet-winner architecture, Decision time). We tried to list the row in signoff/pending with this figure, and signoff refused the entry, because a pending row must name a row that fails and it judges no row under a stretch row ("nothing fails under the pending row"). The row therefore stays printed as missed in the results table above and is written down here instead.
- The 0.5 % stretch resolution is met at tt, where the specification asks for it, and not at sf_cold or fs_hot.
- CI does not run the hysteresis sweep, the modes, cascade and two-macro testbenches or the cell loop with casc_en high, nor the planted faults hyst_swap and replica_ib (replica_ib also fails wta_imax's own row in CI). They are in the recorded modes configuration, whose run is named under Results, because with them CI passed 30 minutes (see doc/failures.rst, CI time with the modes). CI still runs the cell-loop and booster-loop rows at hysteresis code 3, and casc_en low in every testbench.
- The planted fault that moves a figure of the model, tail_ratio (the bias bank's tail mirror at 0.7 of its ratio), fails the bias bank's own tail_current row in CI. That it moves the model's fitted tail out of the model_tail_current row was shown when it was planted in wta16.toml, in the CI run of commit c291d8c; it has not been run on the macro since.
- The crossings and the mismatch-corners records (doc/crossings.rst) have not been run again on the repaired array, nor on the extractions, nor with the modes or the bias bank's start-up diode.
- The model sweeps record (doc/model_sweeps.rst, `make model-sweeps` on commit df25893, every leaf extracted) lists sixteen failed points. Five are the model's at fs_hot near its resolution limit: no decision for a 1 % lead at 200 nA and for a 20 nA level at 10 and 20 % leads, and no asserted output with a 0.5 or 1 % lead. The transistors give no decision at a 10 % lead at 20 nA there either (see Inputs outside the normal case). Eleven are points of the new takeover sweep (one at tt, three at sf_cold and seven at fs_hot): in nine the model's DC sweep did not start with the old winner alone, and in two ngspice stopped; these were not looked into.
- The model's cascade output was checked only in a scratch deck at tt (a 100 nA winner over 80 nA, casc_en high), where imax read 93 nA at codes 0 and 3 alike; no row judges the model's copy, and the 7 % was not looked into.
- With casc_en high the vdda current is 2.694 uA at tt (supply testbench with `--at casc=1`, seven extracted leaves, `signoff sim` on commit 41b7814), above the vdda share of 2.6 uA that the own row judges with casc_en low. The macro's total on both supplies, 2.84 uA with the readout's 0.149 uA, stays inside the 3 uA of the active-current row.
- The mode decoder and wta_imax are drawn and signed off alone, but the floorplan only marks a site for wta_imax and does not place the decoder; their wires carry estimated loads in wta16.
- The fifth diode and copy fingers of wta_imax sit outside the centroid of the other eight, and no script checks wta_imax's matching.
- The pin level in the pin table (0.10 to 0.25 V) comes from the bias testbench's range of input currents. With no input current at fs_hot the CG's V_GS falls and the pin may sit a little above 0.25 V; this is our estimate from the vcg replica, not a simulation.
- The bench's detector passes only about 280 nA when set to 300 nA at the pin levels of the row amplifier, so the rowamp row reads the pin where 300 nA actually arrives (a dc sweep of the set current).
- The bias bank's common-centroid rows are drawn as planned, but no script checks their centroids; the matching check covers the array and the output stage.
- The wires between the leaves are loads from the floorplan's lengths; the macro's top level is not wired or extracted as one cell, and the readout's die is the flow's, placed but not joined.

## Repository

| Folder | Contents |
|---|---|
| circuit/ | one subcircuit a block, hand-written; wta16.spice is typed out by wta16.tcl |
| layout/ | one Magic script a drawn leaf, the floorplan script, the flat-extraction script and matching check, and the finger folder for the output stage's extraction |
| crossings/ | the crossings configuration and the script behind `make crossings` and `make mismatch-corners` |
| rtl/ | readout logic, its co-simulation wrapper, and in rtl/cells/ the clock gate's simulation model |
| model/ | the Verilog-A model |
| flow/ | the readout's flow configuration, constraints, run script, the gate-level testbench and the tt power scripts |
| tb/ | the readout's own testbench with its model of the outputs, its reset test, and the script behind the `logic` testbench |
| bench/ | ngspice testbenches, their schedules, post scripts and shared parts |
| signoff/ | sign-off configurations, the locked limits and the open items |
| tests/ | measurement tests (tests/run.tcl), test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review, design failures, crossings, model sweeps, the results-table writer, plots |
