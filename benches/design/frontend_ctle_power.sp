CTLE supply current, on and powered down

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vpd0 pdlow 0 0
vpd1 pdhigh 0 {vdd}
vctleon vddon 0 {vdd}
vctleoff vddoff 0 {vdd}
xbias pdlow nbias_ctle nbias_la iref vcm vdd vss rx_bias
xiref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUTS AT VCM
rinp vcm inp 50
rinn vcm inn 50

* CTLE ON AND OFF, EACH ON ITS OWN SUPPLY
xon inp inn onp onn vddon vddon vddon nbias_ctle pdlow vddon vss rx_ctle
xoff inp inn offp offn vddon vddon vddon nbias_ctle pdhigh vddoff vss rx_ctle
xlaon onp onn lap lan midp midn nbias_la pdlow 0 vdd vss rx_la
xlaoff offp offn lapo lano midpo midno nbias_la pdlow 0 vdd vss rx_la

.control
op
let ion = -i(vctleon)*1e3
let ioff = -i(vctleoff)*1e6
let pon = ion*{vdd}
echo "supply_on_ma = $&ion"
echo "power_on_mw = $&pon"
echo "supply_off_ua = $&ioff"
.endc
.end
