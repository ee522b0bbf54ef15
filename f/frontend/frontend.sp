front end small-signal response at every CTLE code
.include /work/main/h
.include /work/main/n
vdd vdd 0 {vdd}
vpd pd 0 0
xbias pd nbias_ctle nbias_la iref vcm vdd 0 rx_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SOURCE, BOARD CAPACITORS AND PADS
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp ap 50
rsn sn an 50
cacp ap padp 100n
cacn an padn 100n
xpadp padp vdd 0 rx_pad
xpadn padn vdd 0 rx_pad
xterm padp padn vcm vdd 0 rx_term

* CTLE, LA AND THEIR LOADS
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
xctle padp padn ctlep ctlen k0 k1 k2 nbias_ctle pd vdd 0 rx_ctle
xla ctlep ctlen lap lan midp midn nbias_la pd vdd 0 rx_la
ven en 0 {vdd}
vdl dly 0 0
xedge midp midn dly en d gate_n pd vdd 0 rx_edge
vck ck 0 0
xsmp lap lan ck qs pd vdd 0 rx_sampler
cd d 0 5f
cg gate_n 0 5f

.control
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 0
ac dec 12 1k 10g
let hc = v(ctlep,ctlen) / v(padp,padn)
let hc_re = real(hc)
let hc_im = imag(hc)
wrdata ctle0.dat hc_re hc_im
alter vk0 dc = 1.8
alter vk1 dc = 0
alter vk2 dc = 0
ac dec 12 1k 10g
let hc = v(ctlep,ctlen) / v(padp,padn)
let hc_re = real(hc)
let hc_im = imag(hc)
wrdata ctle1.dat hc_re hc_im
alter vk0 dc = 0
alter vk1 dc = 1.8
alter vk2 dc = 0
ac dec 12 1k 10g
let hc = v(ctlep,ctlen) / v(padp,padn)
let hc_re = real(hc)
let hc_im = imag(hc)
wrdata ctle2.dat hc_re hc_im
alter vk0 dc = 1.8
alter vk1 dc = 1.8
alter vk2 dc = 0
ac dec 12 1k 10g
let hc = v(ctlep,ctlen) / v(padp,padn)
let hc_re = real(hc)
let hc_im = imag(hc)
wrdata ctle3.dat hc_re hc_im
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 1.8
ac dec 12 1k 10g
let hc = v(ctlep,ctlen) / v(padp,padn)
let hc_re = real(hc)
let hc_im = imag(hc)
wrdata ctle4.dat hc_re hc_im
alter vk0 dc = 1.8
alter vk1 dc = 0
alter vk2 dc = 1.8
ac dec 12 1k 10g
let hc = v(ctlep,ctlen) / v(padp,padn)
let hc_re = real(hc)
let hc_im = imag(hc)
wrdata ctle5.dat hc_re hc_im
alter vk0 dc = 0
alter vk1 dc = 1.8
alter vk2 dc = 1.8
ac dec 12 1k 10g
let hc = v(ctlep,ctlen) / v(padp,padn)
let hc_re = real(hc)
let hc_im = imag(hc)
wrdata ctle6.dat hc_re hc_im
alter vk0 dc = 1.8
alter vk1 dc = 1.8
alter vk2 dc = 1.8
ac dec 12 1k 10g
let hc = v(ctlep,ctlen) / v(padp,padn)
let hc_re = real(hc)
let hc_im = imag(hc)
wrdata ctle7.dat hc_re hc_im
let hp = v(padp,padn) / (v(sp) - v(sn))
let hm = v(midp,midn) / v(ctlep,ctlen)
let ho = v(lap,lan) / v(ctlep,ctlen)
let hp_re = real(hp)
let hp_im = imag(hp)
let hm_re = real(hm)
let hm_im = imag(hm)
let ho_re = real(ho)
let ho_im = imag(ho)
wrdata la.dat hp_re hp_im hm_re hm_im ho_re ho_im
.endc
.end
