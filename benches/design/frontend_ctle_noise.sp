CTLE input-referred noise at the lowest and top codes
* KLU has no noise analysis.
.options sparse

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
xbias pd nbias_ctle nbias_la iref vcm vdd vss rx_bias
xiref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DIFFERENTIAL SOURCE
* The 50 ohm source resistors are noiseless, so the figure is the CTLE's own.
vin vind 0 dc 0 ac 1
esp sp vcm vind 0 0.5
esn sn vcm vind 0 -0.5
rsp0 sp inp0 50 noisy=0
rsn0 sn inn0 50 noisy=0
rsp7 sp inp7 50 noisy=0
rsn7 sn inn7 50 noisy=0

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

.control
noise v(outp0,outn0) vin dec 20 1e6 1e9
setplot noise2
let n0 = 1e3*inoise_total
echo "noise_in_code0_mv = $&n0"
noise v(outp7,outn7) vin dec 20 1e6 1e9
setplot noise4
let n7 = 1e3*inoise_total
echo "noise_in_code7_mv = $&n7"
.endc
.end
