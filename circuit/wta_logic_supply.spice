.subckt wta_logic_supply vccd vssd pd rst_n vlogic rst_logic_n index0 index1 index2 index3 valid

* HEADER AND RAIL
* Off in power-down with pd at vccd. L = 0.35 keeps its off current near 10 pA at fs_hot.
XMh vlogic pd vccd vccd sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2 mV of average drop, rail back within 0.2 us of pd falling at sf_cold
XMdis vlogic pd vssd vssd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the rail at vssd in power-down, so no gate on it floats
* Decoupling, about 10 pF: a clock edge takes about 0.9 pC, which droops the rail by under 0.1 V.
XMc0 vssd vlogic vssd vssd sky130_fd_pr__nfet_01v8 W=20 L=15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMc1 vssd vlogic vssd vssd sky130_fd_pr__nfet_01v8 W=20 L=15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMc2 vssd vlogic vssd vssd sky130_fd_pr__nfet_01v8 W=20 L=15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMc3 vssd vlogic vssd vssd sky130_fd_pr__nfet_01v8 W=20 L=15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* SUPPLY-GOOD DETECTOR
* An inverter on vccd that reads the rail. Both of its states leave one device off, so it draws
* current only while the rail moves.
XMdp det vlogic vccd vccd sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong against the long nfet, so det falls only once the rail is well up
XMdn det vlogic vssd vssd sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RELEASE DELAY
* good rises slowly through a long pfet into a MOS capacitor and falls at once, so the reset is
* released about 0.1 us after the detector trips, when the rail is within 0.1 mV of vccd, and
* asserted as soon as the rail sags.
XMgp good det vccd vccd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgn good det vssd vssd sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgc vssd good vssd vssd sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 0.55 pF

* HELD RESET
* rst_logic_n = rst_n and good. Minimum widths, long enough to leak only pA.
XMap held_b rst_n vccd vccd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbp held_b good vccd vccd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMan held_b rst_n held_s vssd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbn held_s good vssd vssd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrp rst_logic_n held_b vccd vccd sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic's reset tree, a few tens of fF
XMrn rst_logic_n held_b vssd vssd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT CLAMPS
* Minimum devices: in power-down the logic's drivers sit on a rail at vssd and push nothing.
XMq0 index0 pd vssd vssd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq1 index1 pd vssd vssd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq2 index2 pd vssd vssd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq3 index3 pd vssd vssd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMqv valid pd vssd vssd sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends wta_logic_supply
