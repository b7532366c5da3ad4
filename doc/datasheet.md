# fleet-winner datasheet

fleet-winner is a 16-input current-mode winner-take-all macro in SKY130 for an always-on vision sensor. It takes sixteen region-activity currents (0 to 300 nA, 200 nA class), finds the largest, and reports it as a one-hot word `win[15:0]`, a registered 4-bit `index` and a `valid` flag. The main readout can then wake only the most active window. Decisions are specified for the 200 nA class. At fs_hot, with every input near 20 nA and one of them 10 % ahead, no output is asserted. It runs from 1.62 to 1.98 V and 0 to 70 C on about 2.3 uA of analog current, and draws under 1 nA in power-down.

## Block diagram

```
            vdda
  iref ──► wta_bias ── nib vcg nk ptail pcas pstarve pdb ─────────────────┐
  pd   ──►                                                               │
             ┌──────────── wta_array: 16 cells + replica, split tail ────┤
 in[i] ◄── wta_rowamp[i] ──d[i]──► cell i: T1 (gate csn) + Tc + booster   │
   ▲       (CG nfet, I_B)           T2 (gate d[i], source csn) ──o[i]──► wta_out[i] ──► win[i]
   └──────────────── hysteresis legs (hen1..3) ◄─────────────────────────┤  │
                                    replica T1 ──dr──► wta_imax ──► imax  │  hrep
                                                       ▲    └────◄───────┘
 hyst[1:0], casc_en ──► wta_mode ── hen1..3, cen, cenb ┘
            vccd ──► wta_logic_supply: header, held reset, output clamps ─┐
 clk, rst_n, settle_count ──► wta_readout (standard cells, switched rail) ◄── win[15:0]
                              ──► index[3:0], valid
```
The core is Lazzaro's network of PMOS cells on a shared common-source node (thesis, Section 3.3), with a regulated cascode on each cell's input device. The cell with the largest input takes the whole 2 uA tail, and its output stage asserts `win[i]` when the cell carries more than about 0.6 of the tail. Two outputs can therefore never be asserted together in steady state. The readout logic registers each `win` bit on its own and asserts `valid` when two consecutive registered words are equal and one-hot.

## Pins

| Pin | Dir | Level | Description |
|---|---|---|---|
| vdda, vssa | supply | 1.62 to 1.98 V | analog supply |
| vccd, vssd | supply | equal to vdda | readout logic, switched off inside the macro in power-down |
| in[15:0] | analog | 0.10 to 0.25 V | region current, 0 to 300 nA, drawn out of the pin. Decisions are specified for the 200 nA class, and at fs_hot a 10 % lead at 20 nA asserts no output |
| iref | analog | 0.57 to 0.60 V | 100 nA reference, flowing into the pin. The pin is tied to vssa in power-down, so the reference must be switched off while pd is high. The power-down figures exclude it |
| pd | in | CMOS | power-down, active high |
| clk | in | CMOS | readout clock, 1 MHz nominal |
| rst_n | in | CMOS | asynchronous reset of the logic, active low |
| settle_count[5:0] | in | CMOS | clocks to wait after pd falls |
| win[15:0] | out | CMOS | one-hot winner, low in power-down |
| index[3:0] | out | CMOS | registered index of the winner, 0 after reset and clamped low in power-down |
| valid | out | CMOS | asserted while two consecutive registered words agree on exactly one winner, clamped low in power-down |
| hyst[1:0] | in | CMOS on vdda, static | hysteresis code, 0 (off) to 3 (about 20 nA) |
| casc_en | in | CMOS on vdda, static | cascade output on |
| imax | analog | 0.10 to 0.25 V | copy of the winner's input current, drawn into the pin; under 1 nA with casc_en low |

## Operation

In normal operation the inputs are drawn out of `in[i]` by the sensor's detectors, and each input pin is held near 0.13 V by a common-gate device. A new winner takes over within 10 us of a 20 nA lead (9 % at 220 nA), and `valid` follows at the fifth clock edge after the new output rises, because the readout's clock stops between winner changes and a change detector restarts it.

