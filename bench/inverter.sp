tapered inverter driver into the slicer bank
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench/load/slicer.spice
.include bench/load/slicer_bank.spice
.param vdd=1.8
.options num_threads=1 seed=1

* TAPERED INVERTER
* Four stages, so the clock at the slicers follows REF.
* Folded devices have their drains inside: ad and pd count nf/2 strips, as and ps nf/2+1.
.subckt tapered_inverter in out vdd vss
* 0.42 um: a few fF on REF
xn1 stage1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 1.05 um: about equal edges at 2.5x the NMOS
xp1 stage1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.304 as=0.304 pd=2.68 ps=2.68

* 1.4 um: taper 3.4
xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
* 3.6 um: taper 3.4
xp2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78

* 4.6 um: taper 3.5
xn3 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 ad=1.33 as=1.33 pd=9.78 ps=9.78
* 13 um: taper 3.5
xp3 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=2 ad=1.88 as=3.77 pd=13.6 ps=27.2

* 15 um: 170 ps fall at the slicers, comparable to the resonant edge
xn4 out stage3 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad=2.17 as=3.26 pd=16.2 ps=24.2
* 46 um: 175 ps rise at the slicers, with the 3x PMOS
xp4 out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=46 l=0.15 nf=8 ad=6.67 as=8.34 pd=48.3 ps=60.4

* wire estimates
cw_stage1 stage1 vss 1f
cw_stage2 stage2 vss 2f
cw_stage3 stage3 vss 5f
.ends tapered_inverter

* SUPPLIES
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}

* REFERENCE CLOCK
vref ref_source 0 pulse(0 {vdd} 0.5n 50p 50p 950p 2n)
rref ref_source ref 50

* SLICER DATA
* The pattern is a segment of PRBS-7 and changes in the middle of the clock's low phase.
vcommon common 0 {vdd/2}
vdp dp_source common pwl(0 5m 2.2n 5m 2.25n -5m 4.2n -5m 4.25n 5m 6.2n 5m 6.25n -5m 12.2n -5m 12.25n 5m 20.2n 5m 20.25n -5m)
vdn dn_source common pwl(0 -5m 2.2n -5m 2.25n 5m 4.2n 5m 4.25n -5m 6.2n -5m 6.25n 5m 12.2n 5m 12.25n -5m 20.2n -5m 20.25n 5m)
rdp dp_source dp 50
rdn dn_source dn 50

* DRIVER AND LOAD
xdriver ref out vdd 0 tapered_inverter
* wire estimate
cw_out out 0 5f
vload out clk 0
xbank clk dp dn q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddl 0 slicer_bank

* retiming flip-flop inputs
cq0 q0 0 2f
cq1 q1 0 2f
cq2 q2 0 2f
cq3 q3 0 2f
cq4 q4 0 2f
cq5 q5 0 2f
cq6 q6 0 2f
cq7 q7 0 2f
cq8 q8 0 2f
cq9 q9 0 2f
cq10 q10 0 2f
cq11 q11 0 2f
cq12 q12 0 2f
cq13 q13 0 2f
cq14 q14 0 2f
cq15 q15 0 2f

.control
save v(xbank.ck0) v(xbank.ck1) v(xbank.ck2) v(xbank.ck3) v(xbank.ck4) v(xbank.ck5) v(xbank.ck6) v(xbank.ck7)
save v(xbank.ck8) v(xbank.ck9) v(xbank.ck10) v(xbank.ck11) v(xbank.ck12) v(xbank.ck13) v(xbank.ck14) v(xbank.ck15)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
save v(dp) v(dn) v(vdd) v(out) i(vvdd) i(vload)
save v(xbank.xs0.sp) v(xbank.xs0.sn) v(xbank.xs0.xp) v(xbank.xs0.xn) v(xbank.xs1.sp) v(xbank.xs1.sn) v(xbank.xs1.xp) v(xbank.xs1.xn)
save v(xbank.xs2.sp) v(xbank.xs2.sn) v(xbank.xs2.xp) v(xbank.xs2.xn) v(xbank.xs3.sp) v(xbank.xs3.sn) v(xbank.xs3.xp) v(xbank.xs3.xn)
save v(xbank.xs4.sp) v(xbank.xs4.sn) v(xbank.xs4.xp) v(xbank.xs4.xn) v(xbank.xs5.sp) v(xbank.xs5.sn) v(xbank.xs5.xp) v(xbank.xs5.xn)
save v(xbank.xs6.sp) v(xbank.xs6.sn) v(xbank.xs6.xp) v(xbank.xs6.xn) v(xbank.xs7.sp) v(xbank.xs7.sn) v(xbank.xs7.xp) v(xbank.xs7.xn)
save v(xbank.xs8.sp) v(xbank.xs8.sn) v(xbank.xs8.xp) v(xbank.xs8.xn) v(xbank.xs9.sp) v(xbank.xs9.sn) v(xbank.xs9.xp) v(xbank.xs9.xn)
save v(xbank.xs10.sp) v(xbank.xs10.sn) v(xbank.xs10.xp) v(xbank.xs10.xn) v(xbank.xs11.sp) v(xbank.xs11.sn) v(xbank.xs11.xp) v(xbank.xs11.xn)
save v(xbank.xs12.sp) v(xbank.xs12.sn) v(xbank.xs12.xp) v(xbank.xs12.xn) v(xbank.xs13.sp) v(xbank.xs13.sn) v(xbank.xs13.xp) v(xbank.xs13.xn)
save v(xbank.xs14.sp) v(xbank.xs14.sn) v(xbank.xs14.xp) v(xbank.xs14.xn) v(xbank.xs15.sp) v(xbank.xs15.sn) v(xbank.xs15.xp) v(xbank.xs15.xn)
tran 1p 22n 0 5p

