.subckt delay_line IN INB CODE4 CODE3 CODE2 CODE1 CODE0 EN OUT OUTB TAP VDD VSS

* ENABLE INVERTER
xeninvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 um: static, minimum
xeninvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 um: static, twice the NMOS

* CODE GATES
* Each switch takes its gate through a resistor, so that it turns slowly enough for its
* channel charge to leave through the string instead of lifting the top nodes above VDD.
xrgate0 CODE0 CODEG0 VSS sky130_fd_pr__res_high_po w=0.35 l=49.29
* 49.29 um: 50 kOhm, about 0.2 ns with the switch gate
xrgate1 CODE1 CODEG1 VSS sky130_fd_pr__res_high_po w=0.35 l=49.29
xrgate2 CODE2 CODEG2 VSS sky130_fd_pr__res_high_po w=0.35 l=49.29
xrgate3 CODE3 CODEG3 VSS sky130_fd_pr__res_high_po w=0.35 l=49.29
xrgate4 CODE4 CODEG4 VSS sky130_fd_pr__res_high_po w=0.35 l=49.29

* CODED REFERENCE
* The code sets the reference resistor, so the delay grows with the code. The string is
* 0.7 MOhm at code 31 into an eightfold diode stack, so it comes within a step of its new
* current about 15 ns after a code step. Each segment is shorted by a PMOS switch whose gate
* is its code bit. The least significant segments sit at the top of the string, where the
* switches see the most gate drive; bit 4 at the bottom sits about 0.1 V above VBN.
xpen RTOP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8 um: under 10 mV at the code-0 current; 0.18 um long, off across the string in power-down
* Every segment is made of equal units, since the kit's model puts each resistor's substrate
* capacitance at its two ends: units spread it along the string and keep the weights exact.
xr0 RTOP R1 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
* 19.58 um: one step, 20.4 kOhm at tt
xr1_1 R1 R1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=19.07
* 19.07 um: 0.975 of a step, which evens the first steps on the steep end of the curve
xr1_2 R1_1 R2 VSS sky130_fd_pr__res_high_po w=0.35 l=19.07
xr2_1 R2 R2_1 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
* 4 steps of 19.58 um
xr2_2 R2_1 R2_2 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr2_3 R2_2 R2_3 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr2_4 R2_3 R3 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr3_1 R3 R3_1 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
* 8 steps of 19.58 um
xr3_2 R3_1 R3_2 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr3_3 R3_2 R3_3 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr3_4 R3_3 R3_4 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr3_5 R3_4 R3_5 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr3_6 R3_5 R3_6 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr3_7 R3_6 R3_7 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr3_8 R3_7 R4 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr4_1 R4 R4_1 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
* 16 steps of 19.58 um
xr4_2 R4_1 R4_2 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr4_3 R4_2 R4_3 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr4_4 R4_3 R4_4 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr4_5 R4_4 R4_5 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr4_6 R4_5 R4_6 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr4_7 R4_6 R4_7 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr4_8 R4_7 R4_8 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr4_9 R4_8 R4_9 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr4_10 R4_9 R4_10 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr4_11 R4_10 R4_11 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr4_12 R4_11 R4_12 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr4_13 R4_12 R4_13 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr4_14 R4_13 R4_14 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr4_15 R4_14 R4_15 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xr4_16 R4_15 R5 VSS sky130_fd_pr__res_high_po w=0.35 l=19.58
xrfix R5 VBN VSS sky130_fd_pr__res_high_po w=0.35 l=44.69
* 44.69 um: sets the code-0 delay with the switches in series
xsw0 RTOP CODEG0 R1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5 um: 2.1 kOhm at tt, a tenth of a step, since R1 stays near VDD
xsw1 R1 CODEG1 R2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* as bit 0
xsw2 R2 CODEG2 R3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* as bit 0, since R3 stays above 1.25 V while it conducts
xsw3 R3 CODEG3 R4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: 0.6 step at code 7 at ss_cold; a wider one loads R3 and R4, the slowest nodes
xsw4 R4 CODEG4 R5 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 2.5 um: one step at code 15 at ss_cold, near 1 V, where an NMOS is off by its body effect

