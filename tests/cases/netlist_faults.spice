.subckt case_faults A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 ps=2.58
x1 A Y VDD VSS case_inverter m=2
.ends case_faults
