rx_la delay and swing in limiting
.param amp=0.1

* SUPPLIES
vdd vdd 0 {vdd}
vla vdd_la 0 {vdd}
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

xla inp inn outp outn midp midn nbias pd 0 vdd_la vss rx_la

* SLICER ON THE MID TAP
xedge midp midn dly en d gate_n pd vdd vss rx_edge
cd d 0 10f
cg gate_n 0 5f

* DLY HELD LOW
* The run measures the amplifier only, so gate_n simply follows the data and the ring is left out.
vdly dly 0 0

* SAMPLER ON THE OUTPUT
vck ckx 0 pulse(0 {vdd} 0.75n 50p 50p 0.75n 1.6n)
rck ckx ck 100
xsmp outp outn ck q pd vdd vss rx_sampler

.control
set nedges = 60
foreach a 0.1 0.3
  alterparam amp=$a
  reset
  tran 5p 212n 0 5p
  let vmid = v(midp)-v(midn)
  let vout = v(outp)-v(outn)
  let vin = v(inp)-v(inn)
  let delays = vector($nedges)
  let totals = vector($nedges)
  let k = 1
  while k <= $nedges
    meas tran ti when vin=0 td=10n cross=$&k
    meas tran tm when vmid=0 td=10n cross=$&k
    meas tran to when vout=0 td=10n cross=$&k
    let delays[k-1] = to - tm
    let totals[k-1] = to - ti
    let k = k + 1
  end
  let lag = mean(totals)
  let eye = vector(120)
  let k = 0
  while k < 120
    let tc = 4.8e-9 + (k+2)*1.6e-9 + lag
    meas tran vc find vout at=$&tc
    let eye[k] = abs(vc)
    let k = k + 1
  end
  let eye_mvpp = 2e3*vecmin(eye)
  let mv = floor($a*1000)
  set tag = $&mv
  let dly_mean_ps = mean(delays)*1e12
  let dly_min_ps = vecmin(delays)*1e12
  let dly_max_ps = vecmax(delays)*1e12
  meas tran vhi max vout from=10n to=210n
  meas tran vlo min vout from=10n to=210n
  let swing_mvppd = (vhi - vlo)*1e3
  echo "la_delay_mean_ps_$tag = $&dly_mean_ps"
  echo "la_delay_min_ps_$tag = $&dly_min_ps"
  echo "la_delay_max_ps_$tag = $&dly_max_ps"
  echo "la_swing_mvppd_$tag = $&swing_mvppd"
  echo "la_eye_mvpp_$tag = $&eye_mvpp"
end
.endc
.end
