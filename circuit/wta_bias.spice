.subckt wta_bias vdda vssa iref pd pdb nib vcg nk ptail pcas pstarve

* POWER-DOWN INVERTER
* pfet at L=0.35 because a minimum-length pfet_01v8 leaks about 16 nA per um at fs_hot
XMpdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 20 ns edges into the 64 gates and the csn pull-up it drives
XMpdn pdb pd vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 15 ns falling edge

* MASTER
XMsw iref pdb nk vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ opens the reference path in power-down
XMm1 nkx nk vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one I_K unit, so nk gives 100 nA per unit
XMm2 nk vcg nkx vssa sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ cascode on vcg, wide enough to hold nkx near 0.17 V as in every sink below

* START-UP
* The reference reaches the master only through XMm2, whose gate is vcg, and vcg comes from pstarve,
* whose sink is cascoded on vcg as well, so the bank can also rest with no current at all. A supply
* that rises with pd low never sees the wake-up boost. While vcg sits a threshold below nk, this diode
* passes the reference into vcg and starts the loop. Running, vcg is 80 mV above nk and the diode is off.
XMst nk nk vcg vssa sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one I_K unit, long for a low off current

* TAIL REFERENCE
* The binned pfet_01v8_lvt models give narrow devices more current per um (W=1 carries 45 % more
* than W=10 or W=20), which is why the reference is built from W=4 units. Eight of them in series at 50 nA
* act as one W=4 L=32 and give 1.90 to 1.96 uA in the two W=10 L=4 tail halves at the three corners.
XMts0 tails1 nk vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two units in series sink 50 nA
XMts1 tailx nk tails1 vssa sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtc ptail vcg tailx vssa sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same cascode as the master
XMt0 tail1 ptail vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt1 tail2 ptail tail1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt2 tail3 ptail tail2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt3 tail4 ptail tail3 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt4 tail5 ptail tail4 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt5 tail6 ptail tail5 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt6 tail7 ptail tail6 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt7 ptail ptail tail7 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CASCODE BIAS
* pcas = vdda - V_SG(tail type) - V_SG(level shift), so the tail's V_SD follows the lvt threshold
* like csn does. Its sink has no cascode, because pcas sits near 0.11 V at sf_cold.
XMcs0 cass1 nk vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four units in series sink 25 nA
XMcs1 cass2 nk cass1 vssa sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcs2 cass3 nk cass2 vssa sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcs3 pcas nk cass3 vssa sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc0 cas1 casq vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail units at a quarter of the tail's density
XMc1 cas2 casq cas1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2 cas3 casq cas2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc3 casq casq cas3 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc4 pcas pcas casq vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ sized for 0.29 V across the tail at fs_hot and 0.23 V across the cascode at sf_cold with csn at 0.7 V

* STARVE REFERENCE
XMss0 stas1 nk vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four units in series sink 25 nA
XMss1 stas2 nk stas1 vssa sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMss2 stas3 nk stas2 vssa sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMss3 stax nk stas3 vssa sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsc pstarve vcg stax vssa sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same cascode as the master
XMsd pstarve pstarve vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one output-stage unit

* KEEP-ALIVE REFERENCE
XMbs0 nib pstarve vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two starve units give 50 nA
XMbs1 nib pstarve vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbd0 nib nib vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ five I_B units at 10 nA each
XMbd1 nib nib vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbd2 nib nib vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbd3 nib nib vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbd4 nib nib vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMMON-GATE REPLICA
* Four CG devices in series carry 50 nA at the density of one CG at 200 nA. The two long devices
* on the same gate hold the replica's source near UT ln(1 + Is_cg/Is_long), which is 0.115 V at 0 C
* and 0.145 V at 70 C. Every in pin sits near that level with 210 nA in its CG.
XMgs0 vcg pstarve vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two starve units give 50 nA
XMgs1 vcg pstarve vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg0 cg1 vcg cgs vssa sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg1 cg2 vcg cg1 vssa sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg2 cg3 vcg cg2 vssa sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg3 vcg vcg cg3 vssa sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgl0 cgl vcg vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ W=1 keeps the in pins between 0.10 and 0.25 V at all three corners
XMgl1 cgs vcg cgl vssa sky130_fd_pr__nfet_01v8 W=1 L=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WAKE-UP TIMER
* The lines need up to 1 pC each to leave the rails, far more than their own references deliver
* within 5 us. For about 1 us after pd falls each line is driven hard and caught by a switched
* clamp near its final value. The timer capacitor discharges through long nfets, whose current
* changes by about 10 % over the corners.
* Every long stack keeps its gates on vdda and is switched at its top. Swinging the L=20 gates
* pushed the inner nodes below vssa, and their recovery drew about 1 nA for 20 us. The stacks use
* W=0.5 because W=0.42 L=20 nfets in series fail the operating point at ss.
XMtp timer pdb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ precharge in power-down
XMtx timer pdb timerd vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ starts the discharge when pd falls
XMtn0 timer1 vdda vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ eight in series discharge with about 0.4 uA
XMtn1 timer2 vdda timer1 vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtn2 timer3 vdda timer2 vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtn3 timer4 vdda timer3 vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtn4 timer5 vdda timer4 vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtn5 timer6 vdda timer5 vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtn6 timer7 vdda timer6 vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtn7 timerd vdda timer7 vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCt timer vssa sky130_fd_pr__cap_mim_m3_1 W=15 L=15  $ 450 fF
XMti0p timera timer vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, to limit the current while timer ramps through
XMti0n timera timer vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMti1p timerb timera vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMti1n timerb timera vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMti2p timern timerb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMti2n timern timerb vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BOOST SEQUENCE
* boost = NOR(pd, timern). The chain below releases the drives first, then the clamp gates, and
* parks the clamps last, so no line is left on a clamp that has lost its drive. Minimum gates,
* with every pfet at L=0.35 against leakage.
XMnr0 boostx pd vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnr1 boost timern boostx vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnr2 boost pd vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnr3 boost timern vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq0p boostn boost vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq0n boostn boost vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq1p hold boostn vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq1n hold boostn vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq2p holdn hold vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq2n holdn hold vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq3p park holdn vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq3n park holdn vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq4p parkn park vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq4n parkn park vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BOOST DRIVE
* Long nfets at full gate drive vary by about 10 % over the corners, long pfets by almost three
* times, so every drive current starts from an nfet.
XMbr0 boostr1 vdda vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ four in series give about 0.8 uA
XMbr1 boostr2 vdda boostr1 vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbr2 boostr3 vdda boostr2 vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbr3 boostr vdda boostr3 vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbs boostp boost boostr vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbd boostp boostp vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long enough to stay saturated at 0.8 uA
XMbk boostp hold vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parks boostp at vdda outside the boost

