CTLE peaking at the lowest and top codes

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
xbias pd nbias_ctle nbias_la iref vcm vdd vss rx_bias
xiref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SOURCES
* 50 ohm a side, floating on vcm so the inputs sit at the bias common mode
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
* slicer and sampler stand-ins on the amplifier taps
cmidp0 midp0 vss 10f
cmidn0 midn0 vss 10f
clap0 lap0 vss 15f
clan0 lan0 vss 15f
cmidp7 midp7 vss 10f
cmidn7 midn7 vss 10f
clap7 lap7 vss 15f
clan7 lan7 vss 15f

.control
ac lin 1 1e5 1e5
let low0 = db(v(outp0) - v(outn0))
let low7 = db(v(outp7) - v(outn7))
set low0db = $&low0
set low7db = $&low7
ac lin 1 312.5e6 312.5e6
let pk_low = db(v(outp0) - v(outn0)) - $low0db
let pk_top = db(v(outp7) - v(outn7)) - $low7db
echo "peaking_low_db = $&pk_low"
echo "peaking_top_db = $&pk_top"
.endc
.end
