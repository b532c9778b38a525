.subckt clamp OUT S1ON S2ON VDD VDDS VSS

* S1, PMOS TO VDD
* 45 um: 90 Ohm at tt and 107 Ohm at ss and 85 C with 0.1 V across (operating-point check)
* 0.18 um long: at 0.15 um a PMOS leaks 36 nA/um at ff and 85 C, and S1 is off in power-down
xs1 OUT G1 VDDS VDDS sky130_fd_pr__pfet_01v8 w=45 l=0.18 nf=9 ad=5.8 as=7.25 pd=21.9 ps=27.4
* three stages taper 1, 3.5, 12 to the 90 fF gate
xa1n A1 S1ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 um: minimum, the timing block drives it
xa1p A1 S1ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 um: twice the NMOS
xa2n A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5 um: 3.5x the first stage
xa2p A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 3 um: twice the NMOS; 0.18 um long, off across the full supply in power-down
xa3n G1 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 5 um: closes S1 in about 50 ps
xa3p G1 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 10 um: opens S1 in about 50 ps

* S2, NMOS TO VSS
* 11 um: S1's on-resistance at ss and 85 C, where the bottom has least margin
xs2 OUT G2 VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=2 ad=1.6 as=3.19 pd=6.08 ps=12.2
* two stages taper 1, 3.5 to the 20 fF gate
xb1n B1 S2ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 um: minimum, the timing block drives it
xb1p B1 S2ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 um: twice the NMOS; 0.18 um long, off across the full supply in power-down
xb2n G2 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5 um: 3.5x the first stage
xb2p G2 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 3 um: twice the NMOS
.ends clamp
