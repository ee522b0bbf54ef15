rx_sampler and rx_demux on one ck, least clock-high time for every bit
.param ui=1.6n amp=10m rsrc=250

* SUPPLIES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vpd pd 0 0
vrst rst 0 pwl(0 {vdd} 8.0500n {vdd} 8.1500n 0)

* CLOCK DRIVER
vck ckr 0 pulse({vdd} 0 0.5n 30p 30p 770p {ui})
Xdrvp ckd ckr vddb vddb sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdrvn ckd ckr 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
rck ckd ck 100
cwire ck 0 5f

* LANE OUTPUT
* PRBS7 bits centred on the rising edges of ck.
vpat pat 0 pwl(
+ 0 0 1.1500n 0 1.4500n 0 2.7500n 0 3.0500n 0 4.3500n 0
+ 4.6500n 0 5.9500n 0 6.2500n 0 7.5500n 0 7.8500n 0 9.1500n 0
+ 9.4500n 1 10.7500n 1 11.0500n 0 12.3500n 0 12.6500n 0 13.9500n 0
+ 14.2500n 0 15.5500n 0 15.8500n 0 17.1500n 0 17.4500n 0 18.7500n 0
+ 19.0500n 1 20.3500n 1 20.6500n 1 21.9500n 1 22.2500n 0 23.5500n 0
+ 23.8500n 0 25.1500n 0 25.4500n 0 26.7500n 0 27.0500n 0 28.3500n 0
+ 28.6500n 1 29.9500n 1 30.2500n 0 31.5500n 0 31.8500n 1 33.1500n 1
+ 33.4500n 0 34.7500n 0 35.0500n 0 36.3500n 0 36.6500n 0 37.9500n 0
+ 38.2500n 1 39.5500n 1 39.8500n 1 41.1500n 1 41.4500n 1
+ )
vcm cm 0 {vdd-0.375}
bsp sp 0 v = v(cm) + {amp}*(v(pat) - 0.5)
bsn sn 0 v = v(cm) - {amp}*(v(pat) - 0.5)
rsp sp inp {rsrc}
rsn sn inn {rsrc}
cla inp 0 20f
clb inn 0 20f

* DEVICES UNDER TEST
xs inp inn ck q pd vdd 0 rx_sampler
xd q ck rst q0 q1 q2 q3 clk4 clk10 vdd 0 rx_demux
cl0 q0 0 5f
cl1 q1 0 5f
cl2 q2 0 5f
cl3 q3 0 5f
cl4 clk4 0 5f
cl10 clk10 0 5f

.control
set noaskquit
setplot const
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1
let nedge = 26
let first = 4
let t0 = 0.5e-9
let ui = 1.6e-9
let tstop = 42.1000e-9

* WORK VECTORS
* Every analysis opens a new plot, so results kept from run to run must
* already exist in the const plot and are assigned there by name.
let vs = 0
let vh = 0
let k = 0
let kk = 0
let ts = 0
let want = 0
let got = 0
let last = 0
let m = 0
let errs = 0
let pw = 0
let stepw = 0
let lastpw = 0
let lastgood = 0
let going = 0
let high = 0
let least_ps = 0
let a = 0
let firsterrs = 0
let te = 0
save v(vdd) v(ck) v(q) v(q0) v(q1) v(q2) v(q3) v(clk4) v(clk10)
op
let const.vs = v(vdd)
destroy
let const.vh = vs/2

* HIGH-TIME SWEEP
* At 10 mV, and at 200 mV where q comes soonest after ck and the demux's hold
* is tightest. The errors are those of the first run, at a high time of
* 140 ps. 20 ps steps down to the first loss, then 4 ps steps from the last
* pass.
foreach amp 10e-3 200e-3
  alterparam amp = $amp
  reset
  let const.a = $amp
  let const.pw = 140e-12
  let const.stepw = 20e-12
  let const.lastpw = pw
  let const.lastgood = ui
  let const.going = 1
  let const.firsterrs = -1
  while going gt 0
    alter @vck[pulse] = [ $&vs 0 $&t0 30e-12 30e-12 $&pw $&ui ]
    tran 5p $&tstop
    let const.errs = 0
    let const.k = first + 1
    while k lt nedge - 1
      let const.kk = k - first
      let const.ts = t0 + (k + 1)*ui
      let const.want = ((kk % 4) eq 1) + ((kk % 4) eq 2)
      meas tran vq find v(clk4) at=$&ts > /dev/null
      let const.got = vq gt vh
      let const.errs = errs + (got ne want)
      let const.m = floor((kk + 1)/2) % 5
      let const.want = (m eq 2) + (m eq 3)
      meas tran vq find v(clk10) at=$&ts > /dev/null
      let const.got = vq gt vh
      let const.errs = errs + (got ne want)

      * the demux takes at edge j the bit the sampler decided at edge j - 1
      if kk ge 3
        let const.last = k - ((kk - 3) % 4) - 1
        meas tran vq find v(q0) at=$&ts > /dev/null
        let const.got = vq gt vh
        let const.errs = errs + (got ne bits[last - 3])
        meas tran vq find v(q1) at=$&ts > /dev/null
        let const.got = vq gt vh
        let const.errs = errs + (got ne bits[last - 2])
        meas tran vq find v(q2) at=$&ts > /dev/null
        let const.got = vq gt vh
        let const.errs = errs + (got ne bits[last - 1])
        meas tran vq find v(q3) at=$&ts > /dev/null
        let const.got = vq gt vh
        let const.errs = errs + (got ne bits[last])
      end
      let const.k = k + 1
    end
    if firsterrs lt 0
      let const.firsterrs = errs
    end
    let const.te = t0 + 8*ui - 20e-12
    meas tran thr when v(ck)=$&vh rise=1 td=$&te > /dev/null
    meas tran thf when v(ck)=$&vh fall=1 td=$&thr > /dev/null
    let const.high = thf - thr
    destroy
    if errs gt 0
      if stepw gt 5e-12
        let const.stepw = 4e-12
        let const.pw = lastpw - stepw
      else
        let const.going = 0
      end
    else
      let const.lastgood = high
      let const.lastpw = pw
      let const.pw = pw - stepw
      if pw lt 5e-12
        let const.going = 0
      end
    end
  end
  let const.least_ps = lastgood*1e12
  if a lt 0.1
    echo "errors_10mv = $&firsterrs"
    echo "least_ck_high_10mv_ps = $&least_ps"
  else
    echo "errors_200mv = $&firsterrs"
    echo "least_ck_high_200mv_ps = $&least_ps"
  end
end
.endc
.end