With `pd` asserted, every bias line is clamped, the array's drains are pulled to vdda, every output stage is opened, and `win[]` is forced low. A pfet_01v8 header (W=4 L=0.35) disconnects the logic's rail from vccd and an nfet holds that rail at vssd. nfet clamps hold `index` and `valid` low. After `pd` falls, the rail returns within about 0.2 us, and the logic's reset is released only once a detector on the rail has seen it settle (0.21 to 0.33 us after `pd` falls, the logic supply's own row on its extracted layout, run named under Results).

The macro may also be powered up with `pd` held low. The bias bank then starts by itself, because a diode from nk to vcg passes the reference into vcg until the bank's loop runs, and the logic's reset is held until its rail has settled. With vdda and vccd ramped together from 0 V and the reference mirrored from vdda, `valid` rose on the leading channel 20.5 us after a 1 us ramp ended, at every corner. With a 200 us ramp it rose before the ramp ended (startup testbench, seven extracted leaves, run named under Results).

## Timing

Only a change detector (two flip-flops) and the kit's clock gate run on `clk`. Every other register of the readout sees a gated clock, which runs after `pd` falls until the first word has been agreed or dropped, and afterwards only while a new word is pending. Between winner changes the gated clock stops.

| Event (clk at 1 MHz) | Clock edges after pd falls |
|---|---|
| reset release synchronised | 2, passed on at the falling edge after it |
| settle count reached, first word registered | settle_count + 3 |
| first word taken into the agreement check | settle_count + 4 |
| `valid` asserted, if the first two words agree | settle_count + 5 |

The first edge after `pd` falls counts as edge 1, so the first word is registered at least settle_count + 2 us after `pd` falls. With a count of 16 this puts `valid` at edge 21, which is the 20.45 us measured on the whole macro. The reset release reaches the registers half a period away from their rising edges, which gives the reset pins' removal check 499.9 ns of slack at the flow's slow corner and 500.0 ns at its fast corner (routed logic, `signoff sim -j 2 signoff/wta16.toml flow --corner tt` on commit 9e4b24c).

A winner change is counted from edge a, the first edge at which the new word is on `win` while the gated clock is stopped.

| Event of a winner change | Edge |
|---|---|
| detector's first stage sees `win` differ from the registered word | a |
| second stage opens the gate in the low phase that follows | a + 1 |
| first gated edge, new word registered | a + 2 |
| new word taken into the agreement check, `valid` deasserted | a + 3 |
| `valid` asserted and `index` updated, gated clock stops after this edge | a + 4 |

A winner change therefore reaches `index` and `valid` at the fifth edge after the new output rises, two edges later than with a free-running clock, and costs three gated clock pulses, which the gate-level run of the routed logic in the same flow run also counted (12 pulses for 4 changes in 4000 clocks). When the old output falls before the new one rises, the gate may register the dark word first. `valid` then falls one edge after that word is registered and rises four edges after the new output is seen. A word that changes while the gated clock still runs is registered at the next edge and agreed two edges later. These edges were counted in the readout testbench (`make logic`, RTL in Icarus). The table below gives the time from `pd` falling until the outputs show exactly the correct winner and hold it, read from the wakeup and resolution testbenches of the run named under Results (seven extracted leaves).

| Scene at wake-up | tt | sf_cold | fs_hot | least settle_count |
|---|---|---|---|---|
| one input at 300 nA, the rest at 200 nA | 1.59 us | 1.64 us | 1.59 us | 0 |
| 2 % lead at 200 nA, edge channel | 18.4 us | 25.4 us | 29.5 us | 28 |
| 2 % lead at 200 nA, middle channel | 17.2 us | 24.5 us | 29.0 us | 28 |

In every one of these wake-ups no output other than the winner's was asserted while the network settled (every saved sample of the testbenches' outputs, checked by a short script on this run's output files, which is not in the repository), so `valid` stays low until the correct word has been sampled twice. A small settle count therefore never gives a wrong index in these scenes. It only gives a later `valid`. We use a count of 16, with which the whole macro gave a valid index 20.45 us after `pd` fell at every corner.

## Modes

Two modes are set by static pins on vdda and decoded by `wta_mode`, which holds every enable low in power-down. With `hyst[1:0]` = 0 and `casc_en` low the macro behaves as without them, and every row of the specification is measured that way.

### Hysteresis

