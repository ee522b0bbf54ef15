rx_osc gating: release latency, ck high time after a second pulse, replica delay
.param code=69 ui=1.6n
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}

* EVENT TIMES
* Event k has a data edge at tk, gate_n low 100 ps later for UI/2 (the release), and a second
* pulse gk after the release, also UI/2 long. Events are 12 ns apart, so the ring runs free
* for several cycles before each one. skew makes up for the gate driver's rise and fall, so the
* gap measured at gate_n is close to gk at tt.
.param t1=30n t2=42n t3=54n t4=66n t5=78n t6=90n t7=102n
.param g1={0.10*ui} g2={0.15*ui} g3={0.20*ui} g4={0.25*ui} g5={0.30*ui} g6={0.35*ui} g7={0.40*ui}
.param tr=50p tg=100p skew=35p

* SUPPLIES
vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd}
vpd pd 0 0
vpdr pdr 0 0
xbias pdr nbias_ctle nbias_la iref vcm vdd 0 rx_bias

* DATA AND GATE
* d toggles at each event, so the replica sees both edges. gate_n stands for rx_edge's NAND
* output (slicer, XNOR and NAND are 100 ps after the data edge). Both come through inverters
* with the drive of rx_edge's d buffer and gate NAND, so the edges into rx_osc are real ones.
vd d_src 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0
+ {t4} 0 {t4+tr} {vdd} {t5} {vdd} {t5+tr} 0 {t6} 0 {t6+tr} {vdd} {t7} {vdd} {t7+tr} 0)
rd d_src d_in 500
xdp d d_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdn d d_in 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
cd d 0 6f
vg g_src 0 pwl(0 0
+ {t1+tg} 0 {t1+tg+tr} {vdd} {t1+tg+ui/2} {vdd} {t1+tg+ui/2+tr} 0 {t1+tg+ui/2+g1+skew} 0 {t1+tg+ui/2+tr+g1+skew} {vdd} {t1+tg+ui+g1+skew} {vdd} {t1+tg+ui+tr+g1+skew} 0
+ {t2+tg} 0 {t2+tg+tr} {vdd} {t2+tg+ui/2} {vdd} {t2+tg+ui/2+tr} 0 {t2+tg+ui/2+g2+skew} 0 {t2+tg+ui/2+tr+g2+skew} {vdd} {t2+tg+ui+g2+skew} {vdd} {t2+tg+ui+tr+g2+skew} 0
+ {t3+tg} 0 {t3+tg+tr} {vdd} {t3+tg+ui/2} {vdd} {t3+tg+ui/2+tr} 0 {t3+tg+ui/2+g3+skew} 0 {t3+tg+ui/2+tr+g3+skew} {vdd} {t3+tg+ui+g3+skew} {vdd} {t3+tg+ui+tr+g3+skew} 0
+ {t4+tg} 0 {t4+tg+tr} {vdd} {t4+tg+ui/2} {vdd} {t4+tg+ui/2+tr} 0 {t4+tg+ui/2+g4+skew} 0 {t4+tg+ui/2+tr+g4+skew} {vdd} {t4+tg+ui+g4+skew} {vdd} {t4+tg+ui+tr+g4+skew} 0
+ {t5+tg} 0 {t5+tg+tr} {vdd} {t5+tg+ui/2} {vdd} {t5+tg+ui/2+tr} 0 {t5+tg+ui/2+g5+skew} 0 {t5+tg+ui/2+tr+g5+skew} {vdd} {t5+tg+ui+g5+skew} {vdd} {t5+tg+ui+tr+g5+skew} 0
+ {t6+tg} 0 {t6+tg+tr} {vdd} {t6+tg+ui/2} {vdd} {t6+tg+ui/2+tr} 0 {t6+tg+ui/2+g6+skew} 0 {t6+tg+ui/2+tr+g6+skew} {vdd} {t6+tg+ui+g6+skew} {vdd} {t6+tg+ui+tr+g6+skew} 0
+ {t7+tg} 0 {t7+tg+tr} {vdd} {t7+tg+ui/2} {vdd} {t7+tg+ui/2+tr} 0 {t7+tg+ui/2+g7+skew} 0 {t7+tg+ui/2+tr+g7+skew} {vdd} {t7+tg+ui+g7+skew} {vdd} {t7+tg+ui+tr+g7+skew} 0)
rg g_src g_in 500
xgp gate_n g_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn gate_n g_in 0 0 sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
cgate gate_n 0 4f

