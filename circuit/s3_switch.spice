.subckt s3_switch OUT LX CER ON RAILHI FW VDD VSS

* INPUT BUFFER
* 2/4 then 8/18 um: ON fans out to about 70 fF of gates
* The wide PMOS here and in xbu are 0.18 um long: both sit off across the full supply in
* power-down, where a 0.15 um PMOS leaks 36 nA/um at ff and 85 C.
xb1n ONX ON VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1p ONX ON VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2n ONI ONX VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xb2p ONI ONX VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.18 nf=2 ad=2.6 as=5.2 pd=9.6 ps=19.2

* MAIN SWITCH
* 60 um: 17 Ohm with 1.5 V of boost at tt, 24 Ohm at ss and 85 C
xmn LX G OUT VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.2 pd=33.5 ps=39.1
* 20 um: helps near the top of the swing, where the boost runs out
xmp LX GP OUT VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=11.2 ps=16.7
* 4/8 um: 25 fF on GP
xgpn GP ONI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgpp GP ONI VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* BOOT CAPACITOR
* 0.89 pF: 8x the 110 fF of the main gate, 1.6 V of boost at 1.8 V
xcb T B sky130_fd_pr__cap_mim_m3_1 w=21 l=21
* 10 um: recharges T between pulses; body on T, which rises above VDD
xmp1 VDD G T T sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.2
* 24 um: main gate up in about 30 ps
xmp2 G P T T sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=13.2 ps=19.7
* 0.5 um, 0.3 long: loses to xmnon at turn-on
xmp3 P G T T sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 3 um: starts turn-on by pulling P to the bottom plate
xmnon P ONI B VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1 um: keeps P on the bottom plate once it is lifted above VDD - Vt
xmnp P G B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 um: opens xmp2 at release once T is back under VDD + Vt
xmpu P ONI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GATE RELEASE
* 12 um each: main gate to ground in about 25 ps; the cascode keeps X below VDD - Vt
xmc G VDD X VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.2
xmd X MDG VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.2
* The release waits for OND, so the bottom plate has already pulled T back to VDD
* and xmp1 does not return the boot charge to VDD.
xmg1 MDG ONI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg2 MDG OND VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg3 MDG ONI MG VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmg4 MG OND VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* BOTTOM PLATE SEQUENCE
* The bottom plate stays on the rail that OUT sits on until the switch conducts, then
* follows OUT through xtbn/xtbp. A falling-edge pulse lifts it to VDD only after the
* main gate has risen, since xmp1 would otherwise drain the boot charge into VDD.
* At release the plate is pulled to ground at once: T and the main gate fall with it,
* which opens the switch at the end of a rising edge without waiting for xmc/xmd.
* delay chain, about 35 ps a stage
xd1n D1B ONI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1p D1B ONI VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2n OND D1B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2p OND D1B VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xd3n D2B OND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3p D2B OND VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4n ONDD D2B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4p ONDD D2B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1n RAILLO RAILHI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1p RAILLO RAILHI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hold low unless ONI and OND
xh1 HOLD ONI H1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh2 H1 OND VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh3 HOLD ONI VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xh4 HOLD OND VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* lift from OND until the plate follows OUT, falling-edge pulses only
xl1 LIFTB RAILHI L1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 L1 ONI L2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3 L2 OND L3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4 L3 BONB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl5 LIFTB RAILHI VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl6 LIFTB ONI VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl7 LIFTB OND VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl8 LIFTB BONB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* follow OUT from OND on a rising edge, from ONDD after the lift on a falling one
xk1 K OND K1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk2 K1 RAILLO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk3 K ONDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk4 K OND K2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk5 K RAILLO K2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk6 K2 ONDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ONX ends it one stage ahead of ONI
xf1 BON ONX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf2 BON K VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf3 BON ONX F1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xf4 F1 K VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xf5n BONB BON VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xf5p BONB BON VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
* 16 um (xbd) and 18 um at 0.18 um (xbu): bottom plate, and through the boot capacitor
* T and G, moved in about 25 ps
xbu B LIFTB VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.18 nf=4 ad=2.6 as=3.9 pd=11.2 ps=16.8
xbd B HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.7
* 4/8 um: bottom plate tracks OUT within 10 ps
xtbn B BON OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtbp B BONB OUT VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* FREEWHEEL
* 10/20 um: holds LX within about 0.7 V of CER with 4 mA left in the inductor
xfn LX FW CER VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.2
xfp LX FWB CER VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=11.2 ps=16.7
xfin FWB FW VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfip FWB FW VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE ESTIMATES
cwg G VSS 15f
cwt T VSS 10f
cwb B VSS 25f
cwp P VSS 2f
cwgp GP VSS 5f
cwx X VSS 2f
cwlx LX VSS 20f
cwoni ONI VSS 8f
cwonx ONX VSS 2f
cwmdg MDG VSS 3f
cwond OND VSS 2f
cwondd ONDD VSS 1f
cwk K VSS 2f
cwhold HOLD VSS 3f
cwliftb LIFTB VSS 3f
cwbon BON VSS 3f
cwbonb BONB VSS 3f
.ends s3_switch
