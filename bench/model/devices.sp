* model parameters: T1 and T2 against V_SG, C_D against its voltage
.include @HEADER@
.include @NETLIST@

Vdd vdda 0 {vdd}

* T1, both fingers, drain at the winner's s
Vg1 vdda g1 0.5
Vs1 vdda s1 0.4
XM1a s1 g1 vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.8 L=10 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XM1b s1 g1 vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.8 L=10 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18

* T2 with source and well on csn, drain at the output stage's diode
Vcsn csn 0 @CSN@
Vg2 csn g2 0.3
Vo o2 0 0.4
XM2 o2 g2 csn csn sky130_fd_pr__pfet_01v8_lvt W=12 L=0.4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Tc at the winner's s and d, well on vdda
Vsc vdda sc @VSDC@
Vgc sc gc 0.5
Vdc dc 0 @DWIN@
XMc dc gc sc vdda sky130_fd_pr__pfet_01v8_lvt W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* C_D, its gate ramped down from vdda
Vcd dcd 0 pwl(0 {vdd} 20u 0)
XMcd vdda dcd vdda vdda sky130_fd_pr__pfet_01v8_lvt W=2.8 L=4.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18

.control
set wr_singlescale
set wr_vecnames
dc Vg1 0.2 1.3 0.01
let i1 = -i(Vs1)
wrdata t1_sweep.dat i1
alter Vg1 dc = @VSG1@
dc Vs1 0.4 0.8 0.4
let i1 = -i(Vs1)
wrdata t1_output.dat i1
dc Vg2 0 1 0.01
let i2 = i(Vo)
wrdata t2_sweep.dat i2
dc Vgc 0 1.3 0.01
let ic = i(Vdc)
wrdata tc_sweep.dat ic
tran 20n 20u
let vsg = v(vdda) - v(dcd)
let icd = i(Vcd)
wrdata cd_ramp.dat vsg icd
.endc
.end
