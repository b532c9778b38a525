.subckt timing_inv A Y VDD VSS wn=1 wp=2 l=0.15
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends timing_inv

.subckt timing_nand2 A B Y VDD VSS
xn1 Y A M VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 M B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends timing_nand2

.subckt timing_nand3 A B C Y VDD VSS
xn1 Y A M1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2 M1 B M2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3 M2 C VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends timing_nand3

.subckt timing_nor2 A B Y VDD VSS
xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 Y A M VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 M B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends timing_nor2

.subckt timing_nor3 A B C Y VDD VSS
xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 Y C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 Y A M1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xp2 M1 B M2 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xp3 M2 C VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
.ends timing_nor3

.subckt timing_xor2 A B Y VDD VSS
xia AB A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xja AB A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib BB B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjb BB B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 Y A M1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 M1 B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 Y AB M2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 M2 BB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 Y AB M3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 M3 B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3 Y A M4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4 M4 BB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends timing_xor2

.subckt timing_mux2n A B S Y VDD VSS
xis SB S VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjs SB S VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xta M SB A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xua M S A VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb M S B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xub M SB B VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1 Y M VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj1 Y M VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends timing_mux2n

.subckt timing_latch D G Y VDD VSS
xig GB G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjg GB G VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1 X GB D VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1 X G D VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1 QB X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj1 QB X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2 XF QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xj2 XF QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt2 X G XF VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xu2 X GB XF VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3 Y QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj3 Y QB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends timing_latch

.subckt timing_dff D CK Y VDD VSS
xck CK CKB VDD VSS timing_inv
xm D CK M VDD VSS timing_latch
xs M CKB Y VDD VSS timing_latch
.ends timing_dff

.subckt timing EN REF REFD RESEN CMPEN REFI ENDL ENI RSTN FAST S3ON RAILHI S1ON S2ON FW HOLDA HOLDB STROBE CMPE CKCAL VDD VSS

* ENABLE RETIMING
* EN rises into ENI at once, but falls only at a rising edge of REFD, when REF and
* REFD agree and no edge is in flight. REF must run for the driver to power down.
xenq EN REFD ENQ VDD VSS timing_dff
xeno EN ENQ ENIB VDD VSS timing_nor2
xeni ENIB ENI VDD VSS timing_inv wn=2 wp=4
xrst ENIB RSTN VDD VSS timing_inv wn=1 wp=2
* line bias stays until REFD has fallen
xend ENI REFD ENDB VDD VSS timing_nor2
xendl ENDB ENDL VDD VSS timing_inv

* REF INPUT GATE
* A NAND is the first gate on REF, so nothing toggles inside in power-down.
* 2/2 um: about 8 fF at the pin
xrg REF ENI RB VDD VSS timing_nand2
xr RB R VDD VSS timing_inv wn=2 wp=4
* 2/4 um: the line input takes about 8 fF
xrefi RB REFI VDD VSS timing_inv wn=2 wp=4

* MODES
xcmb CMPEN CMPENB VDD VSS timing_inv
xrun ENI RESEN CMPENB RUNB VDD VSS timing_nand3
xruni RUNB RUNE VDD VSS timing_inv
xfst RESEN ENIB FAST VDD VSS timing_nor2
xcmp CMPEN ENI CMPEB VDD VSS timing_nand2
xcmpe CMPEB CMPE VDD VSS timing_inv wn=2 wp=4

* S3 PULSE
* The pulse starts from R two stages late, which takes about 70 ps off its width, so
* the resonant half-cycle falls inside the line's range (code 2 at tt).
xrd1 R RD1 VDD VSS timing_inv
xrd2 RD1 RD VDD VSS timing_inv
xx RD REFD X VDD VSS timing_xor2
xs3a X RESEN ENI S3B VDD VSS timing_nand3
* 3/6 um: the switch input buffer takes about 10 fF
xs3 S3B S3ON VDD VSS timing_inv wn=3 wp=6
xrh R RAILHI VDD VSS timing_inv wn=1 wp=2

