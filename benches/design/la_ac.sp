rx_la small signal, offset loop and power
.param vcm={vdd-0.35} vos=0 pdv=0 fast=0
* KLU has no noise analysis.
.options sparse

* SUPPLIES
vdd vdd 0 {vdd}
vla vdd_la 0 {vdd}
vss vss 0 0
vpd pd 0 {pdv*vdd}
vfast offset_fast 0 {fast*vdd}

* BIAS
xbias vss nbias_ctle nbias iref vcmb vdd vss rx_bias
xdac iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT FROM A CTLE-LIKE SOURCE IMPEDANCE
vcm cm 0 {vcm}
vin sp cm dc {vos/2} ac 0.5
ein sn cm sp cm -1
rsp sp inp 300 noisy=0
rsn sn inn 300 noisy=0

xla inp inn outp outn midp midn nbias pd offset_fast vdd_la vss rx_la

* SLICER ON THE MID TAP, SAMPLER ON THE OUTPUT
ven en 0 {vdd}
vdly dly 0 0
xedge midp midn dly en d gate_n pd vdd vss rx_edge
cd d 0 10f
cg gate_n 0 5f
xsmp outp outn vss q pd vdd vss rx_sampler

.control
op
let power_mw = -i(vla)*v(vdd_la)*1e3
let mid_drop = v(vdd_la) - (v(midp)+v(midn))/2
let out_drop = v(vdd_la) - (v(outp)+v(outn))/2
let out_offset_mv = (v(outp)-v(outn))*1e3
echo "power_mw = $&power_mw"
echo "mid_drop_v = $&mid_drop"
echo "out_drop_v = $&out_drop"
echo "out_offset_mv = $&out_offset_mv"

ac dec 40 1e3 2e10
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let gmid = db((v(midp)-v(midn))/(v(inp)-v(inn)))
meas ac gain_db max gain
meas ac gain_mid_db max gmid
let glow = gain_db - 3
meas ac f_high when gain=glow fall=last
meas ac f_low when gain=glow rise=1
let bw_mhz = f_high/1e6
let tau_us = 1e6/(2*pi*f_low)
let droop_pct = 100*(1 - exp(-11.2e-3/tau_us))
let glin = 10^(gain_db/20)
set glin = $&glin
set tau = $&tau_us
echo "bw_mhz = $&bw_mhz"
echo "tau_us = $&tau_us"
echo "droop_7bit_pct = $&droop_pct"

noise v(outp,outn) vin dec 20 1e6 1e10
setplot noise2
let noise_out_mv = onoise_total*1e3
let noise_in_mv = noise_out_mv/$glin
echo "noise_out_mv = $&noise_out_mv"
echo "noise_in_mv = $&noise_in_mv"

* HELD INPUT OFFSET
alterparam vos=0.01
reset
op
let held = (v(outp)-v(outn))/($glin*0.01)*100
echo "offset_left_pct = $&held"

* POWER-DOWN
alterparam vos=0
alterparam pdv=1
reset
op
let pd_ua = -i(vla)*1e6
echo "pd_current_ua = $&pd_ua"

* OFFSET LOOP WITH OFFSET_FAST HIGH
alterparam pdv=0
alterparam fast=1
reset
ac dec 40 1e3 2e10
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac gain_fast_db max gain
let glow = gain_fast_db - 3
meas ac f_low_fast when gain=glow rise=1
let tau_fast_us = 1e6/(2*pi*f_low_fast)
let droop_fast_pct = 100*(1 - exp(-11.2e-3/tau_fast_us))
let speedup = $tau/tau_fast_us
echo "tau_fast_us = $&tau_fast_us"
echo "loop_speedup = $&speedup"
echo "droop_fast_7bit_pct = $&droop_fast_pct"

alterparam vos=0.01
reset
op
let held = (v(outp)-v(outn))/($glin*0.01)*100
echo "offset_left_fast_pct = $&held"
.endc
.end
