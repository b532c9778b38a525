* The cells of bench model
.subckt clamp OUT S1ON S2ON VDD VDDS VSS
X0 OUT g1 VDDS VDDS sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.18
.ends