let ck0 = v(xbank.ck0)
let ck1 = v(xbank.ck1)
let ck2 = v(xbank.ck2)
let ck3 = v(xbank.ck3)
let ck4 = v(xbank.ck4)
let ck5 = v(xbank.ck5)
let ck6 = v(xbank.ck6)
let ck7 = v(xbank.ck7)
let ck8 = v(xbank.ck8)
let ck9 = v(xbank.ck9)
let ck10 = v(xbank.ck10)
let ck11 = v(xbank.ck11)
let ck12 = v(xbank.ck12)
let ck13 = v(xbank.ck13)
let ck14 = v(xbank.ck14)
let ck15 = v(xbank.ck15)
let q0 = v(q0)
let q1 = v(q1)
let q2 = v(q2)
let q3 = v(q3)
let q4 = v(q4)
let q5 = v(q5)
let q6 = v(q6)
let q7 = v(q7)
let q8 = v(q8)
let q9 = v(q9)
let q10 = v(q10)
let q11 = v(q11)
let q12 = v(q12)
let q13 = v(q13)
let q14 = v(q14)
let q15 = v(q15)
let d = v(dp) - v(dn)
let ivdd = -i(vvdd)
let ivdda = 0 * time
let vdd_node = v(vdd)
let vdda_node = v(vdd)
let out = v(out)
let iload = i(vload)

