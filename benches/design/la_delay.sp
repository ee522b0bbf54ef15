rx_la delay from the mid tap, through the delay stage and to the output
vdd vdd 0 {vdd}
vpd pd 0 0
xbias pd nbias_ctle nbias iref vcm vdd 0 rx_bias

* SOURCE FOR THE CTLE OUTPUT, 100 OHM A SIDE
vsp sp 0 pwl(0.000n {vdd-0.33+0.1*0} 4.000n {vdd-0.33+0.1*0} 4.267n {vdd-0.33+0.1*1} 5.600n {vdd-0.33+0.1*1} 5.867n {vdd-0.33+0.1*-1} 7.200n {vdd-0.33+0.1*-1} 7.467n {vdd-0.33+0.1*1} 8.800n {vdd-0.33+0.1*1} 9.067n {vdd-0.33+0.1*-1} 10.400n {vdd-0.33+0.1*-1} 10.667n {vdd-0.33+0.1*1} 12.000n {vdd-0.33+0.1*1} 12.267n {vdd-0.33+0.1*-1} 13.600n {vdd-0.33+0.1*-1} 13.867n {vdd-0.33+0.1*1} 15.200n {vdd-0.33+0.1*1} 15.467n {vdd-0.33+0.1*-1} 16.800n {vdd-0.33+0.1*-1} 17.067n {vdd-0.33+0.1*1} 18.400n {vdd-0.33+0.1*1} 18.667n {vdd-0.33+0.1*-1} 20.000n {vdd-0.33+0.1*-1} 20.267n {vdd-0.33+0.1*1} 21.600n {vdd-0.33+0.1*1} 21.867n {vdd-0.33+0.1*-1} 23.200n {vdd-0.33+0.1*-1} 23.467n {vdd-0.33+0.1*1} 26.400n {vdd-0.33+0.1*1} 26.667n {vdd-0.33+0.1*-1} 29.600n {vdd-0.33+0.1*-1} 29.867n {vdd-0.33+0.1*1} 34.400n {vdd-0.33+0.1*1} 34.667n {vdd-0.33+0.1*-1} 39.200n {vdd-0.33+0.1*-1} 39.467n {vdd-0.33+0.1*1} 40.800n {vdd-0.33+0.1*1} 41.067n {vdd-0.33+0.1*-1} 42.400n {vdd-0.33+0.1*-1} 42.667n {vdd-0.33+0.1*1} 48.800n {vdd-0.33+0.1*1} 49.067n {vdd-0.33+0.1*-1} 55.200n {vdd-0.33+0.1*-1} 55.467n {vdd-0.33+0.1*1} 56.800n {vdd-0.33+0.1*1} 57.067n {vdd-0.33+0.1*-1})
vsn sn 0 pwl(0.000n {vdd-0.33-0.1*0} 4.000n {vdd-0.33-0.1*0} 4.267n {vdd-0.33-0.1*1} 5.600n {vdd-0.33-0.1*1} 5.867n {vdd-0.33-0.1*-1} 7.200n {vdd-0.33-0.1*-1} 7.467n {vdd-0.33-0.1*1} 8.800n {vdd-0.33-0.1*1} 9.067n {vdd-0.33-0.1*-1} 10.400n {vdd-0.33-0.1*-1} 10.667n {vdd-0.33-0.1*1} 12.000n {vdd-0.33-0.1*1} 12.267n {vdd-0.33-0.1*-1} 13.600n {vdd-0.33-0.1*-1} 13.867n {vdd-0.33-0.1*1} 15.200n {vdd-0.33-0.1*1} 15.467n {vdd-0.33-0.1*-1} 16.800n {vdd-0.33-0.1*-1} 17.067n {vdd-0.33-0.1*1} 18.400n {vdd-0.33-0.1*1} 18.667n {vdd-0.33-0.1*-1} 20.000n {vdd-0.33-0.1*-1} 20.267n {vdd-0.33-0.1*1} 21.600n {vdd-0.33-0.1*1} 21.867n {vdd-0.33-0.1*-1} 23.200n {vdd-0.33-0.1*-1} 23.467n {vdd-0.33-0.1*1} 26.400n {vdd-0.33-0.1*1} 26.667n {vdd-0.33-0.1*-1} 29.600n {vdd-0.33-0.1*-1} 29.867n {vdd-0.33-0.1*1} 34.400n {vdd-0.33-0.1*1} 34.667n {vdd-0.33-0.1*-1} 39.200n {vdd-0.33-0.1*-1} 39.467n {vdd-0.33-0.1*1} 40.800n {vdd-0.33-0.1*1} 41.067n {vdd-0.33-0.1*-1} 42.400n {vdd-0.33-0.1*-1} 42.667n {vdd-0.33-0.1*1} 48.800n {vdd-0.33-0.1*1} 49.067n {vdd-0.33-0.1*-1} 55.200n {vdd-0.33-0.1*-1} 55.467n {vdd-0.33-0.1*1} 56.800n {vdd-0.33-0.1*1} 57.067n {vdd-0.33-0.1*-1})
rsp sp inp 100
rsn sn inn 100

