front end offset with the LA offset loop opened
* A 0 V source between the loop's filter nodes holds the offset pair balanced, which opens the
* loop without a change to rx_la. Each null is the input at the CTLE that zeroes that node.

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vfast offset_fast 0 0

* BIAS
xbias pd nbias_ctle nbias_la iref vcm vdd vss rx_bias
xiref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT AT THE CTLE, CODE 000
vin din 0 0
eip padp vcm din 0 0.5
ein padn vcm din 0 -0.5
vk k 0 0
xctle padp padn ctlep ctlen k k k nbias_ctle pd vdd vss rx_ctle
cw_ctlep ctlep vss 10f
cw_ctlen ctlen vss 10f

* LA WITH ITS LOOP OPENED, AND ITS LOADS
xla ctlep ctlen lap lan midp midn nbias_la pd offset_fast vdd vss rx_la
vopen xla.fp xla.fn 0
ven en 0 {vdd}
vdly dly 0 0
xedge midp midn dly en d gate_n pd vdd vss rx_edge
vck ck 0 0
xsmp lap lan ck q pd vdd vss rx_sampler
.option rshunt=1e12

.control
dc vin -0.1 0.1 0.0005
meas dc null_ctle1 when v(xctle.m1p)=v(xctle.m1n) cross=1
meas dc null_ctle when v(ctlep)=v(ctlen) cross=1
meas dc null_mid when v(midp)=v(midn) cross=1
meas dc null_out when v(lap)=v(lan) cross=1
let ctle_stage1_mv = 1e3*null_ctle1
let ctle_mv = 1e3*null_ctle
let mid_mv = 1e3*null_mid
let raw_mv = 1e3*null_out
echo "open_ctle_stage1_mv = $&ctle_stage1_mv"
echo "open_ctle_mv = $&ctle_mv"
echo "open_mid_mv = $&mid_mv"
echo "open_raw_mv = $&raw_mv"
.endc
.end