set wr_singlescale
set wr_vecnames
* LOWEST PRECHARGED NODE OF EACH SLICER
let pa = (v(xbank.xs0.sp) + v(xbank.xs0.sn) - abs(v(xbank.xs0.sp) - v(xbank.xs0.sn)))/2
let pb = (v(xbank.xs0.xp) + v(xbank.xs0.xn) - abs(v(xbank.xs0.xp) - v(xbank.xs0.xn)))/2
let pre0 = (pa + pb - abs(pa - pb))/2
let pa = (v(xbank.xs1.sp) + v(xbank.xs1.sn) - abs(v(xbank.xs1.sp) - v(xbank.xs1.sn)))/2
let pb = (v(xbank.xs1.xp) + v(xbank.xs1.xn) - abs(v(xbank.xs1.xp) - v(xbank.xs1.xn)))/2
let pre1 = (pa + pb - abs(pa - pb))/2
let pa = (v(xbank.xs2.sp) + v(xbank.xs2.sn) - abs(v(xbank.xs2.sp) - v(xbank.xs2.sn)))/2
let pb = (v(xbank.xs2.xp) + v(xbank.xs2.xn) - abs(v(xbank.xs2.xp) - v(xbank.xs2.xn)))/2
let pre2 = (pa + pb - abs(pa - pb))/2
let pa = (v(xbank.xs3.sp) + v(xbank.xs3.sn) - abs(v(xbank.xs3.sp) - v(xbank.xs3.sn)))/2
let pb = (v(xbank.xs3.xp) + v(xbank.xs3.xn) - abs(v(xbank.xs3.xp) - v(xbank.xs3.xn)))/2
let pre3 = (pa + pb - abs(pa - pb))/2
let pa = (v(xbank.xs4.sp) + v(xbank.xs4.sn) - abs(v(xbank.xs4.sp) - v(xbank.xs4.sn)))/2
let pb = (v(xbank.xs4.xp) + v(xbank.xs4.xn) - abs(v(xbank.xs4.xp) - v(xbank.xs4.xn)))/2
let pre4 = (pa + pb - abs(pa - pb))/2
let pa = (v(xbank.xs5.sp) + v(xbank.xs5.sn) - abs(v(xbank.xs5.sp) - v(xbank.xs5.sn)))/2
let pb = (v(xbank.xs5.xp) + v(xbank.xs5.xn) - abs(v(xbank.xs5.xp) - v(xbank.xs5.xn)))/2
let pre5 = (pa + pb - abs(pa - pb))/2
let pa = (v(xbank.xs6.sp) + v(xbank.xs6.sn) - abs(v(xbank.xs6.sp) - v(xbank.xs6.sn)))/2
let pb = (v(xbank.xs6.xp) + v(xbank.xs6.xn) - abs(v(xbank.xs6.xp) - v(xbank.xs6.xn)))/2
let pre6 = (pa + pb - abs(pa - pb))/2
let pa = (v(xbank.xs7.sp) + v(xbank.xs7.sn) - abs(v(xbank.xs7.sp) - v(xbank.xs7.sn)))/2
let pb = (v(xbank.xs7.xp) + v(xbank.xs7.xn) - abs(v(xbank.xs7.xp) - v(xbank.xs7.xn)))/2
let pre7 = (pa + pb - abs(pa - pb))/2
let pa = (v(xbank.xs8.sp) + v(xbank.xs8.sn) - abs(v(xbank.xs8.sp) - v(xbank.xs8.sn)))/2
let pb = (v(xbank.xs8.xp) + v(xbank.xs8.xn) - abs(v(xbank.xs8.xp) - v(xbank.xs8.xn)))/2
let pre8 = (pa + pb - abs(pa - pb))/2
let pa = (v(xbank.xs9.sp) + v(xbank.xs9.sn) - abs(v(xbank.xs9.sp) - v(xbank.xs9.sn)))/2
let pb = (v(xbank.xs9.xp) + v(xbank.xs9.xn) - abs(v(xbank.xs9.xp) - v(xbank.xs9.xn)))/2
let pre9 = (pa + pb - abs(pa - pb))/2
let pa = (v(xbank.xs10.sp) + v(xbank.xs10.sn) - abs(v(xbank.xs10.sp) - v(xbank.xs10.sn)))/2
let pb = (v(xbank.xs10.xp) + v(xbank.xs10.xn) - abs(v(xbank.xs10.xp) - v(xbank.xs10.xn)))/2
let pre10 = (pa + pb - abs(pa - pb))/2
let pa = (v(xbank.xs11.sp) + v(xbank.xs11.sn) - abs(v(xbank.xs11.sp) - v(xbank.xs11.sn)))/2
let pb = (v(xbank.xs11.xp) + v(xbank.xs11.xn) - abs(v(xbank.xs11.xp) - v(xbank.xs11.xn)))/2
let pre11 = (pa + pb - abs(pa - pb))/2
let pa = (v(xbank.xs12.sp) + v(xbank.xs12.sn) - abs(v(xbank.xs12.sp) - v(xbank.xs12.sn)))/2
let pb = (v(xbank.xs12.xp) + v(xbank.xs12.xn) - abs(v(xbank.xs12.xp) - v(xbank.xs12.xn)))/2
let pre12 = (pa + pb - abs(pa - pb))/2
let pa = (v(xbank.xs13.sp) + v(xbank.xs13.sn) - abs(v(xbank.xs13.sp) - v(xbank.xs13.sn)))/2
let pb = (v(xbank.xs13.xp) + v(xbank.xs13.xn) - abs(v(xbank.xs13.xp) - v(xbank.xs13.xn)))/2
let pre13 = (pa + pb - abs(pa - pb))/2
let pa = (v(xbank.xs14.sp) + v(xbank.xs14.sn) - abs(v(xbank.xs14.sp) - v(xbank.xs14.sn)))/2
let pb = (v(xbank.xs14.xp) + v(xbank.xs14.xn) - abs(v(xbank.xs14.xp) - v(xbank.xs14.xn)))/2
let pre14 = (pa + pb - abs(pa - pb))/2
let pa = (v(xbank.xs15.sp) + v(xbank.xs15.sn) - abs(v(xbank.xs15.sp) - v(xbank.xs15.sn)))/2
let pb = (v(xbank.xs15.xp) + v(xbank.xs15.xn) - abs(v(xbank.xs15.xp) - v(xbank.xs15.xn)))/2
let pre15 = (pa + pb - abs(pa - pb))/2
wrdata wave.txt ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pre0 pre1 pre2 pre3 pre4 pre5 pre6 pre7 pre8 pre9 pre10 pre11 pre12 pre13 pre14 pre15 d ivdd ivdda vdd_node vdda_node out iload
.endc
.end
