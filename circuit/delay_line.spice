.subckt delay_line IN INB CODE4 CODE3 CODE2 CODE1 CODE0 EN OUT OUTB TAP VDD VSS

* ENABLE INVERTER
xeninvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 um: static, minimum
xeninvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 um: static, twice the NMOS

* CODED REFERENCE
* The code sets the reference resistor, so the delay grows linearly with the code.
* Each segment is shorted by a PMOS switch whose gate is its code bit; the least
* significant segments sit at the top of the string, where the switches see the
* most gate drive.
xpen RTOP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: 20 mV drop at the code-0 current; 0.18 um long, off across the string in power-down
xr0 RTOP R1 VSS sky130_fd_pr__res_high_po w=0.35 l=280
* 280 um: one unit, 260.9 kOhm
xr1 R1 R2 VSS sky130_fd_pr__res_high_po w=0.35 l=560.98
* 560.98 um: 2 units, heads included
xr2 R2 R3 VSS sky130_fd_pr__res_high_po w=0.35 l=1122.95
* 1122.95 um: 4 units, heads included
xr3 R3 R4 VSS sky130_fd_pr__res_high_po w=0.35 l=2246.88
* 2246.88 um: 8 units, heads included
xr4 R4 R5 VSS sky130_fd_pr__res_high_po w=0.35 l=4494.74
* 4494.74 um: 16 units, heads included
xrfix R5 VBN VSS sky130_fd_pr__res_high_po w=0.35 l=280
* 280 um: 1 units set the code-0 current
xsw0 RTOP CODE0 R1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: on-resistance well below one unit
xsw1 R1 CODE1 R2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: as bit 0
xsw2 R2 CODE2 R3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: as bit 0
xsw3 R3 CODE3 R4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: as bit 0
xsw4 R4 CODE4 R5 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: least gate drive, but shunts sixteen units

* BIAS
* The diode is a stack of short devices, so that it follows the short starving
* devices over the whole current range and over the corners.
xdiode0 VBN VBN VBN_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 12 in series: sets the mirror gain into the starving devices
xdiode1 VBN_1 VBN VBN_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode2 VBN_2 VBN VBN_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode3 VBN_3 VBN VBN_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode4 VBN_4 VBN VBN_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode5 VBN_5 VBN VBN_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode6 VBN_6 VBN VBN_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode7 VBN_7 VBN VBN_8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode8 VBN_8 VBN VBN_9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode9 VBN_9 VBN VBN_10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode10 VBN_10 VBN VBN_11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode11 VBN_11 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecap VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 16 um2: holds VBN against the kick of the starving gates

* POWER-DOWN PULLS
xoffbias VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 um: static, minimum
xoffx2 X2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 um: holds X2 low, its level with INB high
xdummyx1 X1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of the X2 pull, for equal loads on X1 and X2

* STARVED STAGES
* Only falls are starved. X1 falls after a rise of IN and X2 after a rise of INB, through
* equal stages, so both edges take the same starved time.
xs1p X1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.18 ad=0.203 as=0.203 pd=1.98 ps=1.98
* 0.7 um: fast rise; 0.18 um long, off across the full supply in power-down
xs1n X1 IN N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: small drop at the starving current, so the input edge hardly moves the delay
xs1st N1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: sets the code-0 delay, and 880 ps at code 31
xs2p X2 INB VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.18 ad=0.203 as=0.203 pd=1.98 ps=1.98
* as stage 1
xs2n X2 INB N2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as stage 1
xs2st N2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as stage 1

* RESTORING STAGES
* The slow starved ramps meet only these equal stages and the equal set and reset
* devices behind them, so the code moves both edges alike.
xy1n Y1 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5 um: the load that sets the starved time with the starving device
xy1p Y1 X1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: twice the NMOS; 0.18 um long, off across the full supply in power-down
xy2n Y2 X2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* as stage 1
xy2p Y2 X2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as stage 1

* TAP LATCH
* Y1 pulls QB down and Y2 pulls Q down, each for less than half a cycle. TAP follows QB,
* so the falling path takes one latch stage more, which INB takes back: it leads IN by
* one inverter.
xset QB Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: overrides the latch's 0.84 um PMOS at once
xreset Q Y2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: as the set device
xqn Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 um: minimum
xqp Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 um: twice the NMOS; 0.18 um long, Q rests low in power-down
xqbn QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 um: minimum
xqbp QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 um, 0.18 um long as xqp: set and reset fight equal devices
xtapn TAP QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* 0.7 um: TAP takes about 7 fF
xtapp TAP QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.18 ad=0.406 as=0.406 pd=3.38 ps=3.38
* 1.4 um: twice the NMOS; 0.18 um long, TAP rests low in power-down
xqdn QD Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* 0.7 um: copy of the TAP stage, so that Q and QB carry equal loads
xqdp QD Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.18 ad=0.406 as=0.406 pd=3.38 ps=3.38
* 1.4 um: as the TAP stage
xtapdn TAPD TAP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 um: minimum, drives a minimum inverter
xtapdp TAPD TAP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 um: twice the NMOS

* OUTPUT
* OUT follows TAP through four inverters, so TAP leads by four stage delays: the clamp
* path from TAP is that much longer than the release path from OUT.
xtapen TAPE TAPD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 um: minimum, drives logic only
xtapep TAPE TAPD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 um: twice the NMOS; 0.18 um long, TAPE rests low in power-down
xtapfn OUTB TAPE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 um: minimum, drives the output stage and the pulse's pass gates
xtapfp OUTB TAPE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 um: twice the NMOS
xoutn OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: REFD takes about 10 fF
xoutp OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 3 um: as fast as the NMOS at 0.18 um; 0.18 um long, OUT rests low in power-down

* WIRE ESTIMATES
cw_enb ENB VSS 1f
cw_rtop RTOP VSS 0.5f
cw_r1 R1 VSS 0.5f
cw_r2 R2 VSS 0.5f
cw_r3 R3 VSS 0.5f
cw_r4 R4 VSS 0.5f
cw_r5 R5 VSS 0.5f
cw_vbn VBN VSS 2f
cw_x1 X1 VSS 0.5f
cw_n1 N1 VSS 0.2f
cw_y1 Y1 VSS 0.5f
cw_x2 X2 VSS 0.5f
cw_n2 N2 VSS 0.2f
cw_y2 Y2 VSS 0.5f
cw_q Q VSS 0.3f
cw_qb QB VSS 0.3f
cw_tapd TAPD VSS 0.3f
cw_tape TAPE VSS 0.3f
cw_outb OUTB VSS 0.3f
cw_vbn_1 VBN_1 VSS 0.05f
cw_vbn_2 VBN_2 VSS 0.05f
cw_vbn_3 VBN_3 VSS 0.05f
cw_vbn_4 VBN_4 VSS 0.05f
cw_vbn_5 VBN_5 VSS 0.05f
cw_vbn_6 VBN_6 VSS 0.05f
cw_vbn_7 VBN_7 VSS 0.05f
cw_vbn_8 VBN_8 VSS 0.05f
cw_vbn_9 VBN_9 VSS 0.05f
cw_vbn_10 VBN_10 VSS 0.05f
cw_vbn_11 VBN_11 VSS 0.05f
.ends delay_line