* FREEWHEEL
* It closes only well after the switch has opened: a 0.5 um long chain of about 250 ps
* keeps it from shorting OUT to CER through the switch at release.
* frozen in run mode, where the freewheel stays open
xfd1 S3ON RUNB F1 VDD VSS timing_nand2
xfd2 F1 F2 VDD VSS timing_inv wn=0.5 wp=1 l=0.5
xfd3 F2 F3 VDD VSS timing_inv wn=0.5 wp=1 l=0.5
xfd4 F3 S3OND VDD VSS timing_inv wn=0.5 wp=1 l=0.5
xfw S3ON S3OND RUNE FWB VDD VSS timing_nor3
xfwb FWB FWI VDD VSS timing_inv
* 2/4 um: the freewheel gates take about 25 fF
xfwo FWI FW VDD VSS timing_inv wn=2 wp=4

* SEARCH TIMING FROM REFD
* The chain matches the path from REFD through the switch driver to the release, so
* its taps track it over corners: A 50 ps before the release, B just after, then the
* strobe, then the closing clamp. The ten stages from Q3 to M10, about 24 ps each, follow
* the switch driver, whose gate now takes about 530 ps from REFD to the release.
* The holds and the strobe end with the delayed REFD, not with R: at the upper codes the
* release comes after R has fallen, and the StrongARM needs about 300 ps to decide.
* frozen outside the search
xq1 REFD CMPE Q1 VDD VSS timing_nand2
xq2 Q1 Q2 VDD VSS timing_inv
xq3 Q2 Q3 VDD VSS timing_inv
xm1 Q3 M1 VDD VSS timing_inv
xm2 M1 M2 VDD VSS timing_inv
xm3 M2 M3 VDD VSS timing_inv
xm4 M3 M4 VDD VSS timing_inv
xm5 M4 M5 VDD VSS timing_inv
xm6 M5 M6 VDD VSS timing_inv
xm7 M6 M7 VDD VSS timing_inv
xm8 M7 M8 VDD VSS timing_inv
xm9 M8 M9 VDD VSS timing_inv
xm10 M9 M10 VDD VSS timing_inv
xq4 M10 DA VDD VSS timing_inv
xq5 DA Q5 VDD VSS timing_inv
xq6 Q5 DB VDD VSS timing_inv
xq7 DB Q7 VDD VSS timing_inv
xq8 Q7 DS VDD VSS timing_inv
xq9 DS Q9 VDD VSS timing_inv
xq10 Q9 DW VDD VSS timing_inv
xha DA CMPE HAB VDD VSS timing_nand2
xhao HAB HOLDA VDD VSS timing_inv wn=2 wp=4
xhb DB CMPE HBB VDD VSS timing_nand2
xhbo HBB HOLDB VDD VSS timing_inv wn=2 wp=4
xst DS CMPE STB VDD VSS timing_nand2
xsto STB STROBE VDD VSS timing_inv wn=2 wp=4

* CLAMP DRIVES
* Run and wait close the clamp from REFD: the switch takes about 300 ps from REFD to
* its release and the clamp about 200 ps, so the clamp lands some 90 ps ahead of the
* release. The search closes it only after the strobe.
xcm REFD DW CMPEN CB VDD VSS timing_mux2n
xs1 RB CB ENIB S1ON VDD VSS timing_nor3
xce CB ENIB CE VDD VSS timing_nor2
xs2 R CE S2ON VDD VSS timing_nor2

* CALIBRATION CLOCK
* The enable is latched while R is low, so CKCAL never carries a short pulse; it stops
* in run mode and in power-down.
xcke RUNB ENI CKEB VDD VSS timing_nand2
xckl CKEB R CKLB VDD VSS timing_latch
xcko RB CKLB CKCAL VDD VSS timing_nor2

* WIRE ESTIMATES
cwr R VSS 5f
cwrb RB VSS 2f
cwx X VSS 2f
cweni ENI VSS 5f
cwenib ENIB VSS 3f
cwcb CB VSS 2f
cwda DA VSS 1f
cwdb DB VSS 1f
cwds DS VSS 1f
cwdw DW VSS 1f
cws3ond S3OND VSS 1f
cwrune RUNE VSS 2f
cwcmpe CMPE VSS 3f
.ends timing
