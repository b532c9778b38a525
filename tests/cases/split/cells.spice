.subckt case_stage A Y VDD VSS
r1 A Y 1k
.ends case_stage

.subckt case_pair A Y VDDA VDDS VSS gain=1
r1 A Y 1k
.ends case_pair
