.subckt rx_bias pd nbias_ctle nbias_la iref vcm vdd vss

* POWER-DOWN
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter
xoffp pgate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the mirror off
xoffn ngate pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the core off
xoffc nbias_ctle pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ defined tail gate when off
xoffl nbias_la pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ defined tail gate when off
xoffa agate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the iref mirror off

* CONSTANT-GM CORE
xn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit, 25 uA at the unit density
xn2 pgate ngate src vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ K = 4
xrs src vss vss sky130_fd_pr__res_high_po w=1 l=11.5 $ sets gm of the unit device
xp1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 25 uA, long for mirror accuracy
xp2 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 25 uA, long for mirror accuracy

* START-UP
xsu1 kick pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, so the release device overrides it
xsu2 kick ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt, overrides the pull-up once running
xsu3 pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the mirror on while the core is off
xsu4 kick pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no kick in power-down

* TAIL BIAS OUTPUTS
xpc nbias_ctle pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ twice the core, 50 uA
xnc nbias_ctle nbias_ctle vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit tail device
xpl nbias_la pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ twice the core, 50 uA
xnl nbias_la nbias_la vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit tail device

* DIVIDER
xdiv top pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the divider in power-down
xr8 top t7 vss sky130_fd_pr__res_high_po w=0.5 l=66 $ unit of the ladder
xr7 t7 t6 vss sky130_fd_pr__res_high_po w=0.5 l=66 $ unit of the ladder
xr6 t6 vcm vss sky130_fd_pr__res_high_po w=0.5 l=66 $ unit of the ladder
xr5 vcm half vss sky130_fd_pr__res_high_po w=0.5 l=66 $ unit of the ladder
xr4 half t3 vss sky130_fd_pr__res_high_po w=0.5 l=66 $ unit of the ladder
xr3 t3 t2 vss sky130_fd_pr__res_high_po w=0.5 l=66 $ unit of the ladder
xr2 t2 t1 vss sky130_fd_pr__res_high_po w=0.5 l=66 $ unit of the ladder
xr1 t1 vss vss sky130_fd_pr__res_high_po w=0.5 l=66 $ unit of the ladder
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4 $ 3.2 pF against coupled noise on the tap
xchalf half vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ filters the amplifier reference

* VDD/R REFERENCE
xat atail ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 uA from the core
xaa amid vr atail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt for headroom at VDD/2
xab agate half atail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt for headroom at VDD/2
xma amid amid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
xmb agate amid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
xcc agate vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2 $ dominant pole of the loop
xpr vr agate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ drives VDD/2 across the resistor
xrr vr vss vss sky130_fd_pr__res_high_po w=0.5 l=66 $ ladder unit, sets iref
xpo iref agate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the resistor current, about 10 uA at tt
.ends rx_bias
