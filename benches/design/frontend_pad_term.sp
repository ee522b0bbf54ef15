Pad capacitance and termination leg resistance

vdd vdd 0 {vdd}
vss vss 0 0

* PAD AT THE VCM BIAS
vpad pad 0 dc {0.62*vdd} ac 1
xpad pad vdd vss rx_pad

* TERMINATION WITH THE TAP HELD
vlegp legp 0 dc 0 ac 1
vlegn legn 0 dc 0 ac 0
vtap tap 0 0
xterm legp legn tap vdd vss rx_term

.control
ac lin 1 1e8 1e8
let cpad = -imag(i(vpad))/(2*pi*1e8)*1e15
let rleg = -1/real(i(vlegp))
echo "pad_cap_ff = $&cpad"
echo "leg_ohm = $&rleg"
.endc
.end
