power path bench: S3 switch and clamps on a lumped load, switch resistance at the current peak, gate charges, switch delays
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuit/s3_switch.spice
.include circuit/clamp.spice
.param vdd=1.8 cload=1p
* command edges in each 2 ns cycle, from the rising and the falling REF edge, as the
* timing block gave them at tt on the earlier, longer line at code 14; the model bench
* passes its own
.param rise_s2_open=526p rise_s3_on=664p rise_s3_off=1061p rise_s1_close=753p
.param fall_s1_open=436p fall_s3_on=554p fall_s3_off=1077p fall_s2_close=906p
.param edge=40p
.options num_threads=1

* SUPPLIES
vs3 vdd_s3 0 {vdd}
vcl vdd_cl 0 {vdd}
vcls vdds_cl 0 {vdd}

* COMMANDS, 50 OHM AND 40 PS EDGES, REPEATED EVERY 2 NS FROM 1 NS
von ons 0 pwl(0 0 {rise_s3_on} 0 {rise_s3_on+edge} {vdd} {rise_s3_off} {vdd} {rise_s3_off+edge} 0
+ {1n+fall_s3_on} 0 {1n+fall_s3_on+edge} {vdd} {1n+fall_s3_off} {vdd} {1n+fall_s3_off+edge} 0 2n 0) r=0 td=1n
vs1 s1s 0 pwl(0 0 {rise_s1_close} 0 {rise_s1_close+edge} {vdd} {1n+fall_s1_open} {vdd}
+ {1n+fall_s1_open+edge} 0 2n 0) r=0 td=1n
vs2 s2s 0 pwl(0 {vdd} {rise_s2_open} {vdd} {rise_s2_open+edge} 0 {1n+fall_s2_close} 0
+ {1n+fall_s2_close+edge} {vdd} 2n {vdd}) r=0 td=1n
ron ons on 50
rs1 s1s s1on 50
rs2 s2s s2on 50
cwon on 0 19f
cws1 s1on 0 3f
cws2 s2on 0 3f

* DEVICES UNDER TEST
xs3 out lx cer on 0 vdd_s3 0 s3_switch
xcl out s1on s2on vdd_cl vdds_cl 0 clamp

* LOAD, INDUCTOR AND RESERVOIR
* The load is lumped; the reservoir leans on vdd/2 through 2.5 kOhm, in place of the
* follower, with a 20 ns time constant.
cload out 0 {cload}
ll lx lxa 20n
rl lxa cer 18.7
cer cer 0 8p
rhold cer mid 2.5k
vmid mid 0 {vdd/2}

.ic v(cer)={vdd/2} v(out)=0
.tran 2p 13.2n

.control
run
let half = 0.5*v(vdd_s3)[0]
let drive = v(xs3.g) - (v(out) + v(lx) - abs(v(out) - v(lx)))/2
let drop = v(out) - v(lx)
let il = i(ll)

* SWITCH WINDOWS OF THE LAST CYCLE
* S3 counts as closed while its drive exceeds 0.45 V, as in the release measurement.
meas tran on_r when v(on)=$&half rise=1 td=9n
meas tran off_r when v(on)=$&half fall=1 td=$&on_r
meas tran close_r when drive=0.45 rise=1 td=$&on_r
meas tran release_r when drive=0.45 fall=1 td=$&close_r
meas tran on_f when v(on)=$&half rise=1 td=10n
meas tran off_f when v(on)=$&half fall=1 td=$&on_f
meas tran close_f when drive=0.45 rise=1 td=$&on_f
meas tran release_f when drive=0.45 fall=1 td=$&close_f

