rx_edge slicer and gating pulse behind rx_la
.param amp=0.1

* SUPPLIES
vdd vdd 0 {vdd}
ved vdd_edge 0 {vdd}
vss vss 0 0
vpd pd 0 0
ven en 0 {vdd}

* DAC CODE
.param code=73
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}

* BIAS
xbias vss nbias_ctle nbias iref vcmb vdd vss rx_bias

* PRBS7 AT 0.625 GBD FROM A CTLE-LIKE SOURCE
vbits bits 0 pwl(
+ 0.000n 0 3.840n 0 4.160n 1 5.440n 1 5.760n -1 15.040n -1 15.360n 1 16.640n 1 16.960n -1
+ 24.640n -1 24.960n 1 27.840n 1 28.160n -1 34.240n -1 34.560n 1 35.840n 1 36.160n -1 37.440n -1
+ 37.760n 1 39.040n 1 39.360n -1 43.840n -1 44.160n 1 50.240n 1 50.560n -1 53.440n -1 53.760n 1
+ 55.040n 1 55.360n -1 59.840n -1 60.160n 1 61.440n 1 61.760n -1 63.040n -1 63.360n 1 66.240n 1
+ 66.560n -1 69.440n -1 69.760n 1 74.240n 1 74.560n -1 75.840n -1 76.160n 1 77.440n 1 77.760n -1
+ 79.040n -1 79.360n 1 80.640n 1 80.960n -1 83.840n -1 84.160n 1 91.840n 1 92.160n -1 93.440n -1
+ 93.760n 1 95.040n 1 95.360n -1 101.440n -1 101.760n 1 106.240n 1 106.560n -1 111.040n -1
+ 111.360n 1 112.640n 1 112.960n -1 115.840n -1 116.160n 1 117.440n 1 117.760n -1 120.640n -1
+ 120.960n 1 123.840n 1 124.160n -1 125.440n -1 125.760n 1 128.640n 1 128.960n -1 130.240n -1
+ 130.560n 1 131.840n 1 132.160n -1 133.440n -1 133.760n 1 136.640n 1 136.960n -1 138.240n -1
+ 138.560n 1 144.640n 1 144.960n -1 146.240n -1 146.560n 1 149.440n 1 149.760n -1 154.240n -1
+ 154.560n 1 157.440n 1 157.760n -1 159.040n -1 159.360n 1 160.640n 1 160.960n -1 163.840n -1
+ 164.160n 1 165.440n 1 165.760n -1 167.040n -1 167.360n 1 171.840n 1 172.160n -1 173.440n -1
+ 173.760n 1 178.240n 1 178.560n -1 181.440n -1 181.760n 1 184.640n 1 184.960n -1 187.840n -1
+ 188.160n 1 189.440n 1 189.760n -1 191.040n -1 191.360n 1 192.640n 1 192.960n -1 194.240n -1
+ 194.560n 1 195.840n 1 196.160n -1 197.440n -1 197.760n 1 208.640n 1 208.960n 0
+ )
vcm cm 0 {vdd-0.35}
esp sp cm bits 0 {amp/2}
esn sn cm bits 0 {-amp/2}
rsp sp inp 300
rsn sn inn 300
csp inp 0 0.3p
csn inn 0 0.3p

xla inp inn outp outn midp midn nbias pd 0 vdd vss rx_la
xsmp outp outn ck q pd vdd vss rx_sampler
xedge midp midn dly en d gate_n pd vdd_edge vss rx_edge

* RING AND REPLICA
* The code is the 625 MHz code at tt. Other corners run with their own code put in by sed
* (doc/la_edge.rst), because the replica delay follows the ring at the same code.
vc0 c0 0 {b0*vdd}
vc1 c1 0 {b1*vdd}
vc2 c2 0 {b2*vdd}
vc3 c3 0 {b3*vdd}
vc4 c4 0 {b4*vdd}
vc5 c5 0 {b5*vdd}
vc6 c6 0 {b6*vdd}
xosc gate_n d dly ck trk c0 c1 c2 c3 c4 c5 c6 iref pd vss vdd vss rx_osc

* DEMUX CLOCK INPUT
cdmx ck 0 20f

