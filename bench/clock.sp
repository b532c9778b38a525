sadrim clock bench: wake from power-down, calibration, run, power-down, second wake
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

.param vdd=1.8 ton1=5n toff=605n ton=625n tstop=1225n
.options num_threads=1

* SUPPLIES
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
* slicers and bench logic, not counted
vvddl vddl 0 {vdd}

* REFERENCE, 50 OHM AND 50 PS EDGES
vref refs 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
rref refs ref 50

* WAKE, POWER-DOWN AND SECOND WAKE
ven ens 0 pwl(0 0 {ton1} 0 {ton1+50p} {vdd} {toff} {vdd} {toff+50p} 0 {ton} 0 {ton+50p} {vdd})

* C_ER DISCHARGE IN POWER-DOWN
* The NMOS stands for the leakage of a long power-down, which takes C_ER to ground. It
* is closed only while the driver is powered down, from the operating point and again
* after the timing block has taken the enable down, and opens 2 ns before each wake,
* so that both wakes start from an empty C_ER.
vdis diss 0 pwl(0 {vdd} {ton1-2n} {vdd} {ton1-1.95n} 0 {toff+4n} 0 {toff+4.05n} {vdd} {ton-2n} {vdd} {ton-1.95n} 0)
xdis cer diss 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CALIBRATION LOGIC
* Icarus runs build/rtl/sadrim_cal.vvp, whose ports come in the order of the module:
* CKCAL RSTN DEC, then CODE[4:0] MSB first, RESEN CMPEN DONE. The bridges have one
* threshold each, because a band between two thresholds hands Verilog an x on every
* edge and so two posedges a clock. The logic's outputs move 0.30 ns after their
* clock, and cross half the supply about 40 ps later on their ramp: 0.32 ns rising and
* 0.36 ns falling is the clock-to-output delay of a sky130_fd_sc_hd__dfrtp_1 at tt into
* 3.5 fF, and its 20-80 % output edges of 52 and 44 ps set the ramps.
aadc [ckcal rstn dec pors] [ckcal_d rstn_ip_d dec_d por_d] logic_input
acal [ckcal_d rstn_d dec_d] [code4_d code3_d code2_d code1_d code0_d resen_d cmpen_d done_d] calibration
adac [code4_d code3_d code2_d code1_d code0_d resen_d cmpen_d done_d] [c4s c3s c2s c1s c0s ress cmps done] logic_output
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sadrim_cal.vvp"] delay=0.30n
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=87p t_fall=74p

* POWER-ON RESET OF THE LOGIC
* RSTN is low from the operating point on, and Icarus takes that level without an
* edge, so the flip-flops would stay unknown until the first power-down. A power-on
* pulse that ends before EN gives the reset its falling edge. Icarus hands unknown
* outputs to the bridges as 0, so an unreset logic looks reset in the waves.
vpor pors 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
areset [rstn_ip_d por_d] rstn_d reset_or
.model reset_or d_or rise_delay=1p fall_delay=1p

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

* The waves are written on a 20 ps grid, which times a 140 ps RC edge within 0.2 ps;
* the step stays at 10 ps.
.tran 20p {tstop} 0 10p

.control
set wr_singlescale
set wr_vecnames
* seven digits keep the 20 ps grid exact up to 10 us and the levels to a few uV
set numdgt=6
run
set tranplot = $curplot
* LX RANGE
let lxhi = vecmax(v(lx))
let lxlo = vecmin(v(lx))
echo "lx_max_v = $&lxhi"
echo "lx_min_v = $&lxlo"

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
let en = v(en)
let run = v(resen)-v(cmpen)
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
linearize ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pre0 pre1 pre2 pre3 pre4 pre5 pre6 pre7 pre8 pre9 pre10 pre11 pre12 pre13 pre14 pre15 d ivdd ivdda vdd_node vdda_node cer out iload en run code4 code3 code2 code1 code0 done
wrdata wave.txt ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pre0 pre1 pre2 pre3 pre4 pre5 pre6 pre7 pre8 pre9 pre10 pre11 pre12 pre13 pre14 pre15 d ivdd ivdda vdd_node vdda_node cer out iload en run code4 code3 code2 code1 code0 done
* the device voltages below read every node of the full run
setplot $tranplot
.endc

* every device of the IP, written by the build step from the netlists
.include build/stress/clock.ctl
.end