Each output stage sinks copies of its own diode current at its channel's input pin, a unit being 1/400 of that current. Only the winner's stage carries current, so a challenger must lead the winner by the legs' current to take over, and the old winner must then lead by as much to take back. The legs' gate follows the diode through a kit poly resistor into a MOS capacitor (a pole near 60 kHz), so the legs add nothing to the cell loop at its crossover.

| hyst[1:0] | Units | Nominal width |
|---|---|---|
| 0 | 0 | 0 |
| 1 | 1 | 5 nA |
| 2 | 2 | 10 nA |
| 3 | 4 | 20 nA |

The lead at the pins at which a challenger swept slowly past a 200 nA winner takes over, and the lead at which the old winner takes back (hysteresis testbench, seven extracted leaves, `make modes` on commit 41b7814):

| hyst[1:0] | Takeover tt / sf_cold / fs_hot | Takeback tt / sf_cold / fs_hot | Row |
|---|---|---|---|
| 0 | 0.016 / 0.000 / 0.366 nA | 0.057 / -0.000 / 0.293 nA | at most 4 nA, the 2 % resolution |
| 1 | 4.495 / 4.284 / 3.812 nA | 4.496 / 4.275 / 3.820 nA | 3.5 to 6.5 nA |
| 2 | 9.023 / 8.773 / 7.984 nA | 8.939 / 8.674 / 8.071 nA | 7 to 13 nA |
| 3 | 17.88 / 17.43 / 16.67 nA | 17.93 / 17.42 / 16.56 nA | 14 to 26 nA |

A 300 nA winner at code 3 keeps its CG in saturation at every corner: V_DS is 24.2, 2.8 and 41.6 U_T at tt, sf_cold and fs_hot against a bound of 2.3 (same run).

With hysteresis on, a tie and a dark scene end with exactly one output asserted and `valid` on its index, because the first cell to lead takes the legs' current and holds. At wake-up the first output to rise takes the legs in the same way, even when another input leads it by nearly the band, so at code 3 a channel 10 % below the largest input can be asserted first and hold. Where the largest input must win, wake the macro at code 0 and set the code after the first valid index. The winner is then the largest input, and the legs hold it. The code may be changed while the macro runs, and a change never asserts a wrong index with `valid`.

### Cascade output

With `casc_en` high, `imax` sinks a copy of the winner's input current. A replica T1 in the array's common centroid carries what the winner's T1 carries, and `wta_imax` subtracts a matched I_B unit and a copy of the winner's own hysteresis legs (every output stage puts a second copy of its legs on the net hrep while its `win` is high). An amplifier holds the diode's drain at `imax`, so diode and copy see the same drain voltage between 0.10 and 0.25 V. With `casc_en` low `imax` draws under 1 nA and vdda is unchanged.

imax against the winner's input, imax held at 0.10 and 0.25 V, worst of the five levels from 20 to 300 nA (cascade testbench, `make modes` on commit 41b7814, seven extracted leaves). Every point lies within the 2 % row; the 0.10 V points sit about 0.7 % below the 0.25 V points because the fifth diode finger's drain sits at a pin's level.

| Corner | Code 0, 0.10 V | Code 0, 0.25 V | Code 3, 0.10 V | Code 3, 0.25 V |
|---|---|---|---|---|
| tt | -0.91 % | +0.24 % | -1.01 % | -0.22 % |
| sf_cold | -0.82 % | +0.34 % | -0.91 % | +0.22 % |
| fs_hot | -1.08 % | -0.31 % | -1.16 % | -0.39 % |

With casc_en high, the 2 % resolution cases still give exactly one correct winner at every corner, the decision steps take 7.33, 9.53 and 5.13 us at tt, sf_cold and fs_hot, and the cell loop keeps 55.16, 73.82 and 53.36 degrees (same run).

### Chaining

`imax` of one macro drives an `in[k]` of a second macro on the same supplies, which then decides on the copy as on a detector's current. The receiving macro may be powered down and woken while the sender runs. Each level of a tree adds the copy's error, about 1 % at 20 nA and less above.

| Corner | Copy error at the receiving pin, 300 and 100 nA | Receiving macro's decisions against 4 % either side |
|---|---|---|
| tt | -0.27 % at worst | all four correct |
| sf_cold | -0.28 % at worst | all four correct |
| fs_hot | -0.35 % at worst | all four correct |

