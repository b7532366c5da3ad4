.subckt wta_rowamp vssa in d vcg nib

* CG; carries I_in + I_B, holds in near 0.13 V; 1/gm with the 1 pF row line stays under 0.2 us
XMcg d vcg in vssa sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* I_B keep-alive, 10 nA; long so it saturates near 0.1 V and its mismatch is 0.2 % of a 200 nA input
XMib in nib vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends wta_rowamp
