* model parameters: threshold and switching times of one output stage
.include @HEADER@
.include @NETLIST@

.param tpd = 2u
.param tup = 40u
.param tdown = 60u
.param tramp0 = 80u
.param tramp1 = 480u
.param tend = 490u
.csparam tup = {tup}
.csparam tdown = {tdown}
.csparam tramp0 = {tramp0}

Vdd vdd 0 {vdd}
Vpd pdsrc 0 pwl(0 {vdd} {tpd} {vdd} {tpd+100n} 0)
Vpdb pdbsrc 0 pwl(0 0 {tpd} 0 {tpd+100n} {vdd})
Rpd pdsrc pd 10k
Rpdb pdbsrc pdb 10k

* PSTARVE LINE
* One reference unit and the gates of the other fifteen stages, as in the bias bank.
Istarve pstarve 0 pwl(0 0 {tpd} 0 {tpd+100n} 25n)
XMref pstarve pstarve vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrefcl pstarve pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMothers vdd pstarve vdd vdd sky130_fd_pr__pfet_01v8 W=15 L=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* T2 CURRENT
* A full step of the tail, its release, then a slow ramp for the threshold.
Vcsn csn 0 1
Istim gsrc 0 pwl(0 0 {tup} 0 {tup+10n} @ITAIL@ {tdown} @ITAIL@ {tdown+10n} 0 {tramp0} 0 {tramp1} @ITAIL@)
XMsrcd gsrc gsrc csn csn sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsrc osrc gsrc csn csn sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vo osrc o 0

Xout vdd 0 o win pstarve pd pdb wta_out
Cwin win 0 10f

.tran 2n {tend} 0 50n

.control
run
meas tran vsupply find v(vdd) at=1u > meas.log
let vmid = vsupply/2
meas tran trise when v(win)=vmid rise=1 td=$&tup >> meas.log
meas tran tfall when v(win)=vmid fall=1 td=$&tdown >> meas.log
meas tran tthr when v(win)=vmid rise=1 td=$&tramp0 >> meas.log
meas tran ithr find i(Vo) at=tthr >> meas.log
echo "trise $&trise" > out.dat
echo "tfall $&tfall" >> out.dat
echo "ithr $&ithr" >> out.dat
.endc
.end
