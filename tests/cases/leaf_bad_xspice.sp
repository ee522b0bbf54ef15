* Deliberate test bug: a leaf holding a xspice, which the leaf check must refuse.
.subckt bad a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
a1 a y inverter_model
.ends