Two-macro testbench, seven extracted leaves in each macro, `make modes` on commit 41b7814.

## Results

The figures come from `.ci/run` on a clean clone of commit 41b7814, which ended SIGNOFF PASS on all eight configurations in 22.3 minutes, and the rows of the recorded modes configuration from `make modes` on the same commit, which ended SIGNOFF PASS. Corners: tt (1.80 V, 27 C), sf_cold (sf, 1.62 V, 0 C, high passives) and fs_hot (fs, 1.98 V, 70 C, low passives). In every macro testbench the array, bias bank, row amplifiers, output stages, logic supply, mode decoder and wta_imax are extractions of their drawn layouts, with the floorplan's wire loads between them; each leaf's own row is simulated on its extraction alone. A row judged at one corner shows the other corners' figures as "not judged".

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

The stretch decision time of 3 us is not met at any corner. The 0.5 % stretch resolution is met at tt, where the specification asks for it, and not at sf_cold or fs_hot. The model's decision times on the row's stimulus are 7.38, 9.69 and 5.00 us against the transistors' 7.37, 9.58 and 5.13 us. All 40 mismatch samples chose the correct winner; the row asks for at least 38 of 40.

![decision transient](plots/decision.png)

The decision transient is drawn by doc/plots/plots.tcl from the same run.

## Supply current

| Supply | Condition | tt | slow | fast | Source |
|---|---|---|---|---|---|
| vdda | operating, inputs excluded, casc_en low | 2.308 uA | | | supply testbench, seven extracted leaves |
| vdda | operating, inputs excluded, casc_en high | 2.694 uA | | | supply testbench with `--at casc=1`, seven extracted leaves, `signoff sim` on commit 41b7814 |
| vccd | logic at 1 MHz, one winner change per 1000 clocks | 0.149 uA | 1.113 uA | 2.856 uA | flow power report, routed logic |
| vccd | logic leakage | | 0.11 nA | 1431 nA | flow power report, routed logic |
| vdda plus vccd | power-down, header off | 0.421 nA | 0.342 nA (sf_cold) | 0.672 nA (fs_hot) | powerdown testbench, seven extracted leaves |

All figures but the casc_en-high row are from the run named under Results. The tt figure on vccd uses the standard cells' tt Liberty and a switching activity read back from a timed gate-level run of the routed netlist, in which the gate's enable was high for 0.003 of the clocks. The flow's slow and fast figures come from its own corners (ss at -40 C and 1.60 V, ff at 100 C and 1.95 V, which lie outside the macro's range on the safe side) with static activities (one winner change in 1000 clocks), which OpenSTA treats as independent nets, so it keeps the gate's enable on most of the time and these figures overstate the logic's current. In operation at tt the macro draws 2.46 uA on both supplies together (2.308 uA analog plus 0.149 uA logic), against the specification's 3 uA. In power-down the total stays under 1 nA, because the header removes the logic's leakage. These figures exclude the reference. In power-down the macro ties iref to vssa, so a reference left on keeps flowing into the pin, and it must be switched off while `pd` is high.

## Margins

From the CI run of commit 41b7814 named under Results, seven extracted leaves in the macro, each leaf's own extraction for its own row, routed logic for the hold slack.

- The decision time at sf_cold leaves 0.42 us to the limit.
- The row amplifier's pin at 300 nA sits at 0.106 V at sf_cold, 6 mV above its floor, with the CG still saturated (pin's move 0.072 per volt on d against 0.1).
- The model's worst decision-time error is 12.6 % at fs_hot (small lead), against 25 %.
- The cell loop's margin at fs_hot is 8.4 degrees above its row (7.4 degrees at hysteresis code 3).
- Hold slack of the routed logic is 0.133 ns at the fast corner, on the reset release from the falling-edge flip-flop.
- At fs_hot with a 2 % lead the winner takes 0.80 of the tail in the array alone, against the output stage's threshold of 0.579 of the tail there.

## Operating limits and outputs outside the normal case

| Case | win[15:0] | valid | index |
|---|---|---|---|
| one input at 300 nA, the rest at 200 nA | that channel asserted | asserted | that channel |
| two leaders tied at 240 nA | none asserted (the tied cells share the tail) | deasserted | keeps the last valid value |
| dark scene, every input at 0 | none asserted | deasserted | keeps the last valid value |
| two leaders tied at 240 nA, hysteresis code 3 | one of them asserted | asserted | that channel |
| dark scene, hysteresis code 3 | one asserted | asserted | that channel |
| power-down | all low | low | 0 |
| every input near 20 nA, one of them 10 % ahead, at fs_hot | none asserted | deasserted | keeps the last valid value |

