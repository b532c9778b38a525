.subckt timing_inv A Y VDD VSS wn=1 wp=2 l=0.15 lp=0.15
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends timing_inv

.subckt timing_nand2 A B Y VDD VSS wn=0.42 wp=0.84
xn1 Y A M VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 M B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends timing_nand2

.subckt timing_nand3 A B C Y VDD VSS wn=3 wp=2
xn1 Y A M1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 M1 B M2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn3 M2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends timing_nand3

.subckt timing_nor2 A B Y VDD VSS wn=0.42 wp=0.84 lp=0.15
xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 Y A M VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 M B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends timing_nor2

.subckt timing_nor3 A B C Y VDD VSS wn=0.42 wp=0.84
xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn3 Y C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 Y A M1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 M1 B M2 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp3 M2 C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends timing_nor3

* Y = not(E or ((A or B) and S)): NOR3 of A, B and E while S is high; S low forces Y high.
* B sits next to Y: with A there, the node between the two stood 0.25 V above VDD each
* time B rose while A was off.
.subckt timing_clamp_rise A B S E Y VDD VSS wn=0.42 wp=3
xpe M1 E VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpa M2 A M1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B M2 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xps Y S M1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xne Y E VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xna Y A M3 VSS sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
xnb Y B M3 VSS sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
xns M3 S VSS VSS sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
.ends timing_clamp_rise

* Y = not((A or B) and S): NOR2 of A and B while S is high; S low forces Y high
.subckt timing_clamp_fall A B S Y VDD VSS wn=0.42 wp=2
xpa M1 A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B M1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xps Y S VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna Y A M2 VSS sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
xnb Y B M2 VSS sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
xns M2 S VSS VSS sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
.ends timing_clamp_fall

* transparent while G is low; GB is G's complement
.subckt timing_latch D G GB Y VDD VSS
xt1 X GB D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu1 X G D VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1 QB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xj1 QB X VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2 XF QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xj2 XF QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2 X G XF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu2 X GB XF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3 Y QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xj3 Y QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends timing_latch

* CLR high clears both latches through their keepers, without a fight
.subckt timing_dffr D CK CLR Y VDD VSS
xic CKB CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjc CKB CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt1 XM CKB D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu1 XM CK D VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi1 QBM XM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmj1 QBM XM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmf1 XFM QBM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf2 XFM CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf3 XFM QBM XFMP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf4 XFMP CLR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt2 XM CK XFM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu2 XM CKB XFM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2 YM QBM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmj2 YM QBM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xst1 XS CK YM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu1 XS CKB YM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsi1 QBS XS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsj1 QBS XS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsf1 XFS QBS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsf2 XFS CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsf3 XFS QBS XFSP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsf4 XFSP CLR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst2 XS CKB XFS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu2 XS CK XFS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi2 Y QBS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsj2 Y QBS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends timing_dffr

.subckt timing EN REF REFD REFDB TAP RESEN CMPEN RS RSB ENDL ENI RSTN FAST S3ON S1ON S2ON FW HOLDA HOLDB STROBE CMPE CKCAL VDD VSS

* ENABLE RETIMING
* EN rises into ENI at once, but falls only at a rising edge of REFD, when REF and
* REFD agree and no edge is in flight.
* The flop powers up in either state, and with REF stopped it never samples EN, so a
* clear follows EN low after about 10 ns: long enough for the flop to have retimed the
* fall of EN whenever REF runs.
xenb EN ENB VDD VSS timing_inv wn=0.42 wp=0.84
xendr ENB ENR VSS sky130_fd_pr__res_high_po w=0.35 l=215
* 215 um: 200 kOhm, 10 ns on the capacitor
xendc ENR VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 5x5 um: 50 fF
xenrb ENR ENRB VDD VSS timing_inv wn=0.42 wp=0.84 lp=0.18
xclr EN ENRB CLR VDD VSS timing_nor2
xenq EN REFD CLR ENQ VDD VSS timing_dffr
xeno ENQ EN ENIB VDD VSS timing_nor2
xeni ENIB ENI VDD VSS timing_inv wn=0.42 wp=0.84 lp=0.18
xrst ENIB RSTN VDD VSS timing_inv wn=0.42 wp=0.84 lp=0.18
* line bias stays until REFD has fallen; the static ENI on the VDD side, so the node
* between the two PMOS does not float above VDD with REFD
xend REFD ENI ENDB VDD VSS timing_nor2
xendl ENDB ENDL VDD VSS timing_inv wn=0.42 wp=0.84 lp=0.18

* REF INPUT GATE
* A NAND is the first gate on REF, so nothing toggles inside in power-down.
* minimum: R and RB drive only the search holds and the calibration clock
xrg REF ENI RB VDD VSS timing_nand2
xr RB R VDD VSS timing_inv wn=0.42 wp=0.84 lp=0.18

