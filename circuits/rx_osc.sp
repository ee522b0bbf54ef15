.subckt rx_osc gate_n d dly ck trk code0 code1 code2 code3 code4 code5 code6 iref pd pdr vdd vss
xdac code0 code1 code2 code3 code4 code5 code6 iref nstv nstt pd xtrack_pdt pdr vdd vss rx_dac
xring gate_n ck nstv pd vdd vss rx_ring
xreplica d dly nstv pd vdd vss rx_replica
xtrack trk nstt pdr xtrack_pdt vdd vss rx_tring
.ends rx_osc
