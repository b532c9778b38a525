.subckt chip VDD VSS IN OUT
xa IN OUT OUT VSS case_stage
.ends chip
