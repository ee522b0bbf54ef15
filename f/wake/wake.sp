bias and offset loop released from power-down
.include /work/main/h
.include /work/main/n
vdd vdd 0 {vdd}
vla vdd_la 0 {vdd}
vbias pd_bias 0 0
vpd pd 0 pwl(0 {vdd} 2e-08 {vdd} 2.1e-08 0)
xbias pd_bias nbias_ctle nbias_la iref vcm vdd 0 rx_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcm cm 0 {vdd-0.33}
voff off 0 pwl(0 0.01 3e-06 0.01 3.001e-06 -0.01)
esp sp cm off 0 0.5
esn sn cm off 0 -0.5
rsp sp inp 500
rsn sn inn 500
xla inp inn lap lan midp midn nbias_la pd vdd_la 0 rx_la
ven en 0 {vdd}
vdl dly 0 0
xedge midp midn dly en d gate_n pd vdd 0 rx_edge
vck ck 0 0
xsmp lap lan ck qs pd vdd 0 rx_sampler
cd d 0 5f
cg gate_n 0 5f
.control
tran 0.5n 6e-06 0 2n
wrdata wake.dat i(vla) v(midp,midn) v(lap,lan)
.endc
.end
