* startup: supplies ramped from 0 V with pd held low, once in each of two ramps, readout co-simulated
.include ../circuit/wta16.spice
.include lib/detector.spice
.include lib/frame_ramped.spice
.include lib/logic_cells.spice
.include lib/readout.spice
.include stim/startup.spice
.param det_w=4 det_l=4
.tran 20n {t_stop} 0 100n

.control
set wr_singlescale
set wr_vecnames
save v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(win8) v(win9) v(win10) v(win11) v(win12) v(win13) v(win14) v(win15) v(valid) v(idx0) v(idx1) v(idx2) v(idx3) i(vdda) v(iref) v(xdut.vcg)
run
wrdata outputs_first.dat v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(win8) v(win9) v(win10) v(win11) v(win12) v(win13) v(win14) v(win15) v(valid) v(idx0) v(idx1) v(idx2) v(idx3) i(vdda) v(iref) v(xdut.vcg)

* SECOND RAMP
* reset rebuilds the circuit with the new ramp, and t_stop follows it.
destroy all
alterparam t_ramp=$&second_ramp
reset
run
wrdata outputs_second.dat v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(win8) v(win9) v(win10) v(win11) v(win12) v(win13) v(win14) v(win15) v(valid) v(idx0) v(idx1) v(idx2) v(idx3) i(vdda) v(iref) v(xdut.vcg)
.endc
.end