* CODE
vc0 c0 0 {b0*vdd}
vc1 c1 0 {b1*vdd}
vc2 c2 0 {b2*vdd}
vc3 c3 0 {b3*vdd}
vc4 c4 0 {b4*vdd}
vc5 c5 0 {b5*vdd}
vc6 c6 0 {b6*vdd}

xosc gate_n d dly ck trk c0 c1 c2 c3 c4 c5 c6 iref pd pdr vdd_osc 0 rx_osc

* LOADS
* sampler and demux clock inputs (15 fF and 20 fF), rx_edge's inverter and pass gate on dly
cck ck 0 35f
cdly dly 0 4f

.tran 5p 112n

* FREE-RUNNING RING, 18 TO 28 NS
.meas tran tfree trig v(ck) val={vdd/2} rise=1 td=18n targ v(ck) val={vdd/2} rise=5 td=18n
.meas tran free_mhz param='4/tfree/1e6'
.meas tran half_period_ps param='tfree/8*1e12'
.meas tran high_a trig v(ck) val={vdd/2} rise=1 td=18n targ v(ck) val={vdd/2} fall=1 td=18n
.meas tran high_b trig v(ck) val={vdd/2} rise=1 td=18n targ v(ck) val={vdd/2} fall=2 td=18n
.meas tran ck_high_free_ps param='ternary_fcn(high_a > 0, high_a, high_b)*1e12'
.meas tran power_uw avg par('-i(vosc)*v(vdd_osc)*1e6') from=18n to=28n

* REPLICA, BOTH EDGES OF D
.meas tran rep_rise trig v(d) val={vdd/2} rise=1 td={t1-1n} targ v(dly) val={vdd/2} fall=1 td={t1}
.meas tran rep_fall trig v(d) val={vdd/2} fall=1 td={t2-1n} targ v(dly) val={vdd/2} rise=1 td={t2}
.meas tran rep_ps param='(rep_rise+rep_fall)/2*1e12'
.meas tran rep_error_pct param='100*((rep_rise+rep_fall)/2*1e12/half_period_ps-1)'

