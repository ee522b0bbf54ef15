ring frequency at code 64
.include /work/main/h
.include /work/main/n
vdd vdd 0 {vdd}
vpd pd 0 0
vpdr pdr 0 0
xbias pdr nbias_ctle nbias_la iref vcm vdd 0 rx_bias
vgate gate_src 0 {vdd}
rgate gate_src gate_n 1k
vd d_src 0 0
rd d_src d 1k
vc0 c0_src 0 0
rc0 c0_src c0 1k
vc1 c1_src 0 0
rc1 c1_src c1 1k
vc2 c2_src 0 0
rc2 c2_src c2 1k
vc3 c3_src 0 0
rc3 c3_src c3 1k
vc4 c4_src 0 0
rc4 c4_src c4 1k
vc5 c5_src 0 0
rc5 c5_src c5 1k
vc6 c6_src 0 {vdd}
rc6 c6_src c6 1k
xosc gate_n d dly ck trk c0 c1 c2 c3 c4 c5 c6 iref pd pdr vdd 0 rx_osc
cck ck 0 35f
cdly dly 0 4f
cl_trk trk 0 5f

.tran 7p 50.5n
.meas tran span trig v(ck) val={vdd/2} td=12n rise=1 targ v(ck) val={vdd/2} td=12n rise=5
.meas tran freq param='4/span'
.meas tran tspan trig v(xosc.xtrack.ckt) val={vdd/2} td=12n rise=1 targ v(xosc.xtrack.ckt) val={vdd/2} td=12n rise=5
.meas tran tfreq param='4/tspan'
.end
