CTLE at the edges of the unit current range
.param iunit=50u

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0

* BIAS STAND-IN
* rx_bias is replaced by a bench current into a diode-connected unit device for
* each tail line and a high-impedance divider for vcm, so the unit current can
* be set to either end of its range.
ibc vdd nbias_ctle {iunit}
xuc nbias_ctle nbias_ctle vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibl vdd nbias_la {iunit}
xul nbias_la nbias_la vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
rcmtop vdd vcm 38k
rcmbot vcm vss 62k
ccm vcm vss 3p

* SOURCES
vsp0 sp0 vcm dc 0 ac 0.5
vsn0 sn0 vcm dc 0 ac 0.5 180
rsp0 sp0 inp0 50
rsn0 sn0 inn0 50
vsp7 sp7 vcm dc 0 ac 0.5
vsn7 sn7 vcm dc 0 ac 0.5 180
rsp7 sp7 inp7 50
rsn7 sn7 inn7 50

* CTLE AT 000 AND 111
xctle0 inp0 inn0 outp0 outn0 vss vss vss nbias_ctle pd vdd vss rx_ctle
xctle7 inp7 inn7 outp7 outn7 vdd vdd vdd nbias_ctle pd vdd vss rx_ctle

* LIMITING AMPLIFIERS AS LOADS
cw_outp0 outp0 vss 10f
cw_outn0 outn0 vss 10f
cw_outp7 outp7 vss 10f
cw_outn7 outn7 vss 10f
xla0 outp0 outn0 lap0 lan0 midp0 midn0 nbias_la pd 0 vdd vss rx_la
xla7 outp7 outn7 lap7 lan7 midp7 midn7 nbias_la pd 0 vdd vss rx_la

.control
foreach iu 40 65
  alterparam iunit = {$iu}e-6
  reset
  op
  let out_headroom = v(vdd) - (v(outp0) + v(outn0))/2
  let tail_margin1 = v(xctle0.s1p) - @m.xctle0.xtail1p.msky130_fd_pr__nfet_01v8[vdsat]
  let tail_margin2 = v(xctle0.s2p) - @m.xctle0.xtail2p.msky130_fd_pr__nfet_01v8[vdsat]
  echo "out_headroom_v_$iu = $&out_headroom"
  echo "tail_margin1_v_$iu = $&tail_margin1"
  echo "tail_margin2_v_$iu = $&tail_margin2"
  ac lin 1 1e5 1e5
  let low0 = db(v(outp0) - v(outn0))
  let low7 = db(v(outp7) - v(outn7))
  set low0db = $&low0
  set low7db = $&low7
  ac lin 1 312.5e6 312.5e6
  let pk_low = db(v(outp0) - v(outn0)) - $low0db
  let pk_top = db(v(outp7) - v(outn7)) - $low7db
  echo "peaking_low_db_$iu = $&pk_low"
  echo "peaking_top_db_$iu = $&pk_top"
end
.endc
.end