* BIAS
* The diode is a stack of short devices, so that it follows the short starving
* devices over the whole current range and over the corners. Each position holds eight
* devices in parallel for the string's current.
* VBN has no decap: the stack's gates hold it against the starving gates' kick, and a
* decap would slow the bias after a code step.
xdiode0_1 VBN VBN VBN_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 12 in series, eight wide: sets the mirror gain into the starving devices
xdiode0_2 VBN VBN VBN_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode0_3 VBN VBN VBN_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode0_4 VBN VBN VBN_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode0_5 VBN VBN VBN_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode0_6 VBN VBN VBN_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode0_7 VBN VBN VBN_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode0_8 VBN VBN VBN_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode1_1 VBN_1 VBN VBN_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode1_2 VBN_1 VBN VBN_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode1_3 VBN_1 VBN VBN_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode1_4 VBN_1 VBN VBN_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode1_5 VBN_1 VBN VBN_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode1_6 VBN_1 VBN VBN_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode1_7 VBN_1 VBN VBN_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode1_8 VBN_1 VBN VBN_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode2_1 VBN_2 VBN VBN_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode2_2 VBN_2 VBN VBN_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode2_3 VBN_2 VBN VBN_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode2_4 VBN_2 VBN VBN_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode2_5 VBN_2 VBN VBN_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode2_6 VBN_2 VBN VBN_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode2_7 VBN_2 VBN VBN_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode2_8 VBN_2 VBN VBN_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode3_1 VBN_3 VBN VBN_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode3_2 VBN_3 VBN VBN_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode3_3 VBN_3 VBN VBN_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode3_4 VBN_3 VBN VBN_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode3_5 VBN_3 VBN VBN_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode3_6 VBN_3 VBN VBN_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode3_7 VBN_3 VBN VBN_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode3_8 VBN_3 VBN VBN_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode4_1 VBN_4 VBN VBN_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode4_2 VBN_4 VBN VBN_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode4_3 VBN_4 VBN VBN_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode4_4 VBN_4 VBN VBN_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode4_5 VBN_4 VBN VBN_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode4_6 VBN_4 VBN VBN_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode4_7 VBN_4 VBN VBN_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode4_8 VBN_4 VBN VBN_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode5_1 VBN_5 VBN VBN_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode5_2 VBN_5 VBN VBN_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode5_3 VBN_5 VBN VBN_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode5_4 VBN_5 VBN VBN_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode5_5 VBN_5 VBN VBN_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode5_6 VBN_5 VBN VBN_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode5_7 VBN_5 VBN VBN_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode5_8 VBN_5 VBN VBN_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode6_1 VBN_6 VBN VBN_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode6_2 VBN_6 VBN VBN_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode6_3 VBN_6 VBN VBN_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode6_4 VBN_6 VBN VBN_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode6_5 VBN_6 VBN VBN_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode6_6 VBN_6 VBN VBN_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode6_7 VBN_6 VBN VBN_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode6_8 VBN_6 VBN VBN_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode7_1 VBN_7 VBN VBN_8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode7_2 VBN_7 VBN VBN_8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode7_3 VBN_7 VBN VBN_8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode7_4 VBN_7 VBN VBN_8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode7_5 VBN_7 VBN VBN_8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode7_6 VBN_7 VBN VBN_8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode7_7 VBN_7 VBN VBN_8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode7_8 VBN_7 VBN VBN_8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode8_1 VBN_8 VBN VBN_9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode8_2 VBN_8 VBN VBN_9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode8_3 VBN_8 VBN VBN_9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode8_4 VBN_8 VBN VBN_9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode8_5 VBN_8 VBN VBN_9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode8_6 VBN_8 VBN VBN_9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode8_7 VBN_8 VBN VBN_9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode8_8 VBN_8 VBN VBN_9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode9_1 VBN_9 VBN VBN_10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode9_2 VBN_9 VBN VBN_10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode9_3 VBN_9 VBN VBN_10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode9_4 VBN_9 VBN VBN_10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode9_5 VBN_9 VBN VBN_10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode9_6 VBN_9 VBN VBN_10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode9_7 VBN_9 VBN VBN_10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode9_8 VBN_9 VBN VBN_10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode10_1 VBN_10 VBN VBN_11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode10_2 VBN_10 VBN VBN_11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode10_3 VBN_10 VBN VBN_11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode10_4 VBN_10 VBN VBN_11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode10_5 VBN_10 VBN VBN_11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode10_6 VBN_10 VBN VBN_11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode10_7 VBN_10 VBN VBN_11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode10_8 VBN_10 VBN VBN_11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode11_1 VBN_11 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode11_2 VBN_11 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode11_3 VBN_11 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode11_4 VBN_11 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode11_5 VBN_11 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode11_6 VBN_11 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode11_7 VBN_11 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode11_8 VBN_11 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
* 1 um: sets the code-0 delay, and 866 ps at code 31 at tt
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
cw_r1_1 R1_1 VSS 0.1f
cw_r2_1 R2_1 VSS 0.1f
cw_r2_2 R2_2 VSS 0.1f
cw_r2_3 R2_3 VSS 0.1f
cw_r3_1 R3_1 VSS 0.1f
cw_r3_2 R3_2 VSS 0.1f
cw_r3_3 R3_3 VSS 0.1f
cw_r3_4 R3_4 VSS 0.1f
cw_r3_5 R3_5 VSS 0.1f
cw_r3_6 R3_6 VSS 0.1f
cw_r3_7 R3_7 VSS 0.1f
cw_r4_1 R4_1 VSS 0.1f
cw_r4_2 R4_2 VSS 0.1f
cw_r4_3 R4_3 VSS 0.1f
cw_r4_4 R4_4 VSS 0.1f
cw_r4_5 R4_5 VSS 0.1f
cw_r4_6 R4_6 VSS 0.1f
cw_r4_7 R4_7 VSS 0.1f
cw_r4_8 R4_8 VSS 0.1f
cw_r4_9 R4_9 VSS 0.1f
cw_r4_10 R4_10 VSS 0.1f
cw_r4_11 R4_11 VSS 0.1f
cw_r4_12 R4_12 VSS 0.1f
cw_r4_13 R4_13 VSS 0.1f
cw_r4_14 R4_14 VSS 0.1f
cw_r4_15 R4_15 VSS 0.1f
cw_codeg0 CODEG0 VSS 0.3f
cw_codeg1 CODEG1 VSS 0.3f
cw_codeg2 CODEG2 VSS 0.3f
cw_codeg3 CODEG3 VSS 0.3f
cw_codeg4 CODEG4 VSS 0.3f
cw_vbn VBN VSS 3f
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
cw_vbn_1 VBN_1 VSS 0.4f
cw_vbn_2 VBN_2 VSS 0.4f
cw_vbn_3 VBN_3 VSS 0.4f
cw_vbn_4 VBN_4 VSS 0.4f
cw_vbn_5 VBN_5 VSS 0.4f
cw_vbn_6 VBN_6 VSS 0.4f
cw_vbn_7 VBN_7 VSS 0.4f
cw_vbn_8 VBN_8 VSS 0.4f
cw_vbn_9 VBN_9 VSS 0.4f
cw_vbn_10 VBN_10 VSS 0.4f
cw_vbn_11 VBN_11 VSS 0.4f
.ends delay_line