.control
set nedges = 60
foreach a 0.1 0.3
  alterparam amp=$a
  reset
  tran 5p 212n 0 5p
  let vmid = v(midp)-v(midn)
  let half = 0.5*v(vdd)
  let tmid = vector($nedges)
  let td = vector($nedges)
  let tgf = vector($nedges)
  let tgr = vector($nedges)
  let tdl = vector($nedges)
  let k = 1
  while k <= $nedges
    meas tran t1 when vmid=0 td=10n cross=$&k
    meas tran t2 when v(d)=half td=10n cross=$&k
    meas tran t3 when v(gate_n)=half td=10n fall=$&k
    meas tran t4 when v(gate_n)=half td=10n rise=$&k
    meas tran t5 when v(dly)=half td=10n cross=$&k
    let tmid[k-1] = t1
    let td[k-1] = t2
    let tgf[k-1] = t3
    let tgr[k-1] = t4
    let tdl[k-1] = t5
    let k = k + 1
  end
  let nh = $nedges/2
  let dd = td - tmid
  let gl = tgf - tmid
  let gw = tgr - tgf
  let rl = tgr - tdl
  let dg = tgf - td
  let w = vector($nedges - 1)
  let j = 0
  while j < $nedges - 1
    let w[j] = td[j+1] - td[j]
    let j = j + 1
  end
  let ui = 1.6e-9
  let dfall = vector(nh)
  let drise = vector(nh)
  let gfall = vector(nh)
  let dgrise = vector(nh)
  let dgfall = vector(nh)
  let grise = vector(nh)
  let wpos = vector(nh)
  let wneg = vector(nh - 1)
  let j = 0
  while j < nh
    let drise[j] = dd[2*j]
    let dfall[j] = dd[2*j+1]
    let grise[j] = gl[2*j]
    let gfall[j] = gl[2*j+1]
    let dgrise[j] = dg[2*j]
    let dgfall[j] = dg[2*j+1]
    let wpos[j] = w[2*j]
    if j < nh - 1
      let wneg[j] = w[2*j+1]
    end
    let j = j + 1
  end
  let g = v(gate_n) gt half
  let h = v(d) gt half
  let late = time gt 10n
  let np = length(g)
  let gsteps = abs(g[1,np-1] - g[0,np-2])*late[1,np-1]
  let dsteps = abs(h[1,np-1] - h[0,np-2])*late[1,np-1]
  let gate_falls = mean(gsteps)*(np-1)/2
  let d_edges = mean(dsteps)*(np-1)
  meas tran iavg avg i(ved) from=10n to=209n
  let vsup = mean(v(vdd))
  let pw_uw = -iavg*vsup*1e6
  let mv = floor($a*1000)
  set tag = $&mv
  let s1 = mean(drise)*1e12
  let s2 = mean(dfall)*1e12
  let s3 = (vecmax(drise)-vecmin(drise))*1e12
  let s4 = (vecmax(dfall)-vecmin(dfall))*1e12
  let s5 = vecmin(wpos)/ui
  let s6 = vecmin(wneg)/ui
  let s7 = mean(grise)*1e12
  let s8 = mean(gfall)*1e12
  let s9 = vecmin(gw)*1e12
  let s10 = vecmax(gw)*1e12
  let s11 = mean(rl)*1e12
  let s12 = mean(dgrise)*1e12
  let s13 = mean(dgfall)*1e12
  echo "slicer_rise_ps_$tag = $&s1"
  echo "slicer_fall_ps_$tag = $&s2"
  echo "slicer_rise_spread_ps_$tag = $&s3"
  echo "slicer_fall_spread_ps_$tag = $&s4"
  echo "isolated_one_ui_$tag = $&s5"
  echo "isolated_zero_ui_$tag = $&s6"
  echo "gate_latency_rise_ps_$tag = $&s7"
  echo "gate_latency_fall_ps_$tag = $&s8"
  echo "gate_low_min_ps_$tag = $&s9"
  echo "gate_low_max_ps_$tag = $&s10"
  echo "dly_to_release_ps_$tag = $&s11"
  echo "d_to_gate_latency_rise_ps_$tag = $&s12"
  echo "d_to_gate_latency_fall_ps_$tag = $&s13"
  echo "gate_falls_$tag = $&gate_falls"
  echo "d_edges_$tag = $&d_edges"
  echo "edge_power_uw_$tag = $&pw_uw"
end
.endc
.end
