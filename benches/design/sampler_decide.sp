rx_sampler decisions, clock-to-q, least clock-high time, offset and power
.param ui=1.6n tedge=30p tdata=300p rsrc=250

* SUPPLIES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vpd pd 0 pulse(0 0 0 100p 100p 1u 2u)

* CLOCK DRIVER
vck ckr 0 pulse({vdd} 0 100p {tedge} {tedge} 770p {ui})
Xdrvp ckd ckr vddb vddb sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdrvn ckd ckr 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
rck ckd ckm 100
vckm ckm ck 0
cwire ckm 0 5f

* LANE OUTPUT
vcm cm 0 {vdd-0.375}
vpat pat 0 pulse(-10m 10m 820p {tdata} {tdata} 1.3n 3.2n)
voff off 0 0
bsp sp 0 v = v(cm) + v(pat)/2 + v(off)/2
bsn sn 0 v = v(cm) - v(pat)/2 - v(off)/2
vsac sp spa dc 0 ac 1
rsp spa inpm {rsrc}
rsn sn inn {rsrc}
vinm inpm inp 0
cla inpm 0 20f
clb inn 0 20f

* DEVICE UNDER TEST
x1 inp inn ck q pd vdd 0 rx_sampler

* DEMUX INPUT
Xldp ql q vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xldn ql q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwq q 0 5f

.control
set noaskquit
setplot const
let ui = 1.6e-9
let t0 = 100e-12
let tedge = 30e-12
let tdata = 300e-12
let tdat0 = t0 + ui/2 - tdata/2
let ncyc = 8
let tstop = t0 + ncyc*ui + 50e-12

* WORK VECTORS
* Every analysis opens a new plot, so results kept from run to run must
* already exist in the const plot and are assigned there by name.
let vs = 0
let vh = 0
let pwnom = 0
let vtop = 0
let err10 = 0
let err200 = 0
let tcq10 = 0
let tcq200 = 0
let cmv = 0
let a = 0
let na = 0
let k = 0
let nerr = 0
let worst = 0
let ts = 0
let half = 0
let want = 0
let got = 0
let tk = 0
let d = 0
let tcq10_ps = 0
let tcq200_ps = 0
let ta = 0
let tb = 0
let cck_ff = 0
let power_uw = 0
let least = 0
let pw = 0
let lastgood = 0
let lastpw = 0
let stepw = 0
let going = 0
let high = 0
let least_ps = 0
let tstop2 = 0
let tread = 0
let thsum = 0
let ths = 0
let p = 0
let lo = 0
let hi = 0
let n = 0
let mid = 0
let offset_uv = 0
let hysteresis_uv = 0
let f = 0
let cin = 0
let v1 = 0
let c = 0
let cin_ff = 0
let pdhold = 0
let tpd = 0
let np = 0
save v(vdd) v(ck) v(q) i(vckm) i(vdd)
op
let const.vs = v(vdd)
destroy
let const.vh = vs/2
let const.pwnom = ui/2 - tedge
let const.vtop = vs

* DECISIONS AND CLOCK-TO-Q
let const.err10 = 0
let const.err200 = 0
let const.tcq10 = 0
let const.tcq200 = 0
foreach cmdrop 0.55 0.2
  let const.cmv = vs - $cmdrop
  alter vcm dc = $&cmv
  foreach amp 0.01 0.2
    let const.a = $amp
    let const.na = -a
    alter @vpat[pulse] = [ $&na $&a $&tdat0 $&tdata $&tdata 1.3e-9 3.2e-9 ]
    alter @vck[pulse] = [ $&vtop 0 $&t0 $&tedge $&tedge $&pwnom $&ui ]
    tran 5p $&tstop
    let const.k = 0
    let const.nerr = 0
    let const.worst = 0
    while k lt ncyc
      let const.ts = t0 + (k + 1)*ui
      meas tran qs find v(q) at=$&ts > /dev/null
      let const.half = floor(k/2)
      let const.want = k - 2*half
      let const.got = qs gt vh
      if got ne want
        let const.nerr = nerr + 1
      end
      if k gt 0
        let const.tk = t0 + k*ui - 20e-12
        meas tran tckr when v(ck)=$&vh rise=1 td=$&tk > /dev/null
        meas tran tqx when v(q)=$&vh cross=1 td=$&tckr > /dev/null
        let const.d = tqx - tckr
        if d gt worst
          let const.worst = d
        end
      end
      let const.k = k + 1
    end
    destroy
    if a lt 0.1
      let const.err10 = err10 + nerr
      if worst gt tcq10
        let const.tcq10 = worst
      end
    else
      let const.err200 = err200 + nerr
      if worst gt tcq200
        let const.tcq200 = worst
      end
    end
  end
end
let const.tcq10_ps = tcq10*1e12
let const.tcq200_ps = tcq200*1e12
echo "decision_errors_10mv = $&err10"
echo "decision_errors_200mv = $&err200"
echo "clock_to_q_10mv_ps = $&tcq10_ps"
echo "clock_to_q_200mv_ps = $&tcq200_ps"

* CLOCK INPUT CHARGE AND POWER
tran 5p $&tstop
let const.ta = t0 + 3*ui - 50e-12
let const.tb = t0 + 3*ui + 350e-12
meas tran qck integ i(vckm) from=$&ta to=$&tb > /dev/null
let const.cck_ff = qck/vs*1e15
echo "ck_input_ff = $&cck_ff"

