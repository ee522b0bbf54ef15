CTLE peaking over all eight codes, with bias margins

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
xbias pd nbias_ctle nbias_la iref vcm vdd vss rx_bias
xiref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CODE
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0

* SOURCE
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac 0.5 180
rsp sp inp 50
rsn sn inn 50

* CTLE AND ITS LOAD
xctle inp inn outp outn code0 code1 code2 nbias_ctle pd vdd vss rx_ctle
cw_outp outp vss 10f
cw_outn outn vss 10f
xla outp outn lap lan midp midn nbias_la pd 0 vdd vss rx_la
cmidp midp vss 10f
cmidn midn vss 10f
clap lap vss 15f
clan lan vss 15f

.control
op
let out_headroom = v(vdd) - (v(outp) + v(outn))/2
let mid_headroom = v(vdd) - (v(xctle.m1p) + v(xctle.m1n))/2
let tail_margin1 = v(xctle.s1p) - @m.xctle.xtail1p.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin2 = v(xctle.s2p) - @m.xctle.xtail2p.msky130_fd_pr__nfet_01v8[vdsat]
let input_margin1 = v(xctle.m1n) - v(xctle.s1p) - @m.xctle.xin1p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let input_margin2 = v(outn) - v(xctle.s2p) - @m.xctle.xin2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let unit_ua = @m.xctle.xtail1p.msky130_fd_pr__nfet_01v8[id]/12*1e6
let vsupply = v(vdd)
set vsup = $&vsupply
echo "vcm_v = $&v(vcm)"
echo "out_headroom_v = $&out_headroom"
echo "mid_headroom_v = $&mid_headroom"
echo "tail_margin1_v = $&tail_margin1"
echo "tail_margin2_v = $&tail_margin2"
echo "input_margin1_v = $&input_margin1"
echo "input_margin2_v = $&input_margin2"
echo "tail_unit_ua = $&unit_ua"

* codes in order, code0 toggling fastest
foreach code 0 1 2 3 4 5 6 7
  let bit0 = ($code - 2*floor($code/2))*$vsup
  let bit1 = (floor($code/2) - 2*floor($code/4))*$vsup
  let bit2 = floor($code/4)*$vsup
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  ac lin 1 1e5 1e5
  let low = db(v(outp) - v(outn))
  set lowdb = $&low
  ac lin 1 312.5e6 312.5e6
  let peak = db(v(outp) - v(outn)) - $lowdb
  echo "peaking_code$code = $&peak"
  ac dec 40 1e6 1e10
  let gain = db(v(outp) - v(outn))
  let top = vecmax(gain) - $lowdb
  echo "boost_max_code$code = $&top"
end
echo "dc_gain_db = $lowdb"
.endc
.end
