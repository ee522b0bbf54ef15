rx_bias start-up, power-down and restart

* SUPPLY RAMP AND POWER-DOWN
vdd vdd 0 pwl(0 0 10u {vdd})
vpd pdin 0 pwl(0 0 30u 0 30.2u {vdd} 40u {vdd} 40.2u 0)
rpd pdin pd 1k

xbias pd nbias_ctle nbias_la iref vcm vdd 0 rx_bias

* LOADS
* Tails of the CTLE (48 units) and the amplifier (60 units) on their own supply, so vdd carries
* only the bias current.
vtail tail 0 0.5
xtc tail nbias_ctle 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=48
vtl tail_la 0 0.5
xtl tail_la nbias_la 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=60
viref iref irefd 0
xdac irefd irefd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cterm vcm 0 0.2p

.tran 20n 60u
.meas tran unit_ctle_ua find par('-i(vtail)/48*1e6') at=29u
.meas tran unit_la_ua find par('-i(vtl)/60*1e6') at=29u
.meas tran iref_ua find par('i(viref)*1e6') at=29u
.meas tran vcm_v find v(vcm) at=29u
.meas tran vcm_ratio find par('v(vcm)/v(vdd)') at=29u
.meas tran power_uw avg par('-i(vdd)*v(vdd)*1e6') from=25u to=29u
.meas tran off_power_uw avg par('-i(vdd)*v(vdd)*1e6') from=38u to=39.5u
.meas tran off_unit_ua find par('-i(vtail)/48*1e6') at=39.5u
.meas tran restart_unit_ua find par('-i(vtail)/48*1e6') at=59u
.meas tran restart_iref_ua find par('i(viref)*1e6') at=59u
.meas tran early_unit_ua find par('-i(vtail)/48*1e6') at=12u
.end
