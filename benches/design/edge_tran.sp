rx_edge slicer and gating pulse behind rx_la
.param amp=0.1

* SUPPLIES
vdd vdd 0 {vdd}
ved vdd_edge 0 {vdd}
vss vss 0 0
vpd pd 0 0
ven en 0 {vdd}

* BIAS
xbias vss nbias_ctle nbias iref vcmb vdd vss rx_bias
xdac iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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

xla inp inn outp outn midp midn nbias pd vdd vss rx_la
vck ckx 0 pulse(0 {vdd} 0.75n 50p 50p 0.75n 1.6n)
rck ckx ck 100
xsmp outp outn ck q pd vdd vss rx_sampler

xedge midp midn dly en d gate_n pd vdd_edge vss rx_edge

* STAND-IN LOADS: replica input on d, ring NAND input on gate_n
cd d 0 10f
cg gate_n 0 5f

* BENCH ONLY: inverting delay of UI/2 standing in for the replica
edi ex 0 d 0 -1
vof ey ex {vdd}
rt1 ey l0 50
ll0 l0 l1 1.225n
cl0 l1 0 0.49p
ll1 l1 l2 1.225n
cl1 l2 0 0.49p
ll2 l2 l3 1.225n
cl2 l3 0 0.49p
ll3 l3 l4 1.225n
cl3 l4 0 0.49p
ll4 l4 l5 1.225n
cl4 l5 0 0.49p
ll5 l5 l6 1.225n
cl5 l6 0 0.49p
ll6 l6 l7 1.225n
cl6 l7 0 0.49p
ll7 l7 l8 1.225n
cl7 l8 0 0.49p
ll8 l8 l9 1.225n
cl8 l9 0 0.49p
ll9 l9 l10 1.225n
cl9 l10 0 0.49p
ll10 l10 l11 1.225n
cl10 l11 0 0.49p
ll11 l11 l12 1.225n
cl11 l12 0 0.49p
ll12 l12 l13 1.225n
cl12 l13 0 0.49p
ll13 l13 l14 1.225n
cl13 l14 0 0.49p
ll14 l14 l15 1.225n
cl14 l15 0 0.49p
ll15 l15 l16 1.225n
cl15 l16 0 0.49p
ll16 l16 l17 1.225n
cl16 l17 0 0.49p
ll17 l17 l18 1.225n
cl17 l18 0 0.49p
ll18 l18 l19 1.225n
cl18 l19 0 0.49p
ll19 l19 l20 1.225n
cl19 l20 0 0.49p
ll20 l20 l21 1.225n
cl20 l21 0 0.49p
ll21 l21 l22 1.225n
cl21 l22 0 0.49p
ll22 l22 l23 1.225n
cl22 l23 0 0.49p
ll23 l23 l24 1.225n
cl23 l24 0 0.49p
ll24 l24 l25 1.225n
cl24 l25 0 0.49p
ll25 l25 l26 1.225n
cl25 l26 0 0.49p
ll26 l26 l27 1.225n
cl26 l27 0 0.49p
ll27 l27 l28 1.225n
cl27 l28 0 0.49p
ll28 l28 l29 1.225n
cl28 l29 0 0.49p
ll29 l29 l30 1.225n
cl29 l30 0 0.49p
ll30 l30 l31 1.225n
cl30 l31 0 0.49p
ll31 l31 l32 1.225n
cl31 l32 0 0.49p
rt2 l32 0 50
edl dl0 0 l32 0 2
bsq dl1 0 v=vdd/2*(1+tanh((v(dl0)-vdd/2)/0.15))
rdl dl1 dly 500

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
