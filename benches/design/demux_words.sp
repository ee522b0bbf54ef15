rx_demux words, divider phase and hold under a gated clock
.param ui=1.6n tdq=150p irr=1 reg=0

* SUPPLIES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vrst rst 0 pwl(0 {vdd} 7.2500n {vdd} 7.3500n 0)

* GATED CLOCK
* Periods and high times cycle through a fixed list between 0.55 and 1.2 UI,
* with high times down to 0.25 UI and low times down to 0.3 UI.
vckirr ckirr 0 pwl(
+ 0 {vdd} 0.5000n {vdd} 0.5300n 0 1.2700n 0 1.3000n {vdd} 2.1000n {vdd}
+ 2.1300n 0 2.4700n 0 2.5000n {vdd} 3.7000n {vdd} 3.7300n 0 4.3900n 0
+ 4.4200n {vdd} 5.0600n {vdd} 5.0900n 0 6.1500n 0 6.1800n {vdd} 6.6600n {vdd}
+ 6.6900n 0 7.0300n 0 7.0600n {vdd} 7.5400n {vdd} 7.5700n 0 8.4700n 0
+ 8.5000n {vdd} 9.4600n {vdd} 9.4900n 0 10.0700n 0 10.1000n {vdd} 10.9000n {vdd}
+ 10.9300n 0 11.6700n 0 11.7000n {vdd} 12.8200n {vdd} 12.8500n 0 13.2700n 0
+ 13.3000n {vdd} 14.1800n {vdd} 14.2100n 0 14.9500n 0 14.9800n {vdd} 15.7800n {vdd}
+ 15.8100n 0 16.6300n 0 16.6600n {vdd} 17.1400n {vdd} 17.1700n 0 17.5100n 0
+ 17.5400n {vdd} 19.0600n {vdd} 19.0900n 0 19.8300n 0 19.8600n {vdd} 20.6600n {vdd}
+ 20.6900n 0 21.0300n 0 21.0600n {vdd} 22.2600n {vdd} 22.2900n 0 22.9500n 0
+ 22.9800n {vdd} 23.6200n {vdd} 23.6500n 0 24.7100n 0 24.7400n {vdd} 25.2200n {vdd}
+ 25.2500n 0 25.5900n 0 25.6200n {vdd} 26.1000n {vdd} 26.1300n 0 27.0300n 0
+ 27.0600n {vdd} 28.0200n {vdd} 28.0500n 0 28.6300n 0 28.6600n {vdd} 29.4600n {vdd}
+ 29.4900n 0 30.2300n 0 30.2600n {vdd} 31.3800n {vdd} 31.4100n 0 31.8300n 0
+ 31.8600n {vdd} 32.7400n {vdd} 32.7700n 0 33.5100n 0 33.5400n {vdd} 34.3400n {vdd}
+ 34.3700n 0 35.1900n 0 35.2200n {vdd} 35.7000n {vdd} 35.7300n 0 36.0700n 0
+ 36.1000n {vdd} 37.6200n {vdd} 37.6500n 0 38.3900n 0 38.4200n {vdd} 39.2200n {vdd}
+ 39.2500n 0 39.5900n 0 39.6200n {vdd} 40.8200n {vdd} 40.8500n 0 41.5100n 0
+ 41.5400n {vdd} 42.1800n {vdd} 42.2100n 0 43.2700n 0 43.3000n {vdd} 43.7800n {vdd}
+ 43.8100n 0 44.1500n 0 44.1800n {vdd} 44.6600n {vdd} 44.6900n 0 45.5900n 0
+ 45.6200n {vdd} 46.5800n {vdd} 46.6100n 0 47.1900n 0 47.2200n {vdd} 48.0200n {vdd}
+ 48.0500n 0 48.7900n 0 48.8200n {vdd} 49.9400n {vdd} 49.9700n 0 50.3900n 0
+ 50.4200n {vdd} 51.3000n {vdd} 51.3300n 0 52.0700n 0 52.1000n {vdd} 52.9000n {vdd}
+ 52.9300n 0 53.7500n 0 53.7800n {vdd} 54.2600n {vdd} 54.2900n 0 54.6300n 0
+ 54.6600n {vdd} 56.1800n {vdd} 56.2100n 0 56.9500n 0 56.9800n {vdd} 57.7800n {vdd}
+ 57.8100n 0 58.1500n 0 58.1800n {vdd} 59.3800n {vdd} 59.4100n 0 60.0700n 0
+ 60.1000n {vdd} 60.7400n {vdd} 60.7700n 0 61.8300n 0 61.8600n {vdd} 62.3400n {vdd}
+ 62.3700n 0 62.7100n 0 62.7400n {vdd} 63.2200n {vdd} 63.2500n 0 64.1500n 0
+ 64.1800n {vdd} 65.1400n {vdd} 65.1700n 0 65.7500n 0 65.7800n {vdd} 66.5800n {vdd}
+ 66.6100n 0 67.3500n 0 67.3800n {vdd} 68.5000n {vdd} 68.5300n 0 68.9500n 0
+ 68.9800n {vdd} 69.8600n {vdd} 69.8900n 0 70.6300n 0 70.6600n {vdd} 71.4600n {vdd}
+ 71.4900n 0 72.3100n 0 72.3400n {vdd} 72.8200n {vdd} 72.8500n 0 73.1900n 0
+ 73.2200n {vdd}
+ )
vckreg ckreg 0 pulse({vdd} 0 0.5n 30p 30p 770p {ui})
bckr ckr 0 v = {irr}*v(ckirr) + {reg}*v(ckreg)
Xdrvp ckd ckr vddb vddb sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdrvn ckd ckr 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
rck ckd ckm 100
cwire ckm 0 5f
csampler ckm 0 14f
vckm ckm ck 0