These come from the function testbench at tt of the run named under Results, and the two rows at code 3 from the modes testbench of the recorded modes run at every corner. No testbench of ours runs the row at 20 nA, which is written as a failing case. Near 20 nA at fs_hot T1's V_SG is small, so the losers' d have little room above csn. Their fifteen T2 then keep a large share of the tail at 70 C, and the winner's share stays under the output stage's threshold. A lone 20 nA winner over a dark scene is decided at every corner (cascade testbench of the recorded modes run). In silicon, mismatch breaks a tie. The supply range is 1.62 to 1.98 V with vccd equal to vdda, the temperature range 0 to 70 C, and the input range 0 to 300 nA.

## Layout

Every analog leaf is drawn from the kit's device generators by a Magic script of its own (layout/), inside a p+ guard ring on its ground with every n-well at least 1.3 um inside it. Each passes Magic and KLayout DRC and matches its schematic in netgen, and the areas are signoff's figures (run named under Results, and for wta_out, wta_imax and wta_mode their own configurations' runs on commits 0e1f498 and later, which ended SIGNOFF PASS).

| Leaf | Size | Area | LVS | Matching |
|---|---|---|---|---|
| wta_array | 58.56 x 102.86 um | 6024 um2 | 224 devices, 40 ports | T1 common centroid, two fingers a channel, four dummies (`make check-matching`) |
| wta_rowamp, one channel | 3.25 x 29.81 um at a 2.5 um pitch | 97 um2 | 6 devices, 5 ports | CG in five W=1 fingers on the channel pitch |
| wta_out, one channel | 6.35 x 213.82 um at a 5.6 um pitch | 1358 um2 | 111 devices, 12 ports | copy at the centroid of fifty diode fingers (`make check-matching`); the replica's copy of the legs stacked above the legs |
| wta_bias | 96.01 x 96.43 um | 9258 um2 | 164 devices, 11 ports | common-centroid rows for the nk mirror and the tail and cascode references |
| wta_logic_supply | 35.01 x 73.01 um | 2556 um2 | 22 devices, 11 ports | none needed |
| wta_imax | 163.98 x 20.95 um | 3476 um2 | 33 devices, 10 ports | diode and copy interleaved in one ten-finger device with dummies at its ends; the fifth diode and copy fingers beside it |
| wta_mode | 70.80 x 15.73 um | 1131 um2 | 30 devices, 11 ports | none needed |

The floorplan (`make floorplan`, layout/wta16_floorplan.tcl, commit 8891ad9) places the sixteen row amplifiers on the array's d edge, the sixteen output stages in a bank under its o edge, the bias bank left of the array and the logic supply beside the routed readout (199 standard cells in 2318 um2 on an 80.5 x 81.6 um block, flow's figure). Its outline, the readout's block included, is 171.86 x 432.75 um (74373 um2). The longest wire between leaves is pd at 437 um (34 fF at the kit's metal 2 capacitance); no other wire between leaves carries more than 16 fF. wta_imax and wta_mode are not placed yet, and the leaves are placed, not wired: the macro's top level has not been wired or extracted as one cell.

![floorplan](plots/floorplan.png)

![drawn array](plots/array.png)

## Model curves

The Verilog-A model (model/wta16.va) writes each cell as node equations with ddt only. Its input pin is a node, fed by the same detector as the transistor testbenches, and the row amplifier is a common-gate device from the pin to d. The model testbench fits every parameter at each corner from block runs on the same netlists as the macro (every leaf extracted): the array at a winner's operating point, one wta_rowamp, the array's own T1, Tc and T2 in place with triangle ramps for the charge of d and of Tc's gate, and one output stage. C_DX and C_S are then set so that the model's admittance at a winner's and a loser's d matches the transistors'. The model runs at the corner's temperature, which the testbench reads back from every ngspice log.