* LATENCY, NAND, GAP, CK HIGH TIME AND PEAK AFTER EACH RELEASE
.meas tran lat1 trig v(gate_n) val={vdd/2} rise=1 td={t1+tg+ui/2-0.1n} targ v(ck) val={vdd/2} rise=1 td={t1+tg+ui/2-0.1n}
.meas tran nand1 trig v(gate_n) val={vdd/2} rise=1 td={t1+tg+ui/2-0.1n} targ v(xosc.xring.x1) val={vdd/2} fall=1 td={t1+tg+ui/2-0.1n}
.meas tran high1 trig v(ck) val={vdd/2} rise=1 td={t1+tg+ui/2-0.1n} targ v(ck) val={vdd/2} fall=1 td={t1+tg+ui/2-0.1n}
.meas tran gap1 trig v(gate_n) val={vdd/2} rise=1 td={t1+tg+ui/2-0.1n} targ v(gate_n) val={vdd/2} fall=1 td={t1+tg+ui/2-0.1n}
.meas tran peak1 max v(ck) from={t1+tg+ui/2} to={t1+tg+ui/2+1.2n}
.meas tran lat2 trig v(gate_n) val={vdd/2} rise=1 td={t2+tg+ui/2-0.1n} targ v(ck) val={vdd/2} rise=1 td={t2+tg+ui/2-0.1n}
.meas tran nand2 trig v(gate_n) val={vdd/2} rise=1 td={t2+tg+ui/2-0.1n} targ v(xosc.xring.x1) val={vdd/2} fall=1 td={t2+tg+ui/2-0.1n}
.meas tran high2 trig v(ck) val={vdd/2} rise=1 td={t2+tg+ui/2-0.1n} targ v(ck) val={vdd/2} fall=1 td={t2+tg+ui/2-0.1n}
.meas tran gap2 trig v(gate_n) val={vdd/2} rise=1 td={t2+tg+ui/2-0.1n} targ v(gate_n) val={vdd/2} fall=1 td={t2+tg+ui/2-0.1n}
.meas tran peak2 max v(ck) from={t2+tg+ui/2} to={t2+tg+ui/2+1.2n}
.meas tran lat3 trig v(gate_n) val={vdd/2} rise=1 td={t3+tg+ui/2-0.1n} targ v(ck) val={vdd/2} rise=1 td={t3+tg+ui/2-0.1n}
.meas tran nand3 trig v(gate_n) val={vdd/2} rise=1 td={t3+tg+ui/2-0.1n} targ v(xosc.xring.x1) val={vdd/2} fall=1 td={t3+tg+ui/2-0.1n}
.meas tran high3 trig v(ck) val={vdd/2} rise=1 td={t3+tg+ui/2-0.1n} targ v(ck) val={vdd/2} fall=1 td={t3+tg+ui/2-0.1n}
.meas tran gap3 trig v(gate_n) val={vdd/2} rise=1 td={t3+tg+ui/2-0.1n} targ v(gate_n) val={vdd/2} fall=1 td={t3+tg+ui/2-0.1n}
.meas tran peak3 max v(ck) from={t3+tg+ui/2} to={t3+tg+ui/2+1.2n}
.meas tran lat4 trig v(gate_n) val={vdd/2} rise=1 td={t4+tg+ui/2-0.1n} targ v(ck) val={vdd/2} rise=1 td={t4+tg+ui/2-0.1n}
.meas tran nand4 trig v(gate_n) val={vdd/2} rise=1 td={t4+tg+ui/2-0.1n} targ v(xosc.xring.x1) val={vdd/2} fall=1 td={t4+tg+ui/2-0.1n}
.meas tran high4 trig v(ck) val={vdd/2} rise=1 td={t4+tg+ui/2-0.1n} targ v(ck) val={vdd/2} fall=1 td={t4+tg+ui/2-0.1n}
.meas tran gap4 trig v(gate_n) val={vdd/2} rise=1 td={t4+tg+ui/2-0.1n} targ v(gate_n) val={vdd/2} fall=1 td={t4+tg+ui/2-0.1n}
.meas tran peak4 max v(ck) from={t4+tg+ui/2} to={t4+tg+ui/2+1.2n}
.meas tran lat5 trig v(gate_n) val={vdd/2} rise=1 td={t5+tg+ui/2-0.1n} targ v(ck) val={vdd/2} rise=1 td={t5+tg+ui/2-0.1n}
.meas tran nand5 trig v(gate_n) val={vdd/2} rise=1 td={t5+tg+ui/2-0.1n} targ v(xosc.xring.x1) val={vdd/2} fall=1 td={t5+tg+ui/2-0.1n}
.meas tran high5 trig v(ck) val={vdd/2} rise=1 td={t5+tg+ui/2-0.1n} targ v(ck) val={vdd/2} fall=1 td={t5+tg+ui/2-0.1n}
.meas tran gap5 trig v(gate_n) val={vdd/2} rise=1 td={t5+tg+ui/2-0.1n} targ v(gate_n) val={vdd/2} fall=1 td={t5+tg+ui/2-0.1n}
.meas tran peak5 max v(ck) from={t5+tg+ui/2} to={t5+tg+ui/2+1.2n}
.meas tran lat6 trig v(gate_n) val={vdd/2} rise=1 td={t6+tg+ui/2-0.1n} targ v(ck) val={vdd/2} rise=1 td={t6+tg+ui/2-0.1n}
.meas tran nand6 trig v(gate_n) val={vdd/2} rise=1 td={t6+tg+ui/2-0.1n} targ v(xosc.xring.x1) val={vdd/2} fall=1 td={t6+tg+ui/2-0.1n}
.meas tran high6 trig v(ck) val={vdd/2} rise=1 td={t6+tg+ui/2-0.1n} targ v(ck) val={vdd/2} fall=1 td={t6+tg+ui/2-0.1n}
.meas tran gap6 trig v(gate_n) val={vdd/2} rise=1 td={t6+tg+ui/2-0.1n} targ v(gate_n) val={vdd/2} fall=1 td={t6+tg+ui/2-0.1n}
.meas tran peak6 max v(ck) from={t6+tg+ui/2} to={t6+tg+ui/2+1.2n}
.meas tran lat7 trig v(gate_n) val={vdd/2} rise=1 td={t7+tg+ui/2-0.1n} targ v(ck) val={vdd/2} rise=1 td={t7+tg+ui/2-0.1n}
.meas tran nand7 trig v(gate_n) val={vdd/2} rise=1 td={t7+tg+ui/2-0.1n} targ v(xosc.xring.x1) val={vdd/2} fall=1 td={t7+tg+ui/2-0.1n}
.meas tran high7 trig v(ck) val={vdd/2} rise=1 td={t7+tg+ui/2-0.1n} targ v(ck) val={vdd/2} fall=1 td={t7+tg+ui/2-0.1n}
.meas tran gap7 trig v(gate_n) val={vdd/2} rise=1 td={t7+tg+ui/2-0.1n} targ v(gate_n) val={vdd/2} fall=1 td={t7+tg+ui/2-0.1n}
.meas tran peak7 max v(ck) from={t7+tg+ui/2} to={t7+tg+ui/2+1.2n}
.end
