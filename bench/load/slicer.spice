.subckt slicer CLK DP DN Q VDDL VSS

* STRONGARM
* 3 um: tail of a 16-slicer data bank
xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 2 um: data input pair
xinp xp DP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um: data input pair
xinn xn DN tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 um: latch
xnp sp sn xp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: latch
xnn sn sp xn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: latch
xpp sp sn VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: latch
xpn sn sp VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: output precharge
xrp sp CLK VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: output precharge
xrn sn CLK VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: input drain precharge
xrxp xp CLK VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: input drain precharge
xrxn xn CLK VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BUFFERS
* 0.84 um: minimum inverter
xbpp ip sp VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.42 um: minimum inverter
xbpn ip sp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.84 um: minimum inverter
xbnp in sn VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.42 um: minimum inverter
xbnn in sn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR LATCH
* 1 um: two in series
xl1p1 l1m ip VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: two in series
xl1p2 qb qt l1m VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.42 um: minimum
xl1n1 qb ip VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 um: minimum
xl1n2 qb qt VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1 um: two in series
xl2p1 l2m in VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: two in series
xl2p2 qt qb l2m VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.42 um: minimum
xl2n1 qt in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 um: minimum
xl2n2 qt qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.84 um: drives the retiming flip-flop
xqp Q qb VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.42 um: drives the retiming flip-flop
xqn Q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE ESTIMATES
cw_tail tail VSS 0.5f
cw_xp xp VSS 0.3f
cw_xn xn VSS 0.3f
cw_sp sp VSS 0.8f
cw_sn sn VSS 0.8f
cw_ip ip VSS 0.3f
cw_in in VSS 0.3f
cw_qb qb VSS 0.5f
cw_qt qt VSS 0.5f
cw_l1m l1m VSS 0.1f
cw_l2m l2m VSS 0.1f
.ends slicer
