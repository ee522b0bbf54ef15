rx_edge switching point from slow ramps of the mid tap
.param vcm={vdd-0.35}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
ven en 0 {vdd}
vdly dly 0 0

* MID TAP, RAMPED DIFFERENTIALLY ABOUT ITS COMMON MODE
* The keeper makes the restoring inverters a latch, so a DC sweep jumps between solutions near
* the switching point. Slow ramps in both directions give the two thresholds instead, and their
* mean drops the slicer delay (1 mV/ns against about 0.2 ns).
vcm cm 0 {vcm}
vin dp cm pwl(0 0 1n -0.15 20n -0.15 320n 0.15 340n 0.15 640n -0.15)
ein dn cm dp cm -1
emp sp cm dp cm 0.5
emn sn cm dn cm 0.5
rmp sp midp 750
rmn sn midn 750

xedge midp midn dly en d gate_n pd vdd vss rx_edge
cd d 0 10f
cg gate_n 0 5f

.control
foreach drop 0.2 0.35 0.55
  alterparam vcm = {vdd-$drop}
  reset
  tran 50p 640n
  let half = 0.5*v(vdd)
  let vid = v(midp) - v(midn)
  meas tran tup when v(d)=half rise=1 td=20n
  meas tran tdn when v(d)=half fall=1 td=340n
  meas tran up find vid at=tup
  meas tran dn find vid at=tdn
  let mv = floor($drop*1000)
  set tag = $&mv
  let s1 = up*1e3
  let s2 = dn*1e3
  let s3 = (s1+s2)/2
  let dig = v(d) gt half
  let np = length(dig)
  let flips = mean(abs(dig[1,np-1] - dig[0,np-2]))*(np-1)
  let ramping = time gt 20n
  let ramp_flips = mean(abs(dig[1,np-1] - dig[0,np-2])*ramping[1,np-1])*(np-1)
  let gdig = v(gate_n) gt half
  let gate_steps = mean(abs(gdig[1,np-1] - gdig[0,np-2])*ramping[1,np-1])*(np-1)
  echo "switch_up_mv_$tag = $&s1"
  echo "switch_down_mv_$tag = $&s2"
  echo "switch_mean_mv_$tag = $&s3"
  echo "d_edges_$tag = $&flips"
  * One rise and one fall of d on the slow ramps, and gate_n follows dc with dly low
  echo "d_edges_ramp_$tag = $&ramp_flips"
  echo "gate_edges_ramp_$tag = $&gate_steps"
end

* OPERATING POINT AT ZERO INPUT FOR THE MISMATCH ESTIMATE
alterparam vcm = {vdd-0.35}
reset
op
let pair_gm_ms = @m.xedge.xinp.msky130_fd_pr__nfet_01v8[gm]*1e3
let pair_id_ua = @m.xedge.xinp.msky130_fd_pr__nfet_01v8[id]*1e6
let pair_gm_per_a = @m.xedge.xinp.msky130_fd_pr__nfet_01v8[gm]/@m.xedge.xinp.msky130_fd_pr__nfet_01v8[id]
let tail_ua = @m.xedge.xtail.msky130_fd_pr__nfet_01v8[id]*1e6
let node_v = (v(xedge.xp)+v(xedge.xn))/2
let top_drop_v = v(vdd) - v(xedge.top)
echo "pair_gm_ms = $&pair_gm_ms"
echo "pair_id_ua = $&pair_id_ua"
echo "pair_gm_per_a = $&pair_gm_per_a"
echo "tail_ua = $&tail_ua"
echo "node_v = $&node_v"
echo "top_drop_v = $&top_drop_v"
.endc
.end