* MODES
xcmb CMPEN CMPENB VDD VSS timing_inv wn=0.42 wp=0.84
xrun ENI RESEN CMPENB RUNB VDD VSS timing_nand3 wn=0.42 wp=0.84
xruni RUNB RUNE VDD VSS timing_inv wn=0.42 wp=0.84 lp=0.18
xfst RESEN ENIB FAST VDD VSS timing_nor2 lp=0.18
xcmp CMPEN ENI CMPEB VDD VSS timing_nand2
xcmpe CMPEB CMPE VDD VSS timing_inv wn=0.42 wp=0.84 lp=0.18

* S3 PULSE
* The line takes REF through a NAND of its own rather than R, which stands about 150 ps
* behind REF under its load. The pulse starts four stages after RS, so that the line's
* fixed delay still leaves codes below the optimum at ss_hot; a pass-gate XNOR selects
* the delayed RS or RSB by REFD and REFDB. REFDB comes from the line one stage ahead of
* REFD, so the falling pulse ends through an NMOS passing ground one stage early: the
* falling release needs the gate to fall the whole way to OUT near ground.
* 1/1 um: RSB drives the RS inverter and the line's INB
xrs REF ENI RSB VDD VSS timing_nand2 wn=1 wp=1
xrsi RSB RS VDD VSS timing_inv
* minimum chain; the falling pulse starts one stage earlier than the rising one, since
* the falling edge needs the plate lifted to OUT first
xrd1 RS RD1 VDD VSS timing_inv wn=0.42 wp=0.84
xrd2 RD1 RD2 VDD VSS timing_inv wn=0.42 wp=0.84 lp=0.18
xrd3 RD2 RD3 VDD VSS timing_inv wn=0.42 wp=0.84
xrd4 RD3 RD4 VDD VSS timing_inv wn=0.42 wp=0.84 lp=0.18
* 0.7/1.4 um: the pass gates drive one 1.5 um NAND input; 0.18 um PMOS, since the off
* gate stands across the full supply in power-down
xxan X REFDB RD4 VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xxap X REFD RD4 VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.18 ad=0.406 as=0.406 pd=3.38 ps=3.38
xxbn X REFD RD3 VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xxbp X REFDB RD3 VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.18 ad=0.406 as=0.406 pd=3.38 ps=3.38
* static enable, so the pulse gate is a NAND2
xs3e RESEN ENI S3EB VDD VSS timing_nand2
xs3ei S3EB S3E VDD VSS timing_inv wn=0.42 wp=0.84 lp=0.18
* 1.5/1.5 um: drives the 3/6 um S3ON inverter
xs3a X S3E S3B VDD VSS timing_nand2 wn=1.5 wp=1.5
* 3/6 um: the switch input takes about 15 fF
xs3 S3B S3ON VDD VSS timing_inv wn=3 wp=6

* FREEWHEEL
* It closes only well after the switch has opened: a 0.5 um long chain of about 250 ps
* keeps it from shorting OUT to CER through the switch at release.
* frozen in run mode, where the freewheel stays open
xfd1 S3ON RUNB F1 VDD VSS timing_nand2
xfd2 F1 F2 VDD VSS timing_inv wn=0.5 wp=1 l=0.5 lp=0.5
xfd3 F2 F3 VDD VSS timing_inv wn=0.5 wp=1 l=0.5 lp=0.5
xfd4 F3 S3OND VDD VSS timing_inv wn=0.5 wp=1 l=0.5 lp=0.5
xfw S3ON S3OND RUNE FWB VDD VSS timing_nor3
xfwb FWB FWI VDD VSS timing_inv wn=0.42 wp=0.84 lp=0.18
* 2/4 um: the freewheel gates take about 25 fF
xfwo FWI FW VDD VSS timing_inv wn=2 wp=4

