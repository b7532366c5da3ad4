* Frame of the macro testbenches, typed out by bench/typeout.tcl

* supplies from 0 V
Vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
Vccd vccd 0 pwl(0 0 {t_ramp} {vccd})
Vstim vstim 0 {vdd}
Rpd pdsrc pd 1k

* reference mirrored twice, so iref never rises above vdda
Iref0 vstim refn 100n
XMrefn refn refn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrefs refp refn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrefd refp refp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrefo iref refp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset tied to vccd
Rrst vccd rst_n 1k

* modes: hysteresis from the stimulus, the cascade output from casc
.param casc=0
Rhyst0 hyst0src hyst0 1k
Rhyst1 hyst1src hyst1 1k
Vcasc cascsrc 0 {casc ? vdd : 0}
Rcasc cascsrc casc_en 1k

* macro
xdut vdda 0 vccd 0 iref pd rst_n rst_logic_n vlogic in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15 idx0 idx1 idx2 idx3 valid hyst0 hyst1 casc_en imax wta16

* logic input and wiring on every output
Cwin0 win0 0 10f
Cwin1 win1 0 10f
Cwin2 win2 0 10f
Cwin3 win3 0 10f
Cwin4 win4 0 10f
Cwin5 win5 0 10f
Cwin6 win6 0 10f
Cwin7 win7 0 10f
Cwin8 win8 0 10f
Cwin9 win9 0 10f
Cwin10 win10 0 10f
Cwin11 win11 0 10f
Cwin12 win12 0 10f
Cwin13 win13 0 10f
Cwin14 win14 0 10f
Cwin15 win15 0 10f
Cidx0 idx0 0 10f
Cidx1 idx1 0 10f
Cidx2 idx2 0 10f
Cidx3 idx3 0 10f
Cvalid valid 0 10f
Cwrst rst_logic_n 0 30f $ reset tree of the logic

* detectors
xdet0 in0 0 iset0 detector w={det_w} l={det_l}
xdet1 in1 0 iset1 detector w={det_w} l={det_l}
xdet2 in2 0 iset2 detector w={det_w} l={det_l}
xdet3 in3 0 iset3 detector w={det_w} l={det_l}
xdet4 in4 0 iset4 detector w={det_w} l={det_l}
xdet5 in5 0 iset5 detector w={det_w} l={det_l}
xdet6 in6 0 iset6 detector w={det_w} l={det_l}
xdet7 in7 0 iset7 detector w={det_w} l={det_l}
xdet8 in8 0 iset8 detector w={det_w} l={det_l}
xdet9 in9 0 iset9 detector w={det_w} l={det_l}
xdet10 in10 0 iset10 detector w={det_w} l={det_l}
xdet11 in11 0 iset11 detector w={det_w} l={det_l}
xdet12 in12 0 iset12 detector w={det_w} l={det_l}
xdet13 in13 0 iset13 detector w={det_w} l={det_l}
xdet14 in14 0 iset14 detector w={det_w} l={det_l}
xdet15 in15 0 iset15 detector w={det_w} l={det_l}
