sadrim handset bench: whole driver in run mode with a hand-set code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuit/timing.spice
.include circuit/delay_line.spice
.include circuit/s3_switch.spice
.include circuit/clamp.spice
.include circuit/precharge.spice
.include circuit/comparator.spice
.include circuit/reservoir.spice
.include circuit/sadrim.spice
.include bench/load/slicer.spice
.include bench/load/slicer_bank.spice
.include bench/load/logic_buffer.spice
.param vdd=1.8 code=23
.options num_threads=1

* SUPPLIES
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
* slicers and bench logic, not counted
vvddl vddl 0 {vdd}

* REFERENCE, 50 OHM AND 50 PS EDGES
vref refs 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
rref refs ref 50

* MODE AND CODE THROUGH LOGIC BUFFERS
ven ens 0 {vdd}
vres ress 0 {vdd}
vcmp cmps 0 0
vc4 c4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 c3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0s 0 {vdd*(code-2*floor(code/2))}
xb1 ens en vddl 0 logic_buffer
xb2 ress resen vddl 0 logic_buffer
xb3 cmps cmpen vddl 0 logic_buffer
xb4 c4s code4 vddl 0 logic_buffer
xb5 c3s code3 vddl 0 logic_buffer
xb6 c2s code2 vddl 0 logic_buffer
xb7 c1s code1 vddl 0 logic_buffer
xb8 c0s code0 vddl 0 logic_buffer

* DRIVER, INDUCTOR AND BANK
xdut vdd vdda 0 en ref code4 code3 code2 code1 code0 resen cmpen ckcal dec rstn out lx cer sadrim
ll lx lxa 20n
rl lxa cer 18.7
vload out clk 0
* data: a fixed 16-bit pattern of +-5 mV, changed near the middle of the low phase of
* the clock at the slicers, 50 Ohm each side
vdp dps 0 pwl(0 {vdd/2+0.005} 2.8n {vdd/2+0.005} 2.85n {vdd/2-0.005} 4.8n {vdd/2-0.005} 4.85n {vdd/2+0.005}
+ 8.8n {vdd/2+0.005} 8.85n {vdd/2-0.005} 12.8n {vdd/2-0.005} 12.85n {vdd/2+0.005} 14.8n {vdd/2+0.005} 14.85n {vdd/2-0.005}
+ 16.8n {vdd/2-0.005} 16.85n {vdd/2+0.005} 22.8n {vdd/2+0.005} 22.85n {vdd/2-0.005} 24.8n {vdd/2-0.005} 24.85n {vdd/2+0.005}
+ 26.8n {vdd/2+0.005} 26.85n {vdd/2-0.005} 30.8n {vdd/2-0.005} 30.85n {vdd/2+0.005} 32n {vdd/2+0.005}) r=0 td=0.55n
vdn dns 0 {vdd/2}
rdp dps dp 50
rdn dns dn 50
xbank clk dp dn q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddl 0 slicer_bank

.ic v(cer)={vdd/2}
.tran 10p 30n

.control
set wr_singlescale
set wr_vecnames
run

* LX RANGE
let lxhi = vecmax(v(lx))
let lxlo = vecmin(v(lx))
echo "lx_max_v = $&lxhi"
echo "lx_min_v = $&lxlo"

* CKCAL MUST STAND STILL IN RUN MODE
let ckswing = vecmax(v(ckcal)) - vecmin(v(ckcal))
echo "ckcal_swing_v = $&ckswing"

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

* WAVES FOR THE CLOCK MEASUREMENT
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
let d = v(dp)-v(dn)
let ivdd = -i(vvdd)
let ivdda = -i(vvdda)
let vdd_node = v(vdd)
let vdda_node = v(vdda)
let iload = i(vload)
let il = i(ll)
let s3g = v(xdut.xs3.g)
wrdata wave.txt ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pre0 pre1 pre2 pre3 pre4 pre5 pre6 pre7 pre8 pre9 pre10 pre11 pre12 pre13 pre14 pre15 d ivdd ivdda vdd_node vdda_node cer out lx iload il s3g
.endc

* every device of the IP, written by the build step from the netlists
.include build/stress/handset.ctl
.end
