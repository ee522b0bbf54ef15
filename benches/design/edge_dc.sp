rx_edge switching point from a DC sweep
.param vcm={vdd-0.35} vdif=0

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
ven en 0 {vdd}
vdly dly 0 0

* MID TAP, SWEPT DIFFERENTIALLY ABOUT ITS COMMON MODE
vcm cm 0 {vcm}
vin dp cm 0
ein dn cm dp cm -1
emp midp cm dp cm 0.5
emn midn cm dn cm 0.5

xedge midp midn dly en d gate_n pd vdd vss rx_edge
cd d 0 10f
cg gate_n 0 5f

.control
foreach drop 0.2 0.35 0.55
  alterparam vcm = {vdd-$drop}
  reset
  dc vin -0.05 0.05 0.00005
  let half = 0.5*v(vdd)
  meas dc up when v(d)=half rise=1
  let upmv = up*1e3
  set upmv = $&upmv
  dc vin 0.05 -0.05 -0.00005
  let half = 0.5*v(vdd)
  meas dc dn when v(d)=half fall=1
  let mv = floor($drop*1000)
  set tag = $&mv
  let s1 = $upmv
  let s2 = dn*1e3
  let s3 = (s1+s2)/2
  echo "switch_up_mv_$tag = $&s1"
  echo "switch_down_mv_$tag = $&s2"
  echo "switch_mean_mv_$tag = $&s3"
end

* OPERATING POINT AT ZERO INPUT FOR THE MISMATCH ESTIMATE
alterparam vcm = {vdd-0.35}
reset
op
let pair_gm_ms = @m.xedge.xinp.msky130_fd_pr__nfet_01v8[gm]*1e3
let pair_id_ua = @m.xedge.xinp.msky130_fd_pr__nfet_01v8[id]*1e6
let diode_gm_per_a = @m.xedge.xdap.msky130_fd_pr__pfet_01v8[gm]/@m.xedge.xdap.msky130_fd_pr__pfet_01v8[id]
let mirror_gm_per_a = @m.xedge.xuxp.msky130_fd_pr__pfet_01v8[gm]/@m.xedge.xuxp.msky130_fd_pr__pfet_01v8[id]
let sink_gm_per_a = @m.xedge.xsxp.msky130_fd_pr__nfet_01v8[gm]/@m.xedge.xsxp.msky130_fd_pr__nfet_01v8[id]
echo "pair_gm_ms = $&pair_gm_ms"
echo "pair_id_ua = $&pair_id_ua"
echo "diode_gm_per_a = $&diode_gm_per_a"
echo "mirror_gm_per_a = $&mirror_gm_per_a"
echo "sink_gm_per_a = $&sink_gm_per_a"
.endc
.end
