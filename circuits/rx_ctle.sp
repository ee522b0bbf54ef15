.subckt rx_ctle inp inn outp outn code0 code1 code2 nbias pd vdd vss

* POWER DOWN
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter, drives one gate
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter, drives one gate
xpass tail pdb nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate-only path, no DC current
xoff tail pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the tail gates in power-down

* STAGE 1
* Each tail is one device of 12 fingers, not a unit with m=12, because the kit draws one
* mismatch sample for an instance and m repeats it in every unit. The loads and the tails set
* most of the chain's offset, so the loads are wide strips, whose heads mismatch less.
* The load is larger than in stage 2 to raise the first gain against the
* noise of stage 2. It also lowers the stage 2 common mode, which stage 2
* tolerates because its tail has more headroom than the input stage.
xrl1p vdd m1n vss sky130_fd_pr__res_high_po w=5.64 l=11.7 $ 750 ohm, wide and long against mismatch
xrl1n vdd m1p vss sky130_fd_pr__res_high_po w=5.64 l=11.7 $ 750 ohm, wide and long against mismatch
xin1p m1n inp s1p vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 ad=26.1 as=26.1 pd=180.6 ps=180.6 $ low Vt and wide for tail headroom at ss_cold
xin1n m1p inn s1n vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 ad=26.1 as=26.1 pd=180.6 ps=180.6 $ low Vt and wide for tail headroom at ss_cold
xtail1p s1p tail vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ 12 unit fingers, 0.6 mA
xtail1n s1n tail vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ 12 unit fingers, 0.6 mA
xrs1 s1p s1n vss sky130_fd_pr__res_high_po w=1.41 l=2.26 $ 800 ohm, DC gain against peaking
xsw1b0p c1b0p code0 s1p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with its capacitor
xsw1b0n c1b0n code0 s1n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with its capacitor
xc1b0 c1b0p c1b0n sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ unit, 0.3 pF
xsw1b1p c1b1p code1 s1p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ scaled with its capacitor
xsw1b1n c1b1n code1 s1n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ scaled with its capacitor
xc1b1 c1b1p c1b1n sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=2 $ two units
xsw1b2p c1b2p code2 s1p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 $ scaled with its capacitor
xsw1b2n c1b2n code2 s1n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 $ scaled with its capacitor
xc1b2 c1b2p c1b2n sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=4 $ four units

* STAGE 2
xrl2p vdd outn vss sky130_fd_pr__res_high_po w=5.64 l=8.26 $ 550 ohm, wide and long against mismatch
xrl2n vdd outp vss sky130_fd_pr__res_high_po w=5.64 l=8.26 $ 550 ohm, wide and long against mismatch
xin2p outn m1p s2p vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 ad=26.1 as=26.1 pd=180.6 ps=180.6 $ same as stage 1
xin2n outp m1n s2n vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 ad=26.1 as=26.1 pd=180.6 ps=180.6 $ same as stage 1
xtail2p s2p tail vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ 12 unit fingers, 0.6 mA
xtail2n s2n tail vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ 12 unit fingers, 0.6 mA
xrs2 s2p s2n vss sky130_fd_pr__res_high_po w=1.41 l=2.26 $ 800 ohm, DC gain against peaking
xsw2b0p c2b0p code0 s2p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with its capacitor
xsw2b0n c2b0n code0 s2n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with its capacitor
xc2b0 c2b0p c2b0n sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ unit, 0.3 pF
xsw2b1p c2b1p code1 s2p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ scaled with its capacitor
xsw2b1n c2b1n code1 s2n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ scaled with its capacitor
xc2b1 c2b1p c2b1n sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=2 $ two units
xsw2b2p c2b2p code2 s2p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 $ scaled with its capacitor
xsw2b2n c2b2n code2 s2n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 $ scaled with its capacitor
xc2b2 c2b2p c2b2n sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=4 $ four units

* WIRES
cw_m1p m1p vss 5f $ route from stage 1 to stage 2
cw_m1n m1n vss 5f $ route from stage 1 to stage 2
cw_s1p s1p vss 4f $ route to the capacitor bank
cw_s1n s1n vss 4f $ route to the capacitor bank
cw_s2p s2p vss 4f $ route to the capacitor bank
cw_s2n s2n vss 4f $ route to the capacitor bank

.ends rx_ctle
