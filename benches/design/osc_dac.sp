rx_dac output current at every code, DC
vdd vdd 0 {vdd}
vpd pd 0 0
xbias pd nbias_ctle nbias_la iref vcm vdd 0 rx_bias

* CODE
* Each bit is a 0 or 1 V source scaled to vdd, so the control loop can set it.
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
ec0 c0 0 b0 0 {vdd}
ec1 c1 0 b1 0 {vdd}
ec2 c2 0 b2 0 {vdd}
ec3 c3 0 b3 0 {vdd}
ec4 c4 0 b4 0 {vdd}
ec5 c5 0 b5 0 {vdd}
ec6 c6 0 b6 0 {vdd}

xdac c0 c1 c2 c3 c4 c5 c6 iref nstv nstt pd pd pd vdd 0 rx_dac

* LOADS
* a starving stage of the ring on nstv at half the supply, the tracking ring on nstt
vring dring 0 0.9
xring dring nstv 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xtrk nstt nstt 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4

.save @m.xdac.xnd.msky130_fd_pr__nfet_01v8[id]
.control
let cur = vector(128)
let k = 0
while k < 128
  let rest = k
  foreach src vb0 vb1 vb2 vb3 vb4 vb5 vb6
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    alter $src dc = $&bit
  end
  op
  let cur[k] = @m.xdac.xnd.msky130_fd_pr__nfet_01v8[id]
  let k = k + 1
end
let step = vector(127)
let k = 0
while k < 127
  let step[k] = 100*(cur[k+1]/cur[k]-1)
  let k = k + 1
end
let i0_ua = cur[0]*1e6
let i127_ua = cur[127]*1e6
let ratio = cur[127]/cur[0]
let step_min_pct = vecmin(step)
let step_max_pct = vecmax(step)
let carry_63_pct = step[63]
echo "i0_ua = $&i0_ua"
echo "i127_ua = $&i127_ua"
echo "ratio = $&ratio"
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "carry_63_pct = $&carry_63_pct"
.endc
.end