* DATA
* PRBS7 bits, one a clock edge, driven like the sampler output and moved by
* tdq after each rising edge.
vd dr 0 pwl(
+ 0 {vdd} 0.5000n {vdd} 0.5400n {vdd} 2.1000n {vdd} 2.1400n {vdd} 3.7000n {vdd}
+ 3.7400n {vdd} 5.0600n {vdd} 5.1000n {vdd} 6.6600n {vdd} 6.7000n {vdd} 7.5400n {vdd}
+ 7.5800n 0 9.4600n 0 9.5000n {vdd} 10.9000n {vdd} 10.9400n {vdd} 12.8200n {vdd}
+ 12.8600n {vdd} 14.1800n {vdd} 14.2200n {vdd} 15.7800n {vdd} 15.8200n {vdd} 17.1400n {vdd}
+ 17.1800n 0 19.0600n 0 19.1000n 0 20.6600n 0 20.7000n {vdd} 22.2600n {vdd}
+ 22.3000n {vdd} 23.6200n {vdd} 23.6600n {vdd} 25.2200n {vdd} 25.2600n {vdd} 26.1000n {vdd}
+ 26.1400n 0 28.0200n 0 28.0600n {vdd} 29.4600n {vdd} 29.5000n 0 31.3800n 0
+ 31.4200n {vdd} 32.7400n {vdd} 32.7800n {vdd} 34.3400n {vdd} 34.3800n {vdd} 35.7000n {vdd}
+ 35.7400n 0 37.6200n 0 37.6600n 0 39.2200n 0 39.2600n 0 40.8200n 0
+ 40.8600n 0 42.1800n 0 42.2200n {vdd} 43.7800n {vdd} 43.8200n {vdd} 44.6600n {vdd}
+ 44.7000n 0 46.5800n 0 46.6200n {vdd} 48.0200n {vdd} 48.0600n {vdd} 49.9400n {vdd}
+ 49.9800n {vdd} 51.3000n {vdd} 51.3400n 0 52.9000n 0 52.9400n {vdd} 54.2600n {vdd}
+ 54.3000n 0 56.1800n 0 56.2200n 0 57.7800n 0 57.8200n {vdd} 59.3800n {vdd}
+ 59.4200n {vdd} 60.7400n {vdd} 60.7800n 0 62.3400n 0 62.3800n 0 63.2200n 0
+ 63.2600n 0 65.1400n 0 65.1800n {vdd} 66.5800n {vdd} 66.6200n 0 68.5000n 0
+ 68.5400n {vdd} 69.8600n {vdd} 69.9000n 0 71.4600n 0 71.5000n {vdd}
+ ) td={tdq}
Xdatp d dr vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdatn d dr 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DEVICE UNDER TEST
x1 d ck rst q0 q1 q2 q3 clk4 clk10 vdd 0 rx_demux
cl0 q0 0 5f
cl1 q1 0 5f
cl2 q2 0 5f
cl3 q3 0 5f
cl4 clk4 0 5f
cl10 clk10 0 5f

