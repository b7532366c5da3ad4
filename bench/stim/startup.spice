* Stimulus of the startup testbench, typed out by bench/typeout.tcl from bench/phases.tcl

.param t_ramp=1u
.param t_stop={t_ramp + 50u}
.csparam second_ramp=200e-6
Vpdsrc pdsrc 0 pwl(0 0)
Iset0 vstim iset0 pwl(0 200n)
Iset1 vstim iset1 pwl(0 200n)
Iset2 vstim iset2 pwl(0 200n)
Iset3 vstim iset3 pwl(0 200n)
Iset4 vstim iset4 pwl(0 200n)
Iset5 vstim iset5 pwl(0 300n)
Iset6 vstim iset6 pwl(0 200n)
Iset7 vstim iset7 pwl(0 200n)
Iset8 vstim iset8 pwl(0 200n)
Iset9 vstim iset9 pwl(0 200n)
Iset10 vstim iset10 pwl(0 200n)
Iset11 vstim iset11 pwl(0 200n)
Iset12 vstim iset12 pwl(0 200n)
Iset13 vstim iset13 pwl(0 200n)
Iset14 vstim iset14 pwl(0 200n)
Iset15 vstim iset15 pwl(0 200n)
Vhyst0src hyst0src 0 pwl(0 0)
Vhyst1src hyst1src 0 pwl(0 0)
Vimax imax 0 pwl(0 0.1)