* POWER
let const.ta = t0 + ui - 50e-12
let const.tb = t0 + 7*ui - 50e-12
meas tran ivdd avg i(vdd) from=$&ta to=$&tb > /dev/null
let const.power_uw = -ivdd*vs*1e6
echo "power_uw = $&power_uw"
destroy

* LEAST CLOCK-HIGH TIME
foreach amp 0.01 0.2
  let const.a = $amp
  let const.na = -a
  let const.least = 0
  foreach cmdrop 0.55 0.2
    let const.cmv = vs - $cmdrop
    alter vcm dc = $&cmv
    alter @vpat[pulse] = [ $&na $&a $&tdat0 $&tdata $&tdata 1.3e-9 3.2e-9 ]
    let const.pw = 300e-12
    let const.stepw = 10e-12
    let const.lastpw = pw
    let const.lastgood = ui
    let const.going = 1
    while going gt 0
      alter @vck[pulse] = [ $&vtop 0 $&t0 $&tedge $&tedge $&pw $&ui ]
      tran 5p $&tstop
      let const.k = 0
      let const.nerr = 0
      while k lt ncyc
        let const.ts = t0 + (k + 1)*ui
        meas tran qs find v(q) at=$&ts > /dev/null
        let const.half = floor(k/2)
        let const.want = k - 2*half
        let const.got = qs gt vh
        if got ne want
          let const.nerr = nerr + 1
        end
        let const.k = k + 1
      end
      let const.tk = t0 + 2*ui - 20e-12
      meas tran thr when v(ck)=$&vh rise=1 td=$&tk > /dev/null
      meas tran thf when v(ck)=$&vh fall=1 td=$&thr > /dev/null
      let const.high = thf - thr
      destroy
      if nerr gt 0
        if stepw gt 3e-12
          let const.stepw = 2e-12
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
    if lastgood gt least
      let const.least = lastgood
    end
  end
  let const.least_ps = least*1e12
  if a lt 0.1
    echo "least_ck_high_10mv_ps = $&least_ps"
  else
    echo "least_ck_high_200mv_ps = $&least_ps"
  end
end

* OFFSET
alter @vck[pulse] = [ $&vtop 0 $&t0 $&tedge $&tedge $&pwnom $&ui ]
let const.cmv = vs - 0.375
alter vcm dc = $&cmv
let const.tstop2 = t0 + 2*ui
let const.tread = t0 + 2*ui - 10e-12
let const.thsum = 0
let const.ths = 0
foreach pre -0.1 0.1
  let const.p = $pre
  alter @vpat[pulse] = [ $&p 0 $&tdat0 $&tdata $&tdata 1e-6 2e-6 ]
  let const.lo = -0.005
  let const.hi = 0.005
  let const.n = 0
  while n lt 14
    let const.mid = (lo + hi)/2
    alter voff dc = $&mid
    tran 5p $&tstop2
    meas tran qs find v(q) at=$&tread > /dev/null
    let const.got = qs gt vh
    destroy
    if got gt 0
      let const.hi = mid
    else
      let const.lo = mid
    end
    let const.n = n + 1
  end
  let const.thsum = thsum + (lo + hi)/2
  let const.ths = (lo + hi)/2 - ths
end
let const.offset_uv = thsum/2*1e6
let const.hysteresis_uv = ths*1e6
echo "offset_uv = $&offset_uv"
echo "hysteresis_uv = $&hysteresis_uv"
alter voff dc = 0
save v(vdd) v(ck) v(q) i(vckm) i(vdd)

* INPUT CAPACITANCE
let const.f = 312.5e6
let const.cin = 0
foreach cklevel 0 1
  let const.v1 = vs*(1 - $cklevel)
  alter @vck[pulse] = [ $&v1 $&v1 $&t0 $&tedge $&tedge $&pwnom $&ui ]
  save v(inp) i(vinm)
  ac lin 1 312.5meg 312.5meg
  let y = i(vinm)/v(inp)
  let const.c = abs(imag(y))/(2*pi*f)
  destroy
  if c gt cin
    let const.cin = c
  end
end
let const.cin_ff = cin*1e15
echo "input_cap_ff = $&cin_ff"

* POWER-DOWN HOLD
save v(vdd) v(ck) v(q) i(vckm) i(vdd)
let const.pdhold = 0
alter @vck[pulse] = [ $&vtop 0 $&t0 $&tedge $&tedge $&pwnom $&ui ]
let const.tpd = t0 + ui/2
foreach pre -0.2 0.2
  let const.p = $pre
  let const.np = -p
  alter @vpat[pulse] = [ $&p $&np $&tdat0 $&tdata $&tdata 1.3e-9 3.2e-9 ]
  alter @vpd[pulse] = [ 0 $&vs $&tpd 100e-12 100e-12 1e-6 2e-6 ]
  tran 5p $&tstop
  let const.want = p gt 0
  let const.k = 1
  while k lt ncyc
    let const.ts = t0 + (k + 1)*ui
    meas tran qs find v(q) at=$&ts > /dev/null
    let const.got = qs gt vh
    if got ne want
      let const.pdhold = pdhold + 1
    end
    let const.k = k + 1
  end
  destroy
end
echo "pd_hold_errors = $&pdhold"
.endc
.end
