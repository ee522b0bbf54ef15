sampler input-referred noise
.include /work/main/h
.include /work/main/n
vdd vdd 0 {vdd}
vpd pd 0 0
vck ck 0 0
vcm cm 0 {vdd-0.375}
vsp sp cm dc 0 ac 1
esn sn cm sp cm -1
rsp sp inp 250
rsn sn inn 250
xsmp inp inn ck q pd vdd 0 rx_sampler
cq q 0 5f
* KLU gives wrong noise spectra, so this run uses the sparse solver.
.options sparse
.control
alter vck dc = 0.500
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_0 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_0 = $&vin"
setplot const
alter vck dc = 0.525
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_1 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_1 = $&vin"
setplot const
alter vck dc = 0.550
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_2 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_2 = $&vin"
setplot const
alter vck dc = 0.575
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_3 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_3 = $&vin"
setplot const
alter vck dc = 0.600
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_4 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_4 = $&vin"
setplot const
alter vck dc = 0.625
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_5 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_5 = $&vin"
setplot const
alter vck dc = 0.650
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_6 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_6 = $&vin"
setplot const
alter vck dc = 0.675
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_7 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_7 = $&vin"
setplot const
alter vck dc = 0.700
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_8 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_8 = $&vin"
setplot const
alter vck dc = 0.725
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_9 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_9 = $&vin"
setplot const
alter vck dc = 0.750
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_10 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_10 = $&vin"
setplot const
alter vck dc = 0.775
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_11 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_11 = $&vin"
setplot const
alter vck dc = 0.800
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_12 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_12 = $&vin"
setplot const
alter vck dc = 0.825
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_13 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_13 = $&vin"
setplot const
alter vck dc = 0.850
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_14 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_14 = $&vin"
setplot const
alter vck dc = 0.875
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_15 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_15 = $&vin"
setplot const
alter vck dc = 0.900
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_16 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_16 = $&vin"
setplot const
alter vck dc = 0.925
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_17 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_17 = $&vin"
setplot const
alter vck dc = 0.950
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_18 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_18 = $&vin"
setplot const
alter vck dc = 0.975
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_19 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_19 = $&vin"
setplot const
alter vck dc = 1.000
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_20 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_20 = $&vin"
setplot const
alter vck dc = 1.025
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_21 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_21 = $&vin"
setplot const
alter vck dc = 1.050
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_22 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_22 = $&vin"
setplot const
alter vck dc = 1.075
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_23 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_23 = $&vin"
setplot const
alter vck dc = 1.100
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_24 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_24 = $&vin"
setplot const
alter vck dc = 1.125
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_25 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_25 = $&vin"
setplot const
alter vck dc = 1.150
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_26 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_26 = $&vin"
setplot const
alter vck dc = 1.175
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_27 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_27 = $&vin"
setplot const
alter vck dc = 1.200
op
let dmid = (v(xsmp.dp) + v(xsmp.dn)) / 2
echo "drain_28 = $&dmid"
noise v(xsmp.lp,xsmp.ln) vsp dec 10 1meg 3.125e+09 1
let vin = 2 * inoise_total
echo "noise_28 = $&vin"
setplot const
.endc
.end
