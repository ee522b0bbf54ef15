.subckt rx_lane padp padn en rst pd pdr offset_fast ctle0 ctle1 ctle2 dac0 dac1 dac2 dac3 dac4 dac5 dac6
+ q0 q1 q2 q3 clk4 clk10 trk vdd_bias vdd_ctle vdd_la vdd_edge vdd_osc vdd_smp vdd_dmx vss
* Each block has its own supply pin, so the lane bench can sum energy block by block.

* PADS AND TERMINATION
xpadp padp vdd_bias vss rx_pad
xpadn padn vdd_bias vss rx_pad
xterm padp padn vcm vdd_bias vss rx_term
xbias pdr nbias_ctle nbias_la iref vcm vdd_bias vss rx_bias

* DATA PATH
xctle padp padn ctlep ctlen ctle0 ctle1 ctle2 nbias_ctle pd vdd_ctle vss rx_ctle
xla ctlep ctlen lap lan midp midn nbias_la pd offset_fast vdd_la vss rx_la
xsmp lap lan ck qs pd vdd_smp vss rx_sampler
xdmx qs ck rst q0 q1 q2 q3 clk4 clk10 vdd_dmx vss rx_demux

* CLOCK RECOVERY
xedge midp midn dly en d gate_n pd vdd_edge vss rx_edge
xosc gate_n d dly ck trk dac0 dac1 dac2 dac3 dac4 dac5 dac6 iref pd pdr vdd_osc vss rx_osc
.ends rx_lane
