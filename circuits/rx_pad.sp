.subckt rx_pad pad vdd vss

* ESD DEVICES
* The kit's pd2nw diode model leaks tens of microamps at reverse bias in ngspice
* (a cancellation error that grows with area), which pulled vcm to 0.26 V, so the
* upper clamp is the drain junction of an off PMOS instead.
xesdp pad vdd vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=20.3 pd=7 ps=14 $ gate tied off, drain junction clamps to vdd, 24 fF
xesdn vss pad sky130_fd_pr__diode_pw2nd_05v5 area=60 perim=64 $ 30 x 2 um stripe, 56 fF at tt

* PAD METAL
cw_pad pad vss 120f $ 60 x 60 um top-metal pad with its fringe

.ends rx_pad