* SEARCH TIMING FROM REFD
* The chain matches the path from REFD through the switch driver to the release, so
* its taps track it over corners: A about 50 ps before the release, B after it while OUT
* stands still, then the strobe. The drawn switch takes about 420 ps from REFD to the
* release at tt. Hold A's pin comes about 100 ps before the release, since the hold
* switch inside the comparator opens about 60 ps after its pin.
* The holds and the strobe end with the delayed REFD, not with R: at the upper codes the
* release comes after R has fallen, and the StrongARM needs about 300 ps to decide.
* frozen outside the search
* 1/2 um as the path it copies; each stage whose output rests low in power-down has a
* 0.18 um PMOS
xq1 REFD CMPE Q1 VDD VSS timing_nand2 wn=2 wp=2
xq2 Q1 Q2 VDD VSS timing_inv lp=0.18
xq3 Q2 Q3 VDD VSS timing_inv
xq4 Q3 DA VDD VSS timing_inv lp=0.18
xq5 DA Q5 VDD VSS timing_inv
xq6 Q5 DB VDD VSS timing_inv lp=0.18
xq7 DB Q7 VDD VSS timing_inv
xq8 Q7 DS VDD VSS timing_inv lp=0.18
* 2/2 um NANDs and 2/4 um outputs: the holds and the strobe take about 15 fF each;
* each output rests low in power-down
xha DA CMPE HAB VDD VSS timing_nand2 wn=2 wp=2
xhao HAB HOLDA VDD VSS timing_inv wn=2 wp=4 lp=0.18
xhb DB CMPE HBB VDD VSS timing_nand2 wn=2 wp=2
xhbo HBB HOLDB VDD VSS timing_inv wn=2 wp=4 lp=0.18
xst DS CMPE STB VDD VSS timing_nand2 wn=2 wp=2
xsto STB STROBE VDD VSS timing_inv wn=2 wp=4 lp=0.18

* SEARCH CLAMP WINDOWS
* In the search the rising release comes after REF has fallen, and each clamp takes about
* 270 ps from its pin to its gate. S1 closes from DA, the hold chain's release tap, about
* 100 ps after the rising release once hold B has opened, and opens from RD3 as in run.
* S2 closes from Q5 after the falling release and opens from RD4 as in run. Outside the
* search DA rests low and Q5 high, and CMPE holds W2B high.
* 0.42/1 um: RD3 and RD4 keep the load that the run timing was set with, since the S3
* pulse starts from them; CMPE holds RD3N and RD4N still outside the search
xrd3n RD3 CMPE RD3N VDD VSS timing_nand2 wn=0.42 wp=1
xrd4n RD4 CMPE RD4N VDD VSS timing_nand2 wn=0.42 wp=1
* 1/2 um: S1ON falls within about 100 ps of RD3
xw1b DA RD3N W1B VDD VSS timing_nand2 wn=1 wp=2
xw2b Q5 RD4N CMPE W2B VDD VSS timing_nand3 wn=1 wp=1

* CLAMP DRIVES
* Run and wait close the clamp from the line's tap, ahead of REFD. The holding clamp
* opens from the delayed REF that starts the pulse, so it lets go as the switch starts
* to conduct. CB and CF are off in the search, which closes the clamps through W1B and W2B.
* 1.5/1 um: S1 closes one stage after TAP rises
xcm TAP CMPENB CB VDD VSS timing_nand2 wn=1.5 wp=1
* 0.42/0.7 um: the weak PMOS pair holds S2 back until its lead matches S1's, which
* holds C_ER at Vdd/2; each 10 ps of extra S2 lead takes C_ER about 8 mV down
xcf TAP CMPEN CF VDD VSS timing_nor2 wp=0.7
* 3 um PMOS in three: S1ON rises fast into the pre-driver and 3 fF of wire; wn 0.84 um
* (1.68 um in each series pair), so that S1 opens before S3 conducts on the falling edge
xs1 RD3 CB W1B ENIB S1ON VDD VSS timing_clamp_rise wn=0.84 wp=3
xce CF ENIB CE VDD VSS timing_nor2
* 2 um PMOS in two; wn 0.84 um (1.68 um in each series pair), so that S2 opens before S3
* conducts on the rising edge: at 0.42 um it held OUT for 50 ps after S3 had closed and
* drained C_ER
xs2 RD4 CE W2B S2ON VDD VSS timing_clamp_fall wn=0.84 wp=2

* CALIBRATION CLOCK
* The enable is latched while R is low, so CKCAL never carries a short pulse; it stops
* in run mode and in power-down. The latch takes RB as its clock's complement, so
* nothing inside it toggles in run mode.
xcke RUNB ENI CKEB VDD VSS timing_nand2
xckl CKEB R RB CKLB VDD VSS timing_latch
xcko RB CKLB CKCAL VDD VSS timing_nor2 lp=0.18

* WIRE ESTIMATES
cwr R VSS 5f
cwrb RB VSS 2f
cwx X VSS 2f
cwrsb RSB VSS 1f
cwrs RS VSS 2f
cwrd3 RD3 VSS 2f
cwrd4 RD4 VSS 2f
cweni ENI VSS 5f
cwenib ENIB VSS 3f
cwcb CB VSS 2f
cwcf CF VSS 1f
cww1b W1B VSS 1f
cww2b W2B VSS 1f
cwrd3n RD3N VSS 0.5f
cwrd4n RD4N VSS 0.5f
cwda DA VSS 1f
cwdb DB VSS 1f
cwds DS VSS 1f
cws3ond S3OND VSS 1f
cwrune RUNE VSS 2f
cwcmpe CMPE VSS 3f
cwenr ENR VSS 1f
.ends timing
