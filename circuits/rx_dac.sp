.subckt rx_dac code0 code1 code2 code3 code4 code5 code6 iref nstv nstt pd pdt pdr vdd vss

* POWER-DOWN
xenp en pdr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic unit
xenn en pdr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic unit
xoffg iref pdr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror gates low when off
xoffa pa en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfet mirror off
xoffb nb pdr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet mirror off
xoffc pc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfet mirror off
xoffn nstv pdr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starving nfets off
xofft nstt pdr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracking ring's starving nfets off
xoffbn bn pdr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode bias off
xoffbp bp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode bias off

* CODE INVERTERS FOR THE PFET SWITCHES
xi4p code4n code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic unit
xi4n code4n code4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic unit
xi6p code6n code6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic unit
xi6n code6n code6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic unit

* CASCODE BIASES
xbps bp iref tbp vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5 $ five reference units, the current of both cascode biases
xbpw tbp en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=5 mult=5 $ one switch a unit
xbp bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long diode, sets the pfet unit drains about 0.3 V below vdd
xbns bn bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the bias current to the nfet side
xbn bn bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long diode, sets the nfet unit drains about 0.3 V above vss

* REFERENCE
* Every unit has its own switch and cascode, so the on and off units of a gain stage see the
* same drain voltage at any current and the 16-code carries come out exact.
xref dref iref sref vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=50 mult=50 $ sets the code-0 current, placing 625 MHz of the drawn ring within codes 16 to 119 at every corner; L = 8 um, as every nfet gain unit, for the carries' matching
xrefw sref en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=50 mult=50 $ one switch a unit
xrefc iref bn dref vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=50 mult=50 $ one cascode a unit, so every unit sees the same drain voltage

* MANTISSA, CODE0 TO CODE3
xm dm iref sm vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=88 mult=88 $ offset of 88 LSB, so a carry into code4 is 104/88 = 13/11
xmw sm en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=88 mult=88 $ one switch a unit
xmc pa bn dm vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=88 mult=88 $ one cascode a unit
xm0 dm0 iref sm0 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LSB
xm0w sm0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one switch a unit
xm0c pa bn dm0 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one cascode a unit
xm1 dm1 iref sm1 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ binary weight
xm1w sm1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2 $ one switch a unit
xm1c pa bn dm1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ one cascode a unit
xm2 dm2 iref sm2 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ binary weight
xm2w sm2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4 $ one switch a unit
xm2c pa bn dm2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ one cascode a unit
xm3 dm3 iref sm3 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ binary weight
xm3w sm3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8 $ one switch a unit
xm3c pa bn dm3 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ one cascode a unit

* CODE4, GAIN 13/11
xad dad pa sad vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=11 mult=11 $ diode
xadw sad pdr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=11 mult=11 $ one switch a unit
xadc pa bp dad vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=11 mult=11 $ one cascode a unit
xao dao pa sao vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=11 mult=11 $ gain one
xaow sao pdr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=11 mult=11 $ one switch a unit
xaoc nb bp dao vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=11 mult=11 $ one cascode a unit
xax dax pa sax vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ two more units with code4
xaxw sax code4n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ one switch a unit
xaxc nb bp dax vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ one cascode a unit

* CODE5, GAIN 67/48 FOR (13/11)^2
xbd dbd nb sbd vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=48 mult=48 $ diode
xbdw sbd en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=48 mult=48 $ one switch a unit
xbdc nb bn dbd vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=48 mult=48 $ one cascode a unit
xbo dbo nb sbo vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=48 mult=48 $ gain one
xbow sbo en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=48 mult=48 $ one switch a unit
xboc pc bn dbo vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=48 mult=48 $ one cascode a unit
xbx dbx nb sbx vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=19 mult=19 $ 19 more units with code5
xbxw sbx code5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=19 mult=19 $ one switch a unit
xbxc pc bn dbx vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=19 mult=19 $ one cascode a unit

* CODE6, GAIN 39/20 FOR (13/11)^4
xcd dcd pc scd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 mult=20 $ diode
xcdw scd pdr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20 $ one switch a unit
xcdc pc bp dcd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20 $ one cascode a unit
xco dco pc sco vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 mult=20 $ gain one
xcow sco pdr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20 $ one switch a unit
xcoc nstv bp dco vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20 $ one cascode a unit
xcx dcx pc scx vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=19 mult=19 $ 19 more units with code6
xcxw scx code6n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=19 mult=19 $ one switch a unit
xcxc nstv bp dcx vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=19 mult=19 $ one cascode a unit
xto dto pc sto vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 mult=20 $ copy for the tracking ring, so the two rings do not pull each other
xtow sto pdr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20 $ one switch a unit
xtoc nstt bp dto vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20 $ one cascode a unit
xtx dtx pc stx vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=19 mult=19 $ 19 more units with code6
xtxw stx code6n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=19 mult=19 $ one switch a unit
xtxc nstt bp dtx vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=19 mult=19 $ one cascode a unit

* OUTPUT DIODE
* pd opens the nstv diode in IDLE, so the output has no sink and its pfets pull nstv up to vdd with
* no current while the gated ring and replica are off. The nstt diode carries the same switch, driven
* from the tracking ring's own enable, because the drop of the switch alone moved nstv 2.4 mV above
* nstt at code 119 at ss_cold. Each switch and its inverter sit beside their diode, so neither
* enable needs a new route through a ring's band.
xevp env pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic unit
xevn env pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic unit
xndw nstv env dnd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ two units for each diode unit
xoffd dnd pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the diode's drain when nstv is pulled low
xnd dnd nstv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ same as one ring stage, so each stage carries the DAC current
xcn vss nstv vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4 $ holds nstv against the ring's kickback
xetp ent pdt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic unit
xetn ent pdt vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic unit
xtdw nstt ent dtd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ same as the nstv switch
xofftd dtd pdt vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the nstv hold
xtd dtd nstt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ tracking ring's diode, same as nstv
xtc vss nstt vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4 $ holds nstt against the tracking ring's kickback
.ends rx_dac