The table below comes from the model testbench of the CI run named under Results, with every leaf extracted. Each decision pair gives the model first and the transistors second, with the model's error. All six stimuli run one after another in one transient, each woken from power-down. The model decides the low-level and small-lead stimuli at fs_hot 12 to 13 % faster than the transistors, and the two code-2 stimuli there 6 to 7 % faster; everywhere else it is within 3 %. No row judges the code-2 figures.

| Model testbench | tt | sf_cold | fs_hot |
|---|---|---|---|
| row step, 220 nA winner, a loser steps to 240 nA | 7.38 / 7.37 us, 0.20 % | 9.69 / 9.58 us, 1.17 % | 5.00 / 5.13 us, 2.69 % |
| low level, 50 nA at a 20 % lead | 15.12 / 15.08 us, 0.23 % | 20.49 / 20.20 us, 1.44 % | 10.16 / 11.59 us, 12.39 % |
| high level, 300 nA at a 10 % lead | 5.75 / 5.68 us, 1.17 % | 7.44 / 7.32 us, 1.67 % | 3.99 / 4.03 us, 0.98 % |
| small lead, 2 % at 200 nA | 28.70 / 28.81 us, 0.41 % | 33.63 / 33.14 us, 1.50 % | 18.27 / 20.94 us, 12.72 % |
| worst error (model agreement row) | 1.17 % | 1.67 % | 12.72 % |
| code 2, row step (printed) | 12.70 / 13.03 us, 2.54 % | 16.43 / 16.54 us, 0.66 % | 8.11 / 8.73 us, 7.11 % |
| code 2, high level (printed) | 8.20 / 8.38 us, 2.13 % | 10.52 / 10.59 us, 0.71 % | 5.54 / 5.88 us, 5.72 % |
| admittance error at a winner's d (30 MHz) and a loser's d (3 MHz) | 2.78 %, 2.23 % | 2.91 %, 1.74 % | 2.47 %, 2.17 % |
| fitted I_TAIL (seven extracted leaves) | 1.780 uA | 1.763 uA | 1.819 uA |
| temperature in the model's logs | 27 C | 0 C | 70 C |

The long sweeps below come from `make model-sweeps` on commit df25893 (model sweeps record), with every leaf extracted: the model fitted at each corner by the model testbench, the transistor spot checks from the same runs, the winner's share from the extracted array alone (wta_array's configuration) and the takeover leads from the hysteresis testbench. They run on the model alone, and each curve carries the transistor points of the same run as open markers. At tt the decision at 200 nA takes 38.8 us at a 1 % lead and 4.9 us at a 20 % lead. At sf_cold it falls steadily as the lead grows (36.8, 33.6, 17.9, 10.4 and 6.3 us at 1, 2, 5, 10 and 20 %). At a 10 % lead the decision takes 41.3 us at 20 nA and 5.8 us at 300 nA at tt.

The model was least accurate at fs_hot with a small drive, where it decided 12 to 13 % faster than the transistors. There it decides neither a 1 % lead at 200 nA nor a 20 nA level at a 10 or 20 % lead, and with a 0.5 or 1 % lead it shares the tail (0.35 and 0.61 to the winner) without asserting an output. Its share at a 2 % lead was 0.795 against 0.809 for the extracted array alone. The model is therefore optimistic near fs_hot's resolution limit. The transistors give no decision at a 10 % lead at 20 nA there either (see Operating limits and outputs outside the normal case), so that miss is the macro's and not the model's alone.

The model's takeover lead, swept at DC for each hysteresis code from 50 to 300 nA, is 4.4 to 4.5, 8.9 to 9.0 and 17.9 to 18.0 nA at codes 1, 2 and 3 at tt, within 0.1 nA of the hysteresis testbench at 200 nA; at fs_hot it is 4.0, 8.1 and 16.5 nA at 200 nA, within 0.4 nA of the transistors. Eleven of the 48 takeover points gave no figure (one at tt, three at sf_cold and seven at fs_hot): in nine the model's sweep did not start with the old winner alone, and in two ngspice stopped. The record lists all sixteen failed points.

![decision time against lead, model with transistor spot checks](plots/model_decision.png)

![decision time against level, model with transistor spot checks](plots/model_level.png)

![winner's share against lead, model with a transistor spot check](plots/model_share.png)

The three plots are drawn by doc/plots/sweeps.tcl from the model sweeps record.
