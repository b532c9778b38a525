* C_ER reservoir
.subckt reservoir CER VSS
* eight 1.00 pF units (20.15 x 24.85 um effective at 2 fF/um2), top plate on CER
xc0 CER VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=24.7
xc1 CER VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=24.7
xc2 CER VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=24.7
xc3 CER VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=24.7
xc4 CER VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=24.7
xc5 CER VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=24.7
xc6 CER VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=24.7
xc7 CER VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=24.7
.ends reservoir
