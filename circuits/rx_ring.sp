.subckt rx_ring gate_n ck nstv pd vdd vss

* ENABLE
xenp en pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic unit
xenn en pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic unit

* NAND X1
xp1g x1 gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 $ fast unstarved pull-up
xp1x x1 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 $ fast unstarved pull-up
xn1g x1 gate_n s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6 $ top of the stack, six units for a quick release through the drawn x1 wiring
xn1x s1 x3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6 $ two in series, so as many units

* STAGE 2
xpr2 r2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 $ unstarved reset, done within the fast half
xnw2 r2 x1 w2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 $ switch, wide to keep the starving unit saturated at the top code
xne2 w2 en s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 $ opens the ramp in power-down, same as the switch
xns2 s2 nstv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ starving units, mirror the DAC output diode 1:1
xpk2 r2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds r2 high in power-down
xnk2 r2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tied off, matches stage 3
xcn2 vss r2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ timing capacitor, one unit, as the drawn ramp node carries about two more in wiring
xpa2 y2 r2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ reads the ramp, low Vt keeps the read short at ss_cold
xna2 y2 r2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 $ reads the ramp, low Vt keeps the read short at ss_cold
xpb2 x2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 $ squares the edge
xnb2 x2 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 $ squares the edge

* STAGE 3
xpr3 r3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 $ unstarved reset, done within the fast half
xnw3 r3 x2 w3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 $ switch, wide to keep the starving unit saturated at the top code
xne3 w3 vdd s3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 $ tied on, matches stage 2
xns3 s3 nstv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ starving units, mirror the DAC output diode 1:1
xpk3 r3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tied off, matches stage 2
xnk3 r3 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds r3 low in power-down, so no reader floats
xcn3 vss r3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ timing capacitor, one unit, as the drawn ramp node carries about two more in wiring
xpa3 y3 r3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ reads the ramp, low Vt keeps the read short at ss_cold
xna3 y3 r3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 $ reads the ramp, low Vt keeps the read short at ss_cold
xpb3 x3 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ drives the NAND
xnb3 x3 y3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 $ drives the NAND

* CK BUFFER
* One inverter, so ck rises one gate after x1 falls. Three inverters skewed for the rising edge
* took 169 ps from gate_n at tt, and the release is on this path.
xbp ck x1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ drives the route to the sampler and demux, about 50 fF, up on the sampling edge
xbn ck x1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6 $ falling edge, within the low half
.ends rx_ring
