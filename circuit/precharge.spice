.subckt precharge CER EN FAST VDDA VSS

* CONTROL INVERTERS
xeninvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 um: static, minimum
xeninvp ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 um: static, twice the NMOS
xfastinvn FASTB FAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 um: minimum
xfastinvp FASTB FAST VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 um: twice the NMOS

* DIVIDER WITH REPLICA DIODES
* The diodes are copies of the follower devices at a third of their current, so
* CER settles where the divider midpoint MID sits.
xtopen TOP ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: 10 mV drop at 4 uA
xrtop TOP GN VSS sky130_fd_pr__res_high_po w=0.35 l=44.25
* 44.25 um: sets the divider current with the bottom resistor
xndiode GN GN MID VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
* 7/0.15: weak inversion at 4 uA, 0.15 for headroom
xpdiode GP GP MID MID sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
* 9/0.15: well on its source against the body effect, same drop as the NMOS diode
xrbot GP BOT VSS sky130_fd_pr__res_high_po w=0.35 l=54.48
* 54.48 um: as the top resistor, trimmed for CER at vdd/2
xboten BOT EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: 10 mV drop at 4 uA

* HOLD FOLLOWER
* The drain resistor limits the current from an empty reservoir.
xrlimit VDDA HD VSS sky130_fd_pr__res_high_po w=0.35 l=5.48
* 5.48 um: 0.25 mA at most, 70 mV at the hold current
xholdn0 HD GN CER VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
* copy of the NMOS diode
xholdn1 HD GN CER VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xholdn2 HD GN CER VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xholdp0 VSS GP CER CER sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
* copy of the PMOS diode, well on CER
xholdp1 VSS GP CER CER sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xholdp2 VSS GP CER CER sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

* FAST PULL-UP
* The switch also limits the current from an empty reservoir.
xfastsw FD FASTB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: 0.2 mA limit from CER at 0 V
xfastn FD GN CER VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
* 7 um: a third of the hold NMOS, so CER settles only 5 mV above MID

* POWER-DOWN PULLS
xoffgn GN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 um: turns the NMOS followers off
xoffgp GP EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 um: turns the PMOS followers off

* WIRE ESTIMATES
cw_enb ENB VSS 1f
cw_fastb FASTB VSS 1f
cw_top TOP VSS 0.5f
cw_gn GN VSS 3f
cw_mid MID VSS 1f
cw_gp GP VSS 3f
cw_bot BOT VSS 0.5f
cw_fd FD VSS 1f
cw_hd HD VSS 2f
.ends precharge
