sadrim handset bench: whole driver in run mode with a hand-set code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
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
.param vdd=1.8 code=12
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
* data: a fixed 16-bit pattern, changed near the middle of the low phase of the clock
* at the slicers, 50 Ohm each side
vdp dps 0 pwl(0 {vdd/2+0.05} 2.8n {vdd/2+0.05} 2.85n {vdd/2-0.05} 4.8n {vdd/2-0.05} 4.85n {vdd/2+0.05}
+ 8.8n {vdd/2+0.05} 8.85n {vdd/2-0.05} 12.8n {vdd/2-0.05} 12.85n {vdd/2+0.05} 14.8n {vdd/2+0.05} 14.85n {vdd/2-0.05}
+ 16.8n {vdd/2-0.05} 16.85n {vdd/2+0.05} 22.8n {vdd/2+0.05} 22.85n {vdd/2-0.05} 24.8n {vdd/2-0.05} 24.85n {vdd/2+0.05}
+ 26.8n {vdd/2+0.05} 26.85n {vdd/2-0.05} 30.8n {vdd/2-0.05} 30.85n {vdd/2+0.05} 32n {vdd/2+0.05}) r=0 td=0.55n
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

* S3 BLOCK DEVICE VOLTAGES
let g = v(xdut.xs3.g)
let t = v(xdut.xs3.t)
let b = v(xdut.xs3.b)
let p = v(xdut.xs3.p)
let x = v(xdut.xs3.x)
let vn = v(vdd)
let vgs = abs(g-v(out))
let vgd = abs(g-v(lx))
let vds = abs(v(lx)-v(out))
let vp1 = abs(t-vn)
let vp1g = abs(g-vn)
let vtb = abs(t-b)
let vgp = abs(g-p)
let vtp = abs(t-p)
let vcx = abs(g-x)
let vcg = abs(g-vn)
let vbo = abs(b-v(out))
let vfw = abs(v(lx)-v(cer))
let smax = vecmax(vgs)
if vecmax(vgd) gt smax
  let smax = vecmax(vgd)
end
if vecmax(vds) gt smax
  let smax = vecmax(vds)
end
if vecmax(vp1) gt smax
  let smax = vecmax(vp1)
end
if vecmax(vp1g) gt smax
  let smax = vecmax(vp1g)
end
if vecmax(vtb) gt smax
  let smax = vecmax(vtb)
end
if vecmax(vgp) gt smax
  let smax = vecmax(vgp)
end
if vecmax(vtp) gt smax
  let smax = vecmax(vtp)
end
if vecmax(vcx) gt smax
  let smax = vecmax(vcx)
end
if vecmax(vbo) gt smax
  let smax = vecmax(vbo)
end
if vecmax(vfw) gt smax
  let smax = vecmax(vfw)
end
echo "s3_device_max_v = $&smax"
let lxhi = vecmax(v(lx))
let lxlo = vecmin(v(lx))
echo "lx_max_v = $&lxhi"
echo "lx_min_v = $&lxlo"

* CKCAL MUST STAND STILL IN RUN MODE
let ckswing = vecmax(v(ckcal)) - vecmin(v(ckcal))
echo "ckcal_swing_v = $&ckswing"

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
wrdata wave.txt ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 d ivdd ivdda vdd_node vdda_node cer out lx iload
.endc
.end
