.subckt chip VDD VDDA VSS IN OUT
xa IN MID VDD VSS case_stage
xb MID OUT VDDA VDD VSS case_pair gain=2
cw MID VSS 1f
.ends chip
