rx_sampler input-referred noise from decision statistics
.param ui=1.6n rsrc=250 amp=1m na=0

* SUPPLIES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vpd pd 0 0

* CLOCK DRIVER
vck ckr 0 pulse({vdd} 0 100p 30p 30p 770p {ui})
Xdrvp ckd ckr vddb vddb sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdrvn ckd ckr 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
rck ckd ckm 100
cwire ckm 0 5f
vckm ckm ck 0

* LANE OUTPUT
* The input alternates between +amp and -amp, one sign a cycle.
vcm cm 0 {vdd-0.375}
vpat pat 0 pulse({-amp} {amp} 820p 300p 300p 1.3n 3.2n)
bsp sp 0 v = v(cm) + v(pat)/2
bsn sn 0 v = v(cm) - v(pat)/2
rsp sp inp {rsrc}
rsn sn inn {rsrc}
cla inp 0 20f
clb inn 0 20f

* DEVICE UNDER TEST
x1 inp inn ck q pd vdd 0 rx_sampler
Xldp ql q vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xldn ql q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwq q 0 5f

* INPUT PAIR NOISE
* Channel noise 4kT gamma gm (gamma = 1) of each input device, as white current noise
* across it. gm is taken from a replica at the start of the integration
* (source 0.2 V, drain 1.0 V), where it is largest.
inoisep x1.dp x1.tail0 dc 0 trnoise({na} 5p 0 0)
inoisen x1.dn x1.tail0 dc 0 trnoise({na} 5p 0 0)
vrg rg 0 {vdd-0.375}
vrs rs 0 0.2
vrd rd 0 1.0
Xrep rd rg rs 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
btemp tk 0 v = temper + 273.15
rtemp tk 0 1k

.control
set noaskquit
setplot const
let ui = 1.6e-9
let t0 = 100e-12
let ncyc = 200
let tstop = t0 + ncyc*ui + 50e-12
let a = 1e-3

* WORK VECTORS
* Every analysis opens a new plot, so results kept from run to run must
* already exist in the const plot and are assigned there by name.
let vs = 0
let vh = 0
let tk = 0
let gm = 0
let na = 0
let k = 0
let ts = 0
let nplus = 0
let nminus = 0
let p = 0
let t = 0
let z = 0
let zplus = 0
let zminus = 0
let sigma_uv = 0
let gm_ms = 0
let side = 0
op
let const.vs = v(vdd)
let const.tk = v(tk)
let const.gm = @m.xrep.msky130_fd_pr__nfet_01v8[gm]
destroy
let const.vh = vs/2
let const.na = sqrt(4*boltz*tk*gm/(2*5e-12))
let const.gm_ms = gm*1e3
echo "input_pair_gm_ms = $&gm_ms"

* DECISIONS
alterparam na = $&na
reset
save v(q)
tran 5p $&tstop
let const.k = 1
while k lt ncyc
  let const.ts = t0 + (k + 1)*ui
  meas tran qs find v(q) at=$&ts > /dev/null
  let const.side = k % 2
  if side gt 0
    let const.nplus = nplus + (qs gt vh)
  else
    let const.nminus = nminus + (qs gt vh)
  end
  let const.k = k + 1
end
destroy
echo "ones_at_plus = $&nplus"
echo "ones_at_minus = $&nminus"

* PROBIT
* Rational approximation of the inverse normal distribution, error below
* 5e-4, with the counts kept one decision away from 0 and 1.
foreach which 1 2
  if $which eq 1
    let const.p = (nplus + 0.5)/(ncyc/2 + 1)
  else
    let const.p = (nminus + 0.5)/(ncyc/2 + 1)
  end
  let const.side = 1
  if p lt 0.5
    let const.side = -1
    let const.p = 1 - p
  end
  let const.t = sqrt(-2*ln(1 - p))
  let const.z = side*(t - (2.515517 + 0.802853*t + 0.010328*t*t)/(1 + 1.432788*t + 0.189269*t*t + 0.001308*t*t*t))
  if $which eq 1
    let const.zplus = z
  else
    let const.zminus = z
  end
end
let const.sigma_uv = 2*a/(zplus - zminus)*1e6
echo "noise_rms_uv = $&sigma_uv"
.endc
.end
