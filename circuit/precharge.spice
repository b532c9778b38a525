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
* CER settles where the divider midpoint MID sits. The two diodes take about 1.4 V
* between them and do not track over the corners, so MID alone strayed from -4 % to +4 %
* of VDDA/2; the servo below holds it at a resistive VDDA/2.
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
xholdp0 LD GP CER CER sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
* copy of the PMOS diode, well on CER
xholdp1 LD GP CER CER sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xholdp2 LD GP CER CER sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
* The PMOS drains get a resistor as the NMOS drains do, so both followers stand near the
* drain voltage of their diodes: without it CER sat 22 mV under MID at ff_hot.
xrlimitp LD VSS VSS sky130_fd_pr__res_high_po w=0.35 l=10
* 10 um: 11 kOhm, 0.15 V at the hold current of tt

* FAST PULL-UP
* The switch also limits the current from an empty reservoir.
xfastsw FD FASTB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: 0.2 mA limit from CER at 0 V
xfastn FD GN CER VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
* 7 um: a third of the hold NMOS, so CER settles only 5 mV above MID

* MIDPOINT SERVO
* A transconductor compares MID with VREF and sets the current of a PMOS into MID
* against a fixed NMOS sink, so it can pull MID down by about 50 mV at most. CONTROL
* rests at VDDA in power-down, where the injection is off, so at a wake MID starts low
* and never high.
* The divider is switched at its top and falls to ground in power-down: switched at its
* bottom it charged to VDDA through 1 MOhm, and the powerdown bench read 0.8 uA more at
* ff_hot 20 ns after the entry.
xrefen REFTOP ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um: about 2 kOhm, which the lower resistor's extra 2 um balances; 0.18 um long, off
* across the full supply in power-down
xrref1 REFTOP VREF VSS sky130_fd_pr__res_high_po w=0.35 l=1000
* 1000 um: 1 MOhm, 0.9 uA in the reference divider
xrref2 VREF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1002
* 1002 um: the upper resistor and the switch
xbiasen BIASTOP ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: a few mV at 0.9 uA; 0.18 um long, off across the full supply in power-down
xrbias BIASTOP BIAS VSS sky130_fd_pr__res_high_po w=0.35 l=1300
* 1300 um: 1.3 MOhm, 0.9 uA of bias
xbias BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/1 um: long, so that the tail and the sink copy it at their own drain voltages
xbiasoff BIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 um: holds the mirrors off in power-down
xtail TAIL BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/1 um: twice the bias
xinmid MIRROR MID TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/1 um: about 20 fF on MID
xinref CONTROL VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/1 um: matches the MID input
xmirror MIRROR MIRROR VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.5 um: the injection device at half its width
xmirrorout CONTROL MIRROR VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.5 um: as xmirror
xcontroloff CONTROL EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 um: CONTROL at VDDA in power-down
xcomp CONTROL VDDA sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 5x5 um: about 50 fF; at 2.5x2.5 um CER overshot by 4 % at the wake at tt
xinject MID CONTROL VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.5 um: twice the load, so it matches the sink with CONTROL near MIRROR
xsink MID BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/1 um: twice the bias, so the servo pulls MID down by about 50 mV at most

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
cw_ld LD VSS 2f
cw_vref VREF VSS 1f
cw_reftop REFTOP VSS 0.5f
cw_biastop BIASTOP VSS 0.5f
cw_bias BIAS VSS 1f
cw_tail TAIL VSS 0.5f
cw_mirror MIRROR VSS 0.5f
cw_control CONTROL VSS 1f
.ends precharge
