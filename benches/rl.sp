Differential return loss into the pads, termination and CTLE

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
xbias pd nbias_ctle nbias_la iref vcm vdd vss rx_bias
xiref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PADS, TERMINATION AND CTLE
xpadp padp vdd vss rx_pad
xpadn padn vdd vss rx_pad
xterm padp padn vcm vdd vss rx_term
* the lowest code, 0.1 dB worse than the top code at ff_cold
xctle padp padn ctlep ctlen vss vss vss nbias_ctle pd vdd vss rx_ctle
cw_ctlep ctlep vss 10f
cw_ctlen ctlen vss 10f
xla ctlep ctlen lap lan midp midn nbias_la pd 0 vdd vss rx_la
cmidp midp vss 10f
cmidn midn vss 10f
clap lap vss 15f
clan lan vss 15f

* PORT
* 100 ohm differential port floating across the pads, so the pads keep the
* common mode that rx_term and rx_bias give them
vport portp padn dc 0 ac 1
rport portp padp 100

.control
ac lin 460 10e6 469e6
let gamma = 2*(v(padp) - v(padn)) - 1
let rl = -db(gamma)
let rl_min = vecmin(rl)
echo "return_loss_db = $&rl_min"
.endc
.end