* RESISTANCE AT THE CURRENT PEAK
* The rising edge draws current out of LX into OUT, negative in i(ll).
meas tran ipeak_r min il from=$&close_r to=$&release_r
meas tran ipeak_f max il from=$&close_f to=$&release_f
let near_r = 0.999*ipeak_r
let near_f = 0.999*ipeak_f
meas tran tpeak_r when il=$&near_r fall=1 td=$&close_r
meas tran tpeak_f when il=$&near_f rise=1 td=$&close_f
meas tran drop_r find drop at=$&tpeak_r
meas tran drop_f find drop at=$&tpeak_f
meas tran out_r find v(out) at=$&tpeak_r
meas tran out_f find v(out) at=$&tpeak_f

* CLAMP GATES
* Each command edge is taken in the last cycle, and its gate's crossing after it.
meas tran s1_cmd when v(s1on)=$&half rise=1 td=9n
meas tran s1_close when v(xcl.g1)=$&half fall=1 td=$&s1_cmd
meas tran s2_cmd when v(s2on)=$&half rise=1 td=10n
meas tran s2_close when v(xcl.g2)=$&half rise=1 td=$&s2_cmd
meas tran s2_open_cmd when v(s2on)=$&half fall=1 td=9n
meas tran s2_open when v(xcl.g2)=$&half fall=1 td=$&s2_open_cmd
meas tran s1_open_cmd when v(s1on)=$&half fall=1 td=10n
meas tran s1_open when v(xcl.g1)=$&half rise=1 td=$&s1_open_cmd

* ENERGY OVER THE LAST TWO CYCLES
meas tran qs3 integ i(vs3) from=9n to=13n
meas tran qcl integ i(vcl) from=9n to=13n
meas tran qcls integ i(vcls) from=9n to=13n
let supply = v(vdd_s3)[0]

* FIGURES
let r_peak_rise_ohm = drop_r/ipeak_r
let r_peak_fall_ohm = drop_f/ipeak_f
let close_lag_rise_ps = 1e12*(close_r - on_r)
let release_lag_rise_ps = 1e12*(release_r - off_r)
let close_lag_fall_ps = 1e12*(close_f - on_f)
let release_lag_fall_ps = 1e12*(release_f - off_f)
let peak_rise_ma = -1e3*ipeak_r
let peak_fall_ma = 1e3*ipeak_f
let peak_out_rise_v = out_r
let peak_out_fall_v = out_f
let s1_close_lag_ps = 1e12*(s1_close - s1_cmd)
let s2_close_lag_ps = 1e12*(s2_close - s2_cmd)
let s1_open_lag_ps = 1e12*(s1_open - s1_open_cmd)
let s2_open_lag_ps = 1e12*(s2_open - s2_open_cmd)
let s3_charge_pc = -1e12*qs3/4
let s3_pj = -1e12*qs3*supply/2
let clamp_charge_pc = -1e12*qcl/2
let clamp_gates_pj = -1e12*qcl*supply/2
let topup_pj = -1e12*qcls*supply/2
echo "r_peak_rise_ohm = $&r_peak_rise_ohm"
echo "r_peak_fall_ohm = $&r_peak_fall_ohm"
echo "peak_rise_ma = $&peak_rise_ma"
echo "peak_fall_ma = $&peak_fall_ma"
echo "peak_out_rise_v = $&peak_out_rise_v"
echo "peak_out_fall_v = $&peak_out_fall_v"
echo "close_lag_rise_ps = $&close_lag_rise_ps"
echo "release_lag_rise_ps = $&release_lag_rise_ps"
echo "close_lag_fall_ps = $&close_lag_fall_ps"
echo "release_lag_fall_ps = $&release_lag_fall_ps"
echo "s1_close_lag_ps = $&s1_close_lag_ps"
echo "s2_close_lag_ps = $&s2_close_lag_ps"
echo "s1_open_lag_ps = $&s1_open_lag_ps"
echo "s2_open_lag_ps = $&s2_open_lag_ps"
echo "s3_charge_pc = $&s3_charge_pc"
echo "s3_pj = $&s3_pj"
echo "clamp_charge_pc = $&clamp_charge_pc"
echo "clamp_gates_pj = $&clamp_gates_pj"
echo "topup_pj = $&topup_pj"
.endc
.end
