* The cells of bench model
.subckt comparator OUT HOLDA HOLDB STROBE EN DEC VDDA VSS
X0 a tra OUT VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
X1 xa a tail VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
X2 xb b tail VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
X3 oa ob xa VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
X4 ob oa xb VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
.ends
.subckt clamp OUT S1ON S2ON VDD VDDS VSS
X0 OUT g1 VDDS VDDS sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.18
.ends
