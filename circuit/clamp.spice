.subckt clamp OUT S1ON S2ON VDD VDDS VSS

* S1, PMOS TO VDD
* 60 um: 80 Ohm at ss and 85 C with 0.1 V across; at 45 um the top missed 0.95 Vdd at both
* ss corners, since S1 alone finishes the edge there
* 0.18 um long: at 0.15 um a PMOS leaks 36 nA/um at ff and 85 C, and S1 is off in power-down
xs1 OUT G1 VDDS VDDS sky130_fd_pr__pfet_01v8 w=60 l=0.18 nf=12 ad=8.7 as=8.7 pd=32.9 ps=32.9
* three stages taper 1, 3.5, 15 to the 120 fF gate
xa1n A1 S1ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5 um: closes S1 sooner into the 4 fF of drawn A1 wiring; balances C_ER at ss and 85 C
xa1p A1 S1ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 um: opens S1 before S3 conducts on the falling edge
xa2n A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5 um: 3.5x the first stage
xa2p A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 3 um: twice the NMOS; 0.18 um long, off across the full supply in power-down
xa3n G1 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98
* 6.7 um: closes S1 in about 50 ps
xa3p G1 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=13.35 l=0.15 ad=3.872 as=3.872 pd=27.28 ps=27.28
* 13.35 um: opens S1 in about 50 ps

* S2, NMOS TO VSS
* 20 um: 50 Ohm at ss and 85 C, where the falling resonance is weakest; at 11 um the bottom
* missed 0.05 Vdd there once S2 closed late enough to balance C_ER
xs2 OUT G2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
* two stages taper 1, 3.5 to the 37 fF gate
xb1n B1 S2ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 um: minimum, the timing block drives it
xb1p B1 S2ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 um: twice the NMOS; 0.18 um long, off across the full supply in power-down
xb2n G2 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
* 2.7 um: opens S2 as S3 starts to conduct
xb2p G2 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
* 5.5 um: twice the NMOS
.ends clamp
