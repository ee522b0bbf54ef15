.subckt rx_replica d dly nstv pd vdd vss

* ENABLE
xenp en pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic unit
xenn en pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic unit

* STAGE 2
* The replica leaves out the ring's NAND and the squaring inverter of stage 3. Its ramps carry
* six starving units against the ring's four and 1 and 0.8 timing units against the ring's 1,
* on top of the same drawn wiring, so the gate pulse lasts about 0.45 UI. Stage 2
* times the pulse after a rising d and stage 3 the pulse after a falling one. The logic
* left out grows at the slow corners as the gate's own delay does, which a capacitance trim
* alone would not. A pulse below UI/2 releases an on-frequency ring a half period after gate_n
* falls, so the gate's delay on the release edge stays out of the sampling phase.
xpr2 r2 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 $ unstarved reset from d, no NAND ahead of it
xnw2 r2 d w2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 $ switch, wide to keep the starving unit saturated at the top code
xne2 w2 en s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 $ opens the ramp in power-down, same as the switch
xns2 s2 nstv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 $ starving units, 6:4 to the DAC output diode, so the ramp is shorter than the ring's
xpk2 r2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds r2 high in power-down
xnk2 r2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tied off, matches stage 3
xcn2 vss r2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ timing capacitor, one unit, sets the pulse after a rising d
xpa2 y2 r2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ reads the ramp, low Vt keeps the read short at ss_cold
xna2 y2 r2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 $ reads the ramp, low Vt keeps the read short at ss_cold
xpb2 x2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 $ squares the edge
xnb2 x2 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 $ squares the edge

* STAGE 3
xpr3 r3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 $ unstarved reset, done within the fast half
xnw3 r3 x2 w3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 $ switch, wide to keep the starving unit saturated at the top code
xne3 w3 vdd s3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 $ tied on, matches stage 2
xns3 s3 nstv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 $ starving units, 6:4 to the DAC output diode, so the ramp is shorter than the ring's
xpk3 r3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tied off, matches stage 2
xnk3 r3 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds r3 low in power-down, so no reader floats
xcn3 vss r3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ timing capacitor, 0.8 unit, sets the pulse after a falling d
xpa3 dly r3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ reads the ramp and drives dly, no squaring inverter
xna3 dly r3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3 $ reads the ramp and drives dly, no squaring inverter
.ends rx_replica
