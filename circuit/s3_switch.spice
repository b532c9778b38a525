.subckt s3_switch OUT LX CER ON FW VDD VSS w=24

* MAIN SWITCH
* w um, 24 by default: 57 Ohm at the rising current peak at tt, with 1.35 V of boost
xmn LX G OUT VSS sky130_fd_pr__nfet_01v8 w={w} l=0.15 nf=8 ad={0.145*w} as={0.181*w} pd={0.29*w+2.3} ps={0.36*w+2.9}

* BOOT CAPACITOR
* 13x the main gate of 1.83 fF/um, at 2 fF/um2: at 8x the share pulls T 0.35 V under
* VDD, which forward-biases the drain of xmp1 into its well on T; 13x holds more of the
* boost to the current zero
xcb T B sky130_fd_pr__cap_mim_m3_1 w={sqrt(11.9*w)-0.15} l={sqrt(11.9*w)-0.15}
* w/2.5: refills T in the 320 ps between a falling and a rising pulse, to 1.70 V; body
* on T, which rises above VDD
xmp1 VDD G T T sky130_fd_pr__pfet_01v8 w={w/2.5} l=0.15 nf=2 ad={0.058*w} as={0.116*w} pd={w/2.5+0.6} ps={w/1.25+1.2}
* w/3.5: shares T onto the gate; 0.18 um long, since it stands off the
* full supply from T to G in power-down
xmp2 G P T T sky130_fd_pr__pfet_01v8 w={w/3.5} l=0.18 nf=2 ad={0.042*w} as={0.083*w} pd={w/3.5+0.6} ps={w/1.75+1.2}
* 0.5 um, 0.3 long: holds xmp2 off between pulses while T stands above VDD
xmp3 P G T T sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2 um: pulls P to the bottom plate at the start of the pulse, as ONB lets go of X
xmnon P ON B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.5 um, 0.3 long: keeps P on the plate above VDD - Vt, and loses to xmpu at release
xmnp P G B VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2 um: opens xmp2 at release once the plate has pulled T under VDD + Vt
xmpu P ON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GATE DRIVE
* X stands at VDD through the pulse and takes G to VDD - Vt through the cascode while T
* shares onto it, so part of the gate charge comes from VDD directly; the cascode then
* sees at most the boost. At release X falls one stage after ON, once xmpu has isolated T.
* w/5: cascode of the gate pull-down
xmc G VDD X VSS sky130_fd_pr__nfet_01v8 w={w/5} l=0.15 ad={0.058*w} as={0.058*w} pd={w/2.5+0.6} ps={w/2.5+0.6}
* w/7: G down in about 30 ps
xxn X ONB VSS VSS sky130_fd_pr__nfet_01v8 w={w/7} l=0.15 ad={0.041*w} as={0.041*w} pd={w/3.5+0.6} ps={w/3.5+0.6}
* w/10 at 0.18 um: off across the supply in power-down
xxp X ONB VDD VDD sky130_fd_pr__pfet_01v8 w={w/10} l=0.18 ad={0.029*w} as={0.029*w} pd={w/5+0.6} ps={w/5+0.6}

* BOTTOM PLATE SEQUENCE
* The plate rests at ground and follows OUT through xtb and xtp once HOLD lets it go,
* after the shared gate is up; on a falling edge that first lifts the plate to OUT.
* At release xbd pulls the plate to ground, which takes G below OUT and opens the switch.
* 1/2 um: lets go of X
xon1n ONB ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon1p ONB ON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hold low once ON and X: the plate stays on ground until the gate is up, and returns
* to it one stage after ON falls
* 1.5/1.5 um: drives the plate switches
xh1 HOLD X H1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xh2 H1 ON VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xh3 HOLD ON VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xh4 HOLD X VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* w/7: pulls the plate to ground at release in about 20 ps
xbd B HOLD VSS VSS sky130_fd_pr__nfet_01v8 w={w/7} l=0.15 ad={0.041*w} as={0.041*w} pd={w/3.5+0.6} ps={w/3.5+0.6}
* w/7: plate follows OUT below VDD - Vt; gate on X, not on G, so that it lets go of OUT
* as xbd pulls the plate down at release, instead of feeding it from OUT
xtb B X OUT VSS sky130_fd_pr__nfet_01v8 w={w/7} l=0.15 ad={0.041*w} as={0.041*w} pd={w/3.5+0.6} ps={w/3.5+0.6}
* w/3.5: lifts the plate to OUT at the start of a falling edge in about 30 ps
xtp B HOLD OUT VDD sky130_fd_pr__pfet_01v8 w={w/3.5} l=0.15 ad={0.042*w} as={0.042*w} pd={w/1.75+0.6} ps={w/1.75+0.6}

* FREEWHEEL
* 10/20 um: holds LX within about 0.7 V of CER with 4 mA left in the inductor
xfn LX FW CER VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.2
xfp LX FWB CER VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=11.2 ps=16.7
xfin FWB FW VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfip FWB FW VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends s3_switch
