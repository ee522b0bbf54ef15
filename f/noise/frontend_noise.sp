front-end output noise at CTLE code 7
.include /work/main/h
.include /work/main/n
vdd vdd 0 {vdd}
vpd pd 0 0
xbias pd nbias_ctle nbias_la iref vcm vdd 0 rx_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsp sp 0 dc 0 ac 1
esn sn 0 sp 0 -1
rsp sp ap 50
rsn sn an 50
cacp ap padp 100n
cacn an padn 100n
xpadp padp vdd 0 rx_pad
xpadn padn vdd 0 rx_pad
xterm padp padn vcm vdd 0 rx_term
xctle padp padn ctlep ctlen vdd vdd vdd nbias_ctle pd vdd 0 rx_ctle
xla ctlep ctlen lap lan midp midn nbias_la pd vdd 0 rx_la
ven en 0 {vdd}
vdl dly 0 0
xedge midp midn dly en d gate_n pd vdd 0 rx_edge
vck ck 0 0
xsmp lap lan ck qs pd vdd 0 rx_sampler
cd d 0 5f
cg gate_n 0 5f
* KLU gives wrong noise spectra, so this run uses the sparse solver.
.options sparse
.noise v(lap,lan) vsp dec 10 100k 10g 1
.control
run
setplot noise2
let vrms = sqrt(onoise_total^2)
echo "frontend_noise_vrms = $&vrms"
.endc
.end
