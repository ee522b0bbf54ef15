.subckt rx_sampler inp inn ck q pd vdd vss

* POWER-DOWN
Xmpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
Xmpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
Xmpds tail pdb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ series off switch, wide so the tail stack loses little
Xmhp lp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds lp high in power-down so q keeps its state
Xmhn ln pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds ln high in power-down so q keeps its state

* STRONGARM
Xmtail tail0 ck tail vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=4 ad=1.218 as=1.827 pd=9.56 ps=14.34 $ clocked tail, sets the integration current within the ck load
Xminp dp inp tail0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ input pair, gm for noise and speed within 15 fF
Xminn dn inn tail0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ input pair, gm for noise and speed within 15 fF
Xmxnp lp ln dp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ regeneration gm against the output load
Xmxnn ln lp dn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ regeneration gm against the output load
Xmxpp lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the losing side, kept small for speed
Xmxpn ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the losing side, kept small for speed
Xmrlp lp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output reset within the ck low time
Xmrln ln ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output reset within the ck low time
Xmrdp dp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the pair drains so no decision is remembered
Xmrdn dn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the pair drains so no decision is remembered

* OUTPUT ISOLATION
Xma1pp lpb lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak pull-up puts the trip point below the losing side's dip
Xma1pn lpb lp vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ strong pull-down for a low trip point
Xma1np lnb ln vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak pull-up puts the trip point below the losing side's dip
Xma1nn lnb ln vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ strong pull-down for a low trip point
Xma2pp sb lpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ restores sb after the reset, before the next decision
Xma2pn sb lpb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls sb down fast, as q rises one gate later than it falls

* OUTPUT DRIVER
* q is set from sb and cleared from lnb, so it rises three gates after lp falls and falls two
* gates after ln falls. The pull-down is narrow so that q falls little sooner than it rises,
* because the earlier edge sets the demux's hold margin at the fast corners.
Xmop q sb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets q, drives the demux input and route
Xmon q lnb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ clears q, narrow to match the longer set path

* HOLD
* A latch on q that lets go of the side the driver is pulling, so the driver never fights it.
Xmkp qk q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ senses q, minimum
Xmkn qk q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ senses q, minimum
Xmhup qh lnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ lets go of q while lnb clears it
Xmhuq q qk qh vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ holds q high between decisions and in power-down
Xmhdq q qk ql vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds q low between decisions and in power-down
Xmhdn ql sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lets go of q while sb sets it
cw_q q vss 4f
.ends rx_sampler