.control
set noaskquit
setplot const
compose tedge values 0.5000e-9 2.1000e-9 3.7000e-9 5.0600e-9 6.6600e-9 7.5400e-9 9.4600e-9 10.9000e-9 12.8200e-9 14.1800e-9 15.7800e-9 17.1400e-9 19.0600e-9 20.6600e-9 22.2600e-9 23.6200e-9 25.2200e-9 26.1000e-9 28.0200e-9 29.4600e-9 31.3800e-9 32.7400e-9 34.3400e-9 35.7000e-9 37.6200e-9 39.2200e-9 40.8200e-9 42.1800e-9 43.7800e-9 44.6600e-9 46.5800e-9 48.0200e-9 49.9400e-9 51.3000e-9 52.9000e-9 54.2600e-9 56.1800e-9 57.7800e-9 59.3800e-9 60.7400e-9 62.3400e-9 63.2200e-9 65.1400e-9 66.5800e-9 68.5000e-9 69.8600e-9 71.4600e-9 72.8200e-9
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0
let nedge = 48
let first = 4
let tstop = 74.7400e-9

* WORK VECTORS
* Every analysis opens a new plot, so results kept from run to run must
* already exist in the const plot and are assigned there by name.
let vs = 0
let vh = 0
let k = 0
let kk = 0
let ts = 0
let nword = 0
let nclk4 = 0
let nclk10 = 0
let nchecked = 0
let want = 0
let got = 0
let last = 0
let m = 0
let errs = 0
let tdqv = 0
let leasttdq = 0
let stepq = 0
let going = 0
let hold_ps = 0
let rise4 = 0
let rise10 = 0
let first4 = 0
let first10 = 0
let last4 = 0
let last10 = 0
let prev4 = 0
let prev10 = 0
let ratio4 = 0
let ratio10 = 0
let ta = 0
let tb = 0
let cck_ff = 0
let power_uw = 0
save v(vdd) v(ck) v(d) v(q0) v(q1) v(q2) v(q3) v(clk4) v(clk10) i(vckm) i(vdd)
op
let const.vs = v(vdd)
destroy
let const.vh = vs/2

