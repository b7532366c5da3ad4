wta_logic_supply testbench: rail, held reset and clamps through power-down and wake-up
.include lib/logic_cells.spice

* SUPPLY AND CONTROLS
Vccd vccd 0 {vccd}
Vpd pdsrc 0 pwl(0 {vccd} 2u {vccd} 2.1u 0 40u 0 40.1u {vccd})
Rpd pdsrc pd 1k
Cwpd pd 0 100f $ estimated wire load
* rst_n is pulsed low at 30 us while the rail is good.
Vrst rstsrc 0 pwl(0 0 1u 0 1.01u {vccd} 30u {vccd} 30.01u 0 32u 0 32.01u {vccd})
Rrst rstsrc rst_n 1k
Cwrst rst_logic_n 0 30f $ reset tree of the logic

Xsupply vccd 0 pd rst_n vlogic rst_logic_n index0 index1 index2 index3 valid wta_logic_supply

* LOGIC ON THE SWITCHED RAIL
* The clock runs through power-down, as the pin does. One driver holds a high input throughout,
* so its clamp must hold the pin against it.
Vclk clksrc 0 pulse(0 {vccd} 0.5u 10n 10n 490n 1u)
Rclk clksrc clk 1k
xload clk vlogic 0 logic_clock_load
Vhold hold 0 {vccd}
xdrive0 hold index0 vlogic 0 logic_buffer
xdrive1 0 index1 vlogic 0 logic_buffer
xdrive2 0 index2 vlogic 0 logic_buffer
xdrive3 0 index3 vlogic 0 logic_buffer
xdrivev 0 valid vlogic 0 logic_buffer
Cindex0 index0 0 50f
Cindex1 index1 0 50f
Cindex2 index2 0 50f
Cindex3 index3 0 50f
Cvalid valid 0 50f

.control
tran 2n 60u
let vs = v(vccd)[0]

* POWER-DOWN CURRENT, rail at vssd
meas tran ioff avg i(vccd) from=50u to=60u > meas.log
meas tran rail_pd max v(vlogic) from=50u to=60u >> meas.log
meas tran pin_pd max v(index0) from=50u to=60u >> meas.log
let i_off_na = abs(ioff)*1e9
let v_rail_pd_mv = rail_pd*1e3
let v_clamp_mv = pin_pd*1e3
echo "i_off_na = $&i_off_na"
echo "v_rail_pd_mv = $&v_rail_pd_mv"
echo "v_clamp_mv = $&v_clamp_mv"

* WAKE-UP: pd midpoint to the held reset's release
meas tran tpd when v(pd)=vs/2 fall=1 >> meas.log
meas tran tdet when v(xsupply.det)=vs/2 fall=1 >> meas.log
meas tran trel when v(rst_logic_n)=vs/2 rise=1 >> meas.log
meas tran rail_det find v(vlogic) when v(xsupply.det)=vs/2 fall=1 >> meas.log
meas tran rail_rel find v(vlogic) at=trel >> meas.log
meas tran rail_99 when v(vlogic)=0.99*vs rise=1 >> meas.log
let t_release_us = (trel - tpd)*1e6
let t_rail_99_us = (rail_99 - tpd)*1e6
let v_detect_v = rail_det
let v_rail_release_mv = (vs - rail_rel)*1e3
echo "t_release_us = $&t_release_us"
echo "t_rail_99_us = $&t_rail_99_us"
echo "v_detect_v = $&v_detect_v"
echo "v_rail_release_mv = $&v_rail_release_mv"

* ACTIVE: drop and droop at the clock edges
meas tran rail_min min v(vlogic) from=10u to=29u >> meas.log
meas tran rail_avg avg v(vlogic) from=10u to=29u >> meas.log
meas tran iact avg i(vccd) from=10u to=29u >> meas.log
let droop_mv = (vs - rail_min)*1e3
let drop_mv = (vs - rail_avg)*1e3
let i_logic_ua = abs(iact)*1e6
echo "droop_mv = $&droop_mv"
echo "drop_mv = $&drop_mv"
echo "i_logic_ua = $&i_logic_ua"

* RESET PIN AND POWER-DOWN ENTRY
meas tran trst when v(rst_logic_n)=vs/2 fall=1 from=29u >> meas.log
meas tran tpdr when v(pd)=vs/2 rise=1 from=39u >> meas.log
meas tran tpdrel when v(rst_logic_n)=vs/2 fall=1 from=39u >> meas.log
let t_reset_ns = (trst - 30u)*1e9
let t_pd_reset_ns = (tpdrel - tpdr)*1e9
echo "t_reset_ns = $&t_reset_ns"
echo "t_pd_reset_ns = $&t_pd_reset_ns"
.endc
.end