* NK BOOST
* Each clamp is a diode whose gate node is joined to its line through a transmission gate. The
* clamp's own gate charge stays on its side when the gate opens, which keeps the release kick near 1 mV.
XMku nkup boostp vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copies boostp at 1:1
XMkw nk boostn nkup vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkc0 nkclamp nkclamp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ six I_K units take the drive at about the final density
XMkc1 nkclamp nkclamp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkc2 nkclamp nkclamp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkc3 nkclamp nkclamp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkc4 nkclamp nkclamp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkc5 nkclamp nkclamp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkgn nk hold nkclamp vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ W=2 keeps the drop near 5 mV at the boost current
XMkgp nk holdn nkclamp vdda sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMkp nkclamp parkn vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NIB BOOST
XMbu0 nibup0 boostp vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two drives, because nib carries 2 pF
XMbw0 nib boostn nibup0 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbu1 nibup1 boostp vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbw1 nib boostn nibup1 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbc0 nibclamp nibclamp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ thirteen short units land nib within 12 mV at the three corners
XMbc1 nibclamp nibclamp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbc2 nibclamp nibclamp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbc3 nibclamp nibclamp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbc4 nibclamp nibclamp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbc5 nibclamp nibclamp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbc6 nibclamp nibclamp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbc7 nibclamp nibclamp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbc8 nibclamp nibclamp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbc9 nibclamp nibclamp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbc10 nibclamp nibclamp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbc11 nibclamp nibclamp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbc12 nibclamp nibclamp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbgn nib hold nibclamp vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbgp nib holdn nibclamp vdda sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbp nibclamp parkn vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VCG BOOST
XMgu vcgup boostp vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one drive for 0.6 pF
XMgw vcg boostn vcgup vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgc0 vcgclamp vcgclamp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two I_K units land vcg within 30 mV of its final level
XMgc1 vcgclamp vcgclamp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMggn vcg hold vcgclamp vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMggp vcg holdn vcgclamp vdda sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgp vcgclamp parkn vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PTAIL BOOST
* ptail and pstarve sit near 1 V at low supply, where a narrow transmission gate hardly conducts.
XMtw ptail boost taildn vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtd0 taildn1 vdda vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ four in series pull about 0.8 uA
XMtd1 taildn2 vdda taildn1 vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtd2 taildn3 vdda taildn2 vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtd3 taildn vdda taildn3 vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtk0 tailclamp tailclamp vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two tail units take the drive near the tail's density
XMtk1 tailclamp tailclamp vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtgn ptail hold tailclamp vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtgp ptail holdn tailclamp vdda sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtq tailclamp park vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PCAS BOOST
* pcas has no clamp. Its load is only 0.1 pF, and its own reference pulls it back within 2 us.
XMcw pcas boost casdn vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcd0 casdn1 vdda vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ four in series pull about 0.8 uA
XMcd1 casdn2 vdda casdn1 vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcd2 casdn3 vdda casdn2 vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcd3 casdn vdda casdn3 vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PSTARVE BOOST
XMsw0 pstarve boost stadn vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsn0 stadn1 vdda vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ four in series pull about 0.8 uA
XMsn1 stadn2 vdda stadn1 vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsn2 stadn3 vdda stadn2 vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsn3 stadn vdda stadn3 vssa sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsk0 staclamp staclamp vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ six short units land pstarve within 5 mV at the three corners
XMsk1 staclamp staclamp vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsk2 staclamp staclamp vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsk3 staclamp staclamp vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsk4 staclamp staclamp vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsk5 staclamp staclamp vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsgn pstarve hold staclamp vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsgp pstarve holdn staclamp vdda sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsp staclamp park vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* POWER-DOWN CLAMPS
* Minimum devices, with the pfets at L=0.35 against leakage at fs_hot.
XMzr iref pd vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ takes the reference current while the switch is open
XMzk nk pd vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMzb nib pd vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMzg vcg pd vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMzt ptail pdb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMzc pcas pdb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMzs pstarve pdb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMzq casq pdb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* END DUMMIES
* the matched nk sinks and the lvt reference units, every terminal on the well or substrate they stand in
XMdk0 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdk1 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdt0 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdt1 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends wta_bias
