.subckt detector pin vssa iset w=4 l=4

* MIRROR
* Small devices keep the step fast. The mismatch testbench passes larger ones, so the
* detector adds little error there.
XMd iset iset vssa vssa sky130_fd_pr__nfet_01v8 W={w} L={l} nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XMo line iset vssa vssa sky130_fd_pr__nfet_01v8 W={w} L={l} nf=1 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}

* ROW LINE
* The sink stops near vssa when the macro lets go of the pin. The ammeter reads the
* current that reaches the pin.
Cline line vssa 1p
Vmeter pin line 0
.ends detector