* AMPLIFIER WITH ITS LOADS
xla inp inn outp outn midp midn nbias pd 0 vdd 0 rx_la
xedge midp midn dly vdd d gate_n pd vdd 0 rx_edge
vdly dly 0 0
xsmp outp outn ck q pd vdd 0 rx_sampler
vck ck 0 0

.control
tran 5p 60.4n
let mid = v(midp) - v(midn)
let del = v(xla.dlp) - v(xla.dln)
let out = v(outp) - v(outn)
let stage = 0
let data = 0
meas tran dl1 trig mid val=0 td=24n cross=1 targ del val=0 td=24n cross=1
meas tran out1 trig mid val=0 td=24n cross=1 targ out val=0 td=24n cross=1
let stage = stage + dl1/8e-12
let data = data + out1/8e-12
meas tran dl2 trig mid val=0 td=24n cross=2 targ del val=0 td=24n cross=2
meas tran out2 trig mid val=0 td=24n cross=2 targ out val=0 td=24n cross=2
let stage = stage + dl2/8e-12
let data = data + out2/8e-12
meas tran dl3 trig mid val=0 td=24n cross=3 targ del val=0 td=24n cross=3
meas tran out3 trig mid val=0 td=24n cross=3 targ out val=0 td=24n cross=3
let stage = stage + dl3/8e-12
let data = data + out3/8e-12
meas tran dl4 trig mid val=0 td=24n cross=4 targ del val=0 td=24n cross=4
meas tran out4 trig mid val=0 td=24n cross=4 targ out val=0 td=24n cross=4
let stage = stage + dl4/8e-12
let data = data + out4/8e-12
meas tran dl5 trig mid val=0 td=24n cross=5 targ del val=0 td=24n cross=5
meas tran out5 trig mid val=0 td=24n cross=5 targ out val=0 td=24n cross=5
let stage = stage + dl5/8e-12
let data = data + out5/8e-12
meas tran dl6 trig mid val=0 td=24n cross=6 targ del val=0 td=24n cross=6
meas tran out6 trig mid val=0 td=24n cross=6 targ out val=0 td=24n cross=6
let stage = stage + dl6/8e-12
let data = data + out6/8e-12
meas tran dl7 trig mid val=0 td=24n cross=7 targ del val=0 td=24n cross=7
meas tran out7 trig mid val=0 td=24n cross=7 targ out val=0 td=24n cross=7
let stage = stage + dl7/8e-12
let data = data + out7/8e-12
meas tran dl8 trig mid val=0 td=24n cross=8 targ del val=0 td=24n cross=8
meas tran out8 trig mid val=0 td=24n cross=8 targ out val=0 td=24n cross=8
let stage = stage + dl8/8e-12
let data = data + out8/8e-12
let half = v(vdd)[0]/2
let slicer = 0
meas tran sl1 trig mid val=0 td=24n cross=1 targ v(d) val=$&half td=24n cross=1
let slicer = slicer + sl1/8e-12
meas tran sl2 trig mid val=0 td=24n cross=2 targ v(d) val=$&half td=24n cross=2
let slicer = slicer + sl2/8e-12
meas tran sl3 trig mid val=0 td=24n cross=3 targ v(d) val=$&half td=24n cross=3
let slicer = slicer + sl3/8e-12
meas tran sl4 trig mid val=0 td=24n cross=4 targ v(d) val=$&half td=24n cross=4
let slicer = slicer + sl4/8e-12
meas tran sl5 trig mid val=0 td=24n cross=5 targ v(d) val=$&half td=24n cross=5
let slicer = slicer + sl5/8e-12
meas tran sl6 trig mid val=0 td=24n cross=6 targ v(d) val=$&half td=24n cross=6
let slicer = slicer + sl6/8e-12
meas tran sl7 trig mid val=0 td=24n cross=7 targ v(d) val=$&half td=24n cross=7
let slicer = slicer + sl7/8e-12
meas tran sl8 trig mid val=0 td=24n cross=8 targ v(d) val=$&half td=24n cross=8
let slicer = slicer + sl8/8e-12
meas tran swing pp del from=30n to=60.4n
meas tran common avg v(xla.dlp) from=30n to=60.4n
meas tran out_pp pp out from=30n to=60.4n
echo slicer_delay_ps = $&slicer
echo delay_stage_ps = $&stage
echo data_delay_ps = $&data
echo delay_stage_swing_v = $&swing
echo delay_stage_common_v = $&common
echo output_swing_v = $&out_pp
.endc
.end
