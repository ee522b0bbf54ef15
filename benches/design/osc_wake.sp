rx_osc at the wake: nstv and the gated ring after pd falls with pdr low
.param code=50 release=20n
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}

* SUPPLIES
vdd vdd 0 {vdd}
vpdr pdr 0 0
xbias pdr nbias_ctle nbias_la iref vcm vdd 0 rx_bias

* WAKE
* pd falls from IDLE through the logic's output resistance, and the tracking ring runs throughout
vpd pd_src 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
rpd pd_src pd 1k

* GATE_N HIGH AND D HELD, SO THE RING RUNS FREE ONCE AWAKE
vgate gate_src 0 {vdd}
rgate gate_src gate_n 1k
vd d_src 0 0
rd d_src d 1k

* CODE
vc0 c0_src 0 {b0*vdd}
vc1 c1_src 0 {b1*vdd}
vc2 c2_src 0 {b2*vdd}
vc3 c3_src 0 {b3*vdd}
vc4 c4_src 0 {b4*vdd}
vc5 c5_src 0 {b5*vdd}
vc6 c6_src 0 {b6*vdd}
rc0 c0_src c0 1k
rc1 c1_src c1 1k
rc2 c2_src c2 1k
rc3 c3_src c3 1k
rc4 c4_src c4 1k
rc5 c5_src c5 1k
rc6 c6_src c6 1k

xosc gate_n d dly ck trk c0 c1 c2 c3 c4 c5 c6 iref pd pdr vdd 0 rx_osc

* SAMPLER AND DEMUX CLOCK ON CK
xsmp lap lan ck qs pd vdd 0 rx_sampler
xdck ck ckp ckn vdd 0 rx_demux_clock
vlap lap 0 {vdd-0.3}
vlan lan 0 {vdd-0.45}
cl_qs qs 0 5f
cl_trk trk 0 5f

* RING AGAINST ITS FINAL FREQUENCY
* Twenty periods from 0.25 and 0.5 us after the release, and from 0.94 us as the settled figure.
.meas tran span_250 trig v(ck) val={vdd/2} td={release+250n} rise=1 targ v(ck) val={vdd/2} td={release+250n} rise=21
.meas tran span_500 trig v(ck) val={vdd/2} td={release+500n} rise=1 targ v(ck) val={vdd/2} td={release+500n} rise=21
.meas tran span_end trig v(ck) val={vdd/2} td={release+940n} rise=1 targ v(ck) val={vdd/2} td={release+940n} rise=21
.meas tran f_end_mhz param='20/span_end/1e6'
.meas tran f_250_pct param='100*(span_end/span_250-1)'
.meas tran f_500_pct param='100*(span_end/span_500-1)'

.control
tran 20p 1.02u 0 50p
meas tran nstv_idle avg v(xosc.nstv) from=10n to=20n
meas tran nstv_end avg v(xosc.nstv) from=0.94u to=1.02u
meas tran nstv_250 avg v(xosc.nstv) from=0.26u to=0.28u
meas tran nstv_500 avg v(xosc.nstv) from=0.51u to=0.53u
let level = nstv_end + 1m
meas tran settle_1mv when v(xosc.nstv)=$&level fall=last
let nstv_idle_mv = 1000*nstv_idle
let nstv_end_mv = 1000*nstv_end
let nstv_250_mv = 1000*(nstv_250 - nstv_end)
let nstv_500_mv = 1000*(nstv_500 - nstv_end)
let settle_1mv_ns = 1e9*(settle_1mv - 20n)
echo "nstv_idle_mv = $&nstv_idle_mv"
echo "nstv_end_mv = $&nstv_end_mv"
echo "nstv_250_off_mv = $&nstv_250_mv"
echo "nstv_500_off_mv = $&nstv_500_mv"
echo "settle_1mv_ns = $&settle_1mv_ns"
.endc
.end
