.subckt rx_la inp inn outp outn midp midn nbias pd offset_fast vdd vss

* POWER DOWN
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic unit
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic unit
xsbn nbias pdb ng vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate line only, no DC current
xsbp nbias pd ng vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes nbias near 0.85 V
xoff ng pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tails off in power-down

* STAGE 1
xr1p vdd midp vss sky130_fd_pr__res_high_po w=2.85 l=5.3 $ gain against the common-mode window
xr1n vdd midn vss sky130_fd_pr__res_high_po w=2.85 l=5.3 $ gain against the common-mode window
xm1p midn inp t1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.18 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ gm for gain, L = 0.18 for output resistance
xm1n midp inn t1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.18 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ gm for gain, L = 0.18 for output resistance
xt1 t1 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=17 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit tail, the loads carry 22 with the offset pair

* OFFSET INJECTION
* The pair's 5 tail units come on top of the 17 of stage 1, so the loads carry 22 units and the
* mid tap's common mode sits near VDD - 0.40 V. Its swing is set by stage 1 alone.
xa1p midp fp ta vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ sets the loop gain
xa1n midn fn ta vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ sets the loop gain
xta ta ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit tail, sets the loop's range

* DELAY STAGE
* The loads are pfets held on, so the stage's RC follows the pull-up of a logic gate over the
* corners, as the gating latency does. The offset loop nulls its offset.
xldp dlp vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ load, about 0.5 kohm at tt, so the stage adds delay and little gain
xldn dln vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ load, about 0.5 kohm at tt, so the stage adds delay and little gain
xmdp dln midp td vss sky130_fd_pr__nfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ small pair, light load on the mid tap
xmdn dlp midn td vss sky130_fd_pr__nfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ small pair, light load on the mid tap
xtd td ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit tail, 0.5 mA
xcdp vss dlp vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ data delay, the gate oxide follows the logic's
xcdn vss dln vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ data delay, the gate oxide follows the logic's

* STAGE 2
xr2p vdd s2p vss sky130_fd_pr__res_high_po w=2.85 l=5.3 $ gain against the common-mode window
xr2n vdd s2n vss sky130_fd_pr__res_high_po w=2.85 l=5.3 $ gain against the common-mode window
xm2p s2n dlp t2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.18 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ half width, light load on the delay stage
xm2n s2p dln t2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.18 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ half width, light load on the delay stage
xt2 t2 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit tail, 1.0 mA
xc2p vss s2p vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ data delay toward the gating latency
xc2n vss s2n vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ data delay toward the gating latency

* STAGE 3
xr3p vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=5.3 $ gain against the common-mode window
xr3n vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=5.3 $ gain against the common-mode window
xm3p outn s2p t3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.18 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ gm for gain, L = 0.18 for output resistance
xm3n outp s2n t3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.18 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ gm for gain, L = 0.18 for output resistance
xt3 t3 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit tail, 1.0 mA
xc3p vss outp vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ data delay toward the gating latency
xc3n vss outn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ data delay toward the gating latency

* OFFSET LOW-PASS
xrf0p outp fp0 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ short head, keeps the long body off the output
xrf0n outn fn0 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ short head, keeps the long body off the output
xrf1p fp0 fp1 vss sky130_fd_pr__res_high_po w=0.35 l=410 $ loop time constant, shorted while offset_fast is high
xrf1n fn0 fn1 vss sky130_fd_pr__res_high_po w=0.35 l=410 $ loop time constant, shorted while offset_fast is high
xrf2p fp1 fp vss sky130_fd_pr__res_high_po w=0.35 l=20 $ with the head and the switch, about a tenth of the strip, so the fast loop is about ten times faster
xrf2n fn1 fn vss sky130_fd_pr__res_high_po w=0.35 l=20 $ with the head and the switch, about a tenth of the strip, so the fast loop is about ten times faster
xcfp vss fp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=7 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ loop time constant against the loop gain, inverted at the output common mode
xcfn vss fn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=7 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ loop time constant against the loop gain, inverted at the output common mode

* FAST OFFSET LOOP
* The strip sits at the output common mode, near 1.4 V, so the switch is a pfet. Off, its gate is
* at vdd, 0.4 V above its channel, and it leaks nothing measurable across the strip.
xfip fastb offset_fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic unit
xfin fastb offset_fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic unit
xfsp fp0 fastb fp1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, since its junctions load the output through the head; a few kohm on
xfsn fn0 fastb fn1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, since its junctions load the output through the head; a few kohm on

* WIRES
cw_midp midp vss 8f
cw_midn midn vss 8f
cw_s2p s2p vss 3f
cw_s2n s2n vss 3f
cw_outp outp vss 6f
cw_outn outn vss 6f
.ends rx_la