* HOLD SWEEP
* tdq steps down in 50 ps until a bit or a clock state is lost, then in 5 ps
* from the last pass, the first run being the main check. The figure is the
* last passing delay from ck to d at the pins.
let const.tdqv = 150e-12
let const.stepq = 50e-12
let const.going = 1
while going gt 0
  alterparam tdq = $&tdqv
  reset
  tran 5p $&tstop
  let const.nword = 0
  let const.nclk4 = 0
  let const.nclk10 = 0
  let const.nchecked = 0
  let const.rise4 = 0
  let const.rise10 = 0
  let const.prev4 = 0
  let const.prev10 = 0
  let const.k = first + 1
  while k lt nedge - 1
    let const.kk = k - first
    let const.ts = tedge[k + 1]

    * clk4 high after local edges 1 and 2 of every four
    let const.want = ((kk % 4) eq 1) + ((kk % 4) eq 2)
    meas tran vq find v(clk4) at=$&ts > /dev/null
    let const.got = vq gt vh
    if got ne want
      let const.nclk4 = nclk4 + 1
    end
    if got gt prev4
      let const.rise4 = rise4 + 1
      if rise4 eq 1
        let const.first4 = k
      end
      let const.last4 = k
    end
    let const.prev4 = got

    * clk10 high in states 2 and 3 of the divide by 5 on the c2 rising edges
    let const.m = floor((kk + 1)/2) % 5
    let const.want = (m eq 2) + (m eq 3)
    meas tran vq find v(clk10) at=$&ts > /dev/null
    let const.got = vq gt vh
    if got ne want
      let const.nclk10 = nclk10 + 1
    end
    if got gt prev10
      let const.rise10 = rise10 + 1
      if rise10 eq 1
        let const.first10 = k
      end
      let const.last10 = k
    end
    let const.prev10 = got

    * word loaded on local edges 3, 7, 11 and held
    if kk ge 3
      let const.last = k - ((kk - 3) % 4)
      meas tran vq find v(q0) at=$&ts > /dev/null
      let const.got = vq gt vh
      let const.nword = nword + (got ne bits[last - 3])
      meas tran vq find v(q1) at=$&ts > /dev/null
      let const.got = vq gt vh
      let const.nword = nword + (got ne bits[last - 2])
      meas tran vq find v(q2) at=$&ts > /dev/null
      let const.got = vq gt vh
      let const.nword = nword + (got ne bits[last - 1])
      meas tran vq find v(q3) at=$&ts > /dev/null
      let const.got = vq gt vh
      let const.nword = nword + (got ne bits[last])
      let const.nchecked = nchecked + 4
    end
    let const.k = k + 1
  end
  let const.errs = nword + nclk4 + nclk10
  if tdqv gt 149e-12
    echo "word_bit_errors = $&nword"
    echo "word_bits_checked = $&nchecked"
    echo "clk4_state_errors = $&nclk4"
    echo "clk10_state_errors = $&nclk10"
    let const.ratio4 = (last4 - first4)/(rise4 - 1)
    let const.ratio10 = (last10 - first10)/(rise10 - 1)
    echo "clk4_edges_per_period = $&ratio4"
    echo "clk10_edges_per_period = $&ratio10"
  end
  if errs gt 0
    if stepq gt 6e-12
      let const.stepq = 5e-12
      let const.tdqv = leasttdq - stepq
    else
      let const.going = 0
    end
    if leasttdq eq 0
      let const.going = 0
    end
  else
    let const.leasttdq = tdqv
    let const.k = 10
    while bits[k + 1] eq bits[k]
      let const.k = k + 1
    end
    let const.ts = tedge[k] - 20e-12
    meas tran tckr when v(ck)=$&vh rise=1 td=$&ts > /dev/null
    meas tran tdx when v(d)=$&vh cross=1 td=$&ts > /dev/null
    let const.hold_ps = (tdx - tckr)*1e12
    let const.tdqv = tdqv - stepq
    if tdqv lt 0
      let const.going = 0
    end
  end
  destroy
end
echo "least_d_delay_ps = $&hold_ps"

* CLOCK INPUT CHARGE AND POWER
alterparam tdq = 150e-12
alterparam irr = 0
alterparam reg = 1
reset
tran 5p 60e-9
let const.ta = 19.2e-9 - 50e-12 + 0.5e-9
let const.tb = 19.2e-9 + 350e-12 + 0.5e-9
meas tran qck integ i(vckm) from=$&ta to=$&tb > /dev/null
let const.cck_ff = qck/vs*1e15
echo "ck_input_ff = $&cck_ff"
let const.ta = 12.8e-9 + 0.5e-9
let const.tb = 57.6e-9 + 0.5e-9
meas tran ivdd avg i(vdd) from=$&ta to=$&tb > /dev/null
let const.power_uw = -ivdd*vs*1e6
echo "power_uw = $&power_uw"
destroy
.endc
.end
