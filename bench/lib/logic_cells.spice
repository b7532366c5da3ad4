* BUFFER
* The transistors of the kit's sky130_fd_sc_hd__buf_2, with its wells on the rail it is given.
.subckt logic_buffer a y vpwr vgnd
XMp1 mid a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMn1 mid a vgnd vgnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2 y mid vpwr vpwr sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp3 y mid vpwr vpwr sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 y mid vgnd vgnd sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMn3 y mid vgnd vgnd sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends logic_buffer

* CLOCK LOAD
* The readout's flip-flops and clock tree, lumped as 0.5 pF switched once a clock period: about
* 0.9 uA at 1.8 V and 1 MHz, drawn in short peaks at the clock's edges.
.subckt logic_clock_load clk vpwr vgnd
xdrive0 clk tree0 vpwr vgnd logic_buffer
xdrive1 clk tree1 vpwr vgnd logic_buffer
Ctree0 tree0 vgnd 0.25p
Ctree1 tree1 vgnd 0.25p
.ends logic_clock_load
