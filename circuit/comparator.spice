.subckt comparator OUT HOLDA HOLDB STROBE EN DEC VDDA VSS
* Devices off in power-down take 0.2 um PMOS, whose off current at ff, 1.89 V and 85 C is 400x lower than at 0.15 um.
* The hold switches use nf=2 with the hold on the shared drain (0.29 um strips, full perimeter per strip).
* Each hold is a transmission gate: its NMOS takes OUT from ground to about 0.9 V, its PMOS from about 1.1 V up.

* ENABLE
* 1.26 um: 0.2 um against leakage
xenp enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* 2 um: holds enb near ground as the hold edges couple onto it
xenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HOLD A DRIVE
* 4 um: two in series
xtap1 trapa HOLDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 um: two in series
xtap2 tra enb trapa VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 6 um: opens the NMOS switch and drives the inverter and the PMOS dummy in 30 ps
xtan1 tra HOLDA VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 1 um: only holds tra low in power-down
xtan2 tra enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 12 um: opens the 16 um PMOS switch in 30 ps
xgap ga tra VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 3 um: closes the switch well before the next edge
xgan ga tra VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* HOLD B DRIVE
* 4 um: as hold A
xtbp1 trbpb HOLDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 um: as hold A
xtbp2 trb enb trbpb VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 6 um: as hold A
xtbn1 trb HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 1 um: as hold A
xtbn2 trb enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 12 um: as hold A
xgbp gb trb VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 3 um: as hold A
xgbn gb trb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* STROBE GATE
* The NAND pull-down is kept small: it puts the tail edge about 20 ps behind the hold B gate.
* 4 um: starts the precharge within 100 ps through the drawn wiring, 0.2 um against leakage
xstp1 stn STROBE VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 um: as xstp1
xstp2 stn EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 3 um: two in series, sets the strobe delay
xstn1 stn STROBE stnm VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 3 um: two in series, sets the strobe delay
xstn2 stnm EN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 8 um: 20 ps edge on the tail and precharge gates
xckp clk stn VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 6 um: the precharge must be complete before the next holds, or the last decision stays on the input drains
xckn clk stn VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* HOLD SWITCHES AND CAPACITORS
* 16 um: 560 Ohm at 1.2 V, where the NMOS is off; wider puts OUT above 60 fF in run mode
xsa A ga OUT VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* 16 um: matches hold A
xsb B gb OUT VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* 8 um: 150 Ohm at 0.5 V; wider only adds junction to the hold where both devices are weak
xsna A tra OUT VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 8 um: matches hold A
xsnb B trb OUT VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 11 fF: the switches, dummies and input gate bring each hold to about 80 fF
xca A VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
* 11 fF: matches hold A
xcb B VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
* 8 um: half the PMOS switch, takes back its channel charge
xda A tra A VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8 um: matches hold A
xdb B trb B VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4 um: half the NMOS switch, gated by ga
xdna A ga A VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 um: matches hold A
xdnb B gb B VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.42 um: grounds the hold in power-down, so inputs and tail stack off
xza A enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 um: matches hold A
xzb B enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STRONGARM
* 12 um: fast tail edge
xtail tail clk VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 4 um2: 2.4 mV pair sigma
xina xa A tail VSS sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 4 um2: 2.4 mV pair sigma
xinb xb B tail VSS sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 8 um: 1.2 um2, since at 3 um the latch pair's offset, divided by the input gain, dominated
xna oa ob xa VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* 8 um: as xna
xnb ob oa xb VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* 10 um: 1.5 um2, as xna
xpa oa ob VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
* 10 um: as xpa
xpb ob oa VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
* 4 um: precharge of the latch and its 28 fF of wiring within the 0.8 ns that the search leaves
xra oa clk VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 um: as xra
xrb ob clk VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PRECHARGE OF THE INPUT STAGE
* The input drains are equalized rather than pulled to VDDA: the channel charge of the inputs would lift them 0.3 V above VDDA.
* Without the equalizer the drains keep the last decision and the offset shows hysteresis.
* 2 um: equalizes the input drains
xeq xa clk xb VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The tail rests near 1 V, so the inputs are off while the holds open; a floating tail couples A and B and gave several mV of offset.
* 1 um: no tail precharge in power-down
xrte VDDA EN tailen VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: tail precharge
xrt tailen stn tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BUFFERS
* The StrongARM outputs see only inverter inputs, so their load does not depend on the previous decision.
* 2 um: light equal load, 0.2 um against leakage
xbap pa oa VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.42 um: light equal load
xban pa oa VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2 um: matches the A side
xbbp pb ob VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.42 um: matches the A side
xbbn pb ob VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR LATCH
* 5.4 um: two in series
xl1p1 l1m pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=5.4 l=0.2 ad=1.566 as=1.566 pd=11.38 ps=11.38
* 5.4 um: two in series
xl1p2 n1 q l1m VDDA sky130_fd_pr__pfet_01v8 w=5.4 l=0.2 ad=1.566 as=1.566 pd=11.38 ps=11.38
* 1.5 um: sets the latch
xl1n1 n1 pb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5 um: latch feedback
xl1n2 n1 q VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 5.4 um: two in series
xl2p1 l2m pa VDDA VDDA sky130_fd_pr__pfet_01v8 w=5.4 l=0.2 ad=1.566 as=1.566 pd=11.38 ps=11.38
* 5.4 um: two in series
xl2p2 q n1 l2m VDDA sky130_fd_pr__pfet_01v8 w=5.4 l=0.2 ad=1.566 as=1.566 pd=11.38 ps=11.38
* 1.5 um: resets the latch
xl2n1 q pa VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5 um: latch feedback
xl2n2 q n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* POWER-DOWN STATE
* 1 um: resets the latch in power-down, where both of its inputs rest low and a settled
* operating point otherwise finds it at mid-rail, drawing 60 uA. It pulls q low against
* the series pull-up only until n1 rises, so nothing fights once the latch has flipped.
xpdn q enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
* 3.3 um: drives the retiming flip-flop, 0.2 um against leakage
xdcp DEC n1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.3 l=0.2 ad=0.957 as=0.957 pd=7.18 ps=7.18
* 1.2 um: drives the retiming flip-flop
xdcn DEC n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

.ends comparator
