timing block bench: run-mode edges of the pulse path and the clamps, energy of the timing block and the line
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuit/timing.spice
.include circuit/delay_line.spice
.include bench/load/logic_buffer.spice
.param vdd=1.8 code=22
.options num_threads=1

* SUPPLIES
vtim vdd_tim 0 {vdd}
vdl vdd_dl 0 {vdd}
* bench logic, not counted
vvddl vddl 0 {vdd}

* REFERENCE, 50 OHM AND 50 PS EDGES
vref refs 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
rref refs ref 50

* RUN MODE AND CODE THROUGH LOGIC BUFFERS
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

* DEVICES UNDER TEST, CONNECTED AS IN THE TOP
xtim en ref refd refdb tap resen cmpen refi refib endl eni rstn fast s3on s1on s2on fw holda holdb strobe
+ cmpe ckcal cmpout dec vdd_tim 0 timing
xdl refi refib code4 code3 code2 code1 code0 endl refd refdb tap vdd_dl 0 delay_line

* LOADS
* the inputs of the switch, the clamps' pre-drivers, the comparator and the logic, with
* the top's wire estimates
cls3 s3on 0 19f
cls1 s1on 0 6f
cls2 s2on 0 5f
clfw fw 0 29f
clha holda 0 19f
clhb holdb 0 19f
clst strobe 0 19f
clck ckcal 0 10f
* the comparator is off in run mode, its output low
rcmpout cmpout 0 1k
cldec dec 0 3f
clrefd refd 0 3f
clrefdb refdb 0 3f
cltap tap 0 3f
clrefi refi 0 3f
clrefib refib 0 3f

.tran 5p 13.2n

.control
run
let half = 0.5*v(vdd_tim)[0]

* EDGES OF THE LAST CYCLE
* REF rises at the pin near 9.05 ns and falls near 10.05 ns.
meas tran ref_r when v(ref)=$&half rise=1 td=8.5n
meas tran ref_f when v(ref)=$&half fall=1 td=9.5n
meas tran s2off_r when v(s2on)=$&half fall=1 td=$&ref_r
meas tran s3on_r when v(s3on)=$&half rise=1 td=$&ref_r
meas tran s3off_r when v(s3on)=$&half fall=1 td=$&s3on_r
meas tran s1on_r when v(s1on)=$&half rise=1 td=$&ref_r
meas tran s1off_f when v(s1on)=$&half fall=1 td=$&ref_f
meas tran s3on_f when v(s3on)=$&half rise=1 td=$&ref_f
meas tran s3off_f when v(s3on)=$&half fall=1 td=$&s3on_f
meas tran s2on_f when v(s2on)=$&half rise=1 td=$&ref_f

* ENERGY OVER FOUR CYCLES
meas tran qtim integ i(vtim) from=5.05n to=13.05n
meas tran qdl integ i(vdl) from=5.05n to=13.05n
let timing_pj = -1e12*qtim*v(vdd_tim)[0]/4
let line_pj = -1e12*qdl*v(vdd_dl)[0]/4

* FIGURES
let rise_s2_open_ps = 1e12*(s2off_r - ref_r)
let rise_s3_on_ps = 1e12*(s3on_r - ref_r)
let rise_s3_off_ps = 1e12*(s3off_r - ref_r)
let rise_s1_close_ps = 1e12*(s1on_r - ref_r)
let fall_s1_open_ps = 1e12*(s1off_f - ref_f)
let fall_s3_on_ps = 1e12*(s3on_f - ref_f)
let fall_s3_off_ps = 1e12*(s3off_f - ref_f)
let fall_s2_close_ps = 1e12*(s2on_f - ref_f)
echo "rise_s2_open_ps = $&rise_s2_open_ps"
echo "rise_s3_on_ps = $&rise_s3_on_ps"
echo "rise_s3_off_ps = $&rise_s3_off_ps"
echo "rise_s1_close_ps = $&rise_s1_close_ps"
echo "fall_s1_open_ps = $&fall_s1_open_ps"
echo "fall_s3_on_ps = $&fall_s3_on_ps"
echo "fall_s3_off_ps = $&fall_s3_off_ps"
echo "fall_s2_close_ps = $&fall_s2_close_ps"
echo "timing_pj = $&timing_pj"
echo "line_pj = $&line_pj"
.endc
.end
