sadrim energy bench: whole driver in run mode, a supply per block
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuit/timing.spice
.include circuit/delay_line.spice
.include circuit/s3_switch.spice
.include circuit/clamp.spice
.include circuit/precharge.spice
.include circuit/comparator.spice
.include circuit/reservoir.spice
.include bench/sadrim_split.spice
.include bench/load/slicer.spice
.include bench/load/slicer_bank.spice
.include bench/load/logic_buffer.spice
.param vdd=1.8 code=23
.options num_threads=1

* SUPPLIES
* one source per block supply pin, all at vdd
vtim vdd_tim 0 {vdd}
vdl vdd_dl 0 {vdd}
vs3 vdd_s3 0 {vdd}
vcl vdd_cl 0 {vdd}
vcls vdds_cl 0 {vdd}
vpc vdda_pc 0 {vdd}
vcmpa vdda_cmp 0 {vdd}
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
xdut 0 en ref code4 code3 code2 code1 code0 resen cmpen ckcal dec rstn out lx cer
+ vdd_tim vdd_dl vdd_s3 vdd_cl vdds_cl vdda_pc vdda_cmp sadrim_split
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
.tran 10p 30.5n

.control
set wr_singlescale
set wr_vecnames
run
let v_tim = v(vdd_tim)
let i_tim = -i(vtim)
let v_dl = v(vdd_dl)
let i_dl = -i(vdl)
let v_s3 = v(vdd_s3)
let i_s3 = -i(vs3)
let v_cl = v(vdd_cl)
let i_cl = -i(vcl)
let v_cls = v(vdds_cl)
let i_cls = -i(vcls)
let v_pc = v(vdda_pc)
let i_pc = -i(vpc)
let v_cmp = v(vdda_cmp)
let i_cmp = -i(vcmpa)
wrdata wave.txt v_tim i_tim v_dl i_dl v_s3 i_s3 v_cl i_cl v_cls i_cls v_pc i_pc v_cmp i_cmp cer
.endc
.end
