rx_edge power-down and disable
.param pdv=0 env=1

* SUPPLIES
vdd vdd 0 {vdd}
ved vdd_edge 0 {vdd}
vss vss 0 0
vpd pd 0 {pdv*vdd}
ven en 0 {env*vdd}

* MID TAP, A 400 MVPPD CLOCK PATTERN BEHIND THE STAGE-1 LOAD
vcm cm 0 {vdd-0.35}
vb b 0 pulse(-0.2 0.2 1n 100p 100p 1.5n 3.2n)
emp sp cm b 0 0.5
emn sn cm b 0 -0.5
rmp sp midp 750
rmn sn midn 750
cmp midp 0 20f
cmn midn 0 20f

* DLY HELD LOW, SO AN ENABLED GATE WOULD PULSE ON EVERY BIT
vdly dly 0 0

xedge midp midn dly en d gate_n pd vdd_edge vss rx_edge
cd d 0 10f
cg gate_n 0 5f

.control
* ENABLED
tran 5p 40n
meas tran g_on_min min v(gate_n) from=2n to=40n
echo "gate_min_enabled_v = $&g_on_min"
* DISABLED
alterparam env=0
reset
tran 5p 40n
meas tran g_off_min min v(gate_n) from=2n to=40n
meas tran d_off_max max v(d) from=2n to=40n
meas tran d_off_min min v(d) from=2n to=40n
let d_swing = d_off_max - d_off_min
echo "gate_min_disabled_v = $&g_off_min"
echo "d_swing_disabled_v = $&d_swing"
* POWERED DOWN
alterparam env=1
alterparam pdv=1
reset
tran 5p 40n
meas tran g_pd_min min v(gate_n) from=2n to=40n
meas tran d_pd_max max v(d) from=2n to=40n
meas tran i_pd avg i(ved) from=2n to=40n
let pd_na = -i_pd*1e9
echo "gate_min_pd_v = $&g_pd_min"
echo "d_max_pd_v = $&d_pd_max"
echo "pd_current_na = $&pd_na"
.endc
.end
