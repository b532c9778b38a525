.subckt clamp OUT S1ON S2ON VDD VDDS VSS

* S1, PMOS TO VDD
* 54 um: about 40 Ohm at the top by hand estimate (2.5x the NMOS 760 Ohm um, 0.18 um long)
* 0.18 um long: at 0.15 um a PMOS leaks 36 nA/um at ff and 85 C, and S1 is off in power-down
xs1 OUT G1 VDDS VDDS sky130_fd_pr__pfet_01v8 w=54 l=0.18 nf=9 ad=7 as=8.7 pd=26.3 ps=32.9
* three stages taper 1, 3, 9 to the 120 fF gate
xa1n A1 S1ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
xa1p A1 S1ON VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
xa2n A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2p A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa3n G1 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xa3p G1 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* S2, NMOS TO VSS
* 20 um: about 40 Ohm at the bottom, pulls OUT under 0.05 Vdd in 60 ps
xs2 OUT G2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.5 pd=23.2 ps=29
* two stages taper 1, 5 to the 40 fF gate
xb1n B1 S2ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1p B1 S2ON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n G2 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb2p G2 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* WIRE ESTIMATES
cwg1 G1 VSS 10f
cwg2 G2 VSS 8f
cwa A1 VSS 1f
cwa2 A2 VSS 2f
cwb B1 VSS 1f
.ends clamp
