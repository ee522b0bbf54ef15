.subckt rx_edge midp midn dly en d gate_n pd vdd vss

* POWER DOWN AND ENABLE
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic unit
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic unit
xgp1 gs enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, so twice the unit
xgp2 eni pd gs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, so twice the unit
xgn1 eni enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic unit
xgn2 eni pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic unit

* REFERENCE
xrsw rt pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the reference in power-down
xrref rt nr vss sky130_fd_pr__res_high_po w=0.35 l=118 $ about 9 uA into the diode
xdref nr nr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reference diode, unit of the tail
xroff nr pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tail off in power-down

* INPUT PAIR
* Resistor loads with a swing of about 1.1 V. The inverters read it directly, and the RC of
* the loads sets the delay, so the slicer needs no mirror and no slew against a sink.
xtail tail nr vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=43.16 ps=64.74 $ 80 reference units, 0.7 mA at tt, with the loads sets the RC
xinp xp midp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ area for offset against load on the mid tap
xinn xn midn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ area for offset against load on the mid tap
xlsw top pd vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.74 ps=38.61 $ opens the loads in power-down, 0.1 V drop at ss_cold
xrlp top xp vss sky130_fd_pr__res_high_po w=0.69 l=3.3 $ about 1.7 kohm, the swing over the inverters' trip point
xrln top xn vss sky130_fd_pr__res_high_po w=0.69 l=3.3 $ about 1.7 kohm, the swing over the inverters' trip point
* Both load nodes are held low in power-down. The pair and the loads join them, so holds at
* opposite rails would fight. The restoring inverters then rest high, and the keepers' pull-downs
* have a foot that opens with vt.
xhxp xp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ xp low in power-down
xhxn xn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ xn low in power-down, so d is low

* RESTORING INVERTERS
xtp1 dt xp vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=7.78 ps=7.78 $ trip point near the middle of the swing
xtn1 dt xp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip point near the middle of the swing
xtp2 dc xn vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=7.78 ps=7.78 $ same as the true side
xtn2 dc xn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the true side
xdp d dc vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the replica input and route
xdn d dc vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ drives the replica input and route
xmp dm dt vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ dummy, same load on dt as d on dc
xmn dm dt vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ dummy, same load on dt as d on dc
xkp1 dt dc kh1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak, makes d rise and fall on the same edge pair
xkn1 dt dc kf1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, makes d rise and fall on the same edge pair
xkf1 kf1 vt vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ foot at the trip level, so the pull-down keeps its share of the inverter at every corner
xkp2 dc dt kh2 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak, makes d rise and fall on the same edge pair
xkn2 dc dt kf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, makes d rise and fall on the same edge pair
xkf2 kf2 vt vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ foot at the trip level, so the pull-down keeps its share of the inverter at every corner

* The keeper's head and foot are biased at the restoring inverters' trip point from a replica.
* A keeper driven from rail to rail outgrows the inverters near their trip point at ss_cold and
* puts the slicer's thresholds more than 120 mV apart at the mid tap there.
xkh1 kh1 vt vdd vdd sky130_fd_pr__pfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ head at the trip level, wide because it sets the keeper's strength at tt and ff
xkh2 kh2 vt vdd vdd sky130_fd_pr__pfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ head at the trip level, wide because it sets the keeper's strength at tt and ff

* TRIP REPLICA
xvs vs pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the replica in power-down
xvp vt vt vs vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ same ratio as the restoring inverters, so vt sits at their trip point
xvn vt vt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same ratio as the restoring inverters, so vt sits at their trip point
xvd vt pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds vt low in power-down, which opens the feet

* DLY PHASE SPLITTER
xsp dlb dly vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ inverting half
xsn dlb dly vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ inverting half
xtn dly vdd dlt vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ pass half, delay matched to the inverter
xtp dly vss dlt vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ pass half, delay matched to the inverter
xct vss dlt vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trim, the release after a rising d comes through dlt, 28 ps later at tt

* GATE_N = NAND(EN, D XNOR DLY)
xcn1 gate_n dt q1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
xcn2 q1 dlt q0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
xcn3 gate_n dc q2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
xcn4 q2 dlb q0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
xcn5 q0 eni vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shared by both branches, twice the width
* The pull-up is two stacks in parallel with their pairs in opposite order. In one stack the
* true pair sat next to vdd, so gate_n fell after a rising edge only once it had also emptied the
* middle node, 20 to 30 ps later than after a falling edge.
xcp1 q3 dt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, half of each stack
xcp2 q3 dlt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, half of each stack
xcp3 gate_n dc q3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, half of each stack
xcp4 gate_n dlb q3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, half of each stack
xcp6 q4 dc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror stack, complement pair next to vdd
xcp7 q4 dlb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror stack, complement pair next to vdd
xcp8 gate_n dt q4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror stack, complement pair next to vdd
xcp9 gate_n dlt q4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror stack, complement pair next to vdd
xcp5 gate_n eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds gate_n high when disabled

* WIRES
cw_d d vss 6f
cw_gate gate_n vss 4f
.ends rx_edge
