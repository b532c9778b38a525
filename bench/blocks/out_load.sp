output node bench: the driver's own capacitance on OUT and the clamps' on-resistance
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuit/s3_switch.spice
.include circuit/clamp.spice
.include circuit/comparator.spice
.param vdd=1.8
.options num_threads=1

* SUPPLIES
vs3 vdd_s3 0 {vdd}
vcl vdd_cl 0 {vdd}
vcls vdds_cl 0 {vdd}
vcmp vdda 0 {vdd}

* OUTPUT DRIVE
* 0.1 to 0.9 vdd in 1 ns with every switch open, then 0.75 vdd with S1 closed from 2.5 ns
* and 0.25 vdd with S2 closed from 4.5 ns
vout outs 0 pwl(0 {0.1*vdd} 0.5n {0.1*vdd} 1.5n {0.9*vdd} 2n {0.75*vdd} 4n {0.75*vdd} 4.2n {0.25*vdd} 6n {0.25*vdd})
rout outs out 1
vs1 s1s 0 pwl(0 0 2.5n 0 2.55n {vdd} 4n {vdd} 4.05n 0)
vs2 s2s 0 pwl(0 0 4.5n 0 4.55n {vdd})
rs1 s1s s1on 50
rs2 s2s s2on 50

* DEVICES UNDER TEST, IN THEIR RUN-MODE STATE BETWEEN PULSES
xs3 out lx cer 0 0 vdd_s3 0 s3_switch
xcl out s1on s2on vdd_cl vdds_cl 0 clamp
xcmp out 0 0 0 0 dec vdda 0 comparator
vlx lx 0 {vdd/2}
vcer cer 0 {vdd/2}
cdec dec 0 3f
* the top's wire estimate on OUT
cwout out 0 20f

.tran 2p 6n

.control
run
let supply = v(vdd_s3)[0]
meas tran q integ i(vout) from=0.6n to=1.4n
meas tran v1 find v(out) at=0.6n
meas tran v2 find v(out) at=1.4n
meas tran i1 avg i(vcls) from=3.5n to=4n
meas tran v_s1 avg v(out) from=3.5n to=4n
meas tran i2 avg i(vout) from=5.5n to=6n
meas tran v_s2 avg v(out) from=5.5n to=6n
meas tran icmp avg i(vcmp) from=5.5n to=6n

* FIGURES
* The source pulls charge out of its positive node, so i(vout) is negative while OUT rises.
let c_out_ff = -1e15*q/(v2 - v1)
let r_s1_ohm = (supply - v_s1)/(-i1)
let r_s2_ohm = v_s2/(-i2)
let comparator_off_ua = -1e6*icmp
echo "c_out_ff = $&c_out_ff"
echo "r_s1_ohm = $&r_s1_ohm"
echo "r_s2_ohm = $&r_s2_ohm"
echo "comparator_off_ua = $&comparator_off_ua"
.endc
.end
