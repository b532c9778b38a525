precharge buffer bench: wake from an empty reservoir, hold accuracy, time constant, power-down
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuit/reservoir.spice
.include circuit/precharge.spice
.param vdd=1.8
.options num_threads=1 seed=1

* SUPPLIES
vdda vdda 0 {vdd}
vaux vaux 0 {vdd}

* ENABLE AND FAST THROUGH TWO INVERTERS
* EN rises at 10 ns and falls at 1000 ns; FAST is high from 10 ns to 58 ns
ven ensrc 0 pwl(0 0 10n 0 10.05n {vdd} 1000n {vdd} 1000.05n 0)
vfast fastsrc 0 pwl(0 0 10n 0 10.05n {vdd} 58n {vdd} 58.05n 0)
xen1n enb ensrc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xen1p enb ensrc vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen2n en enb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xen2p en enb vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa1n fastb fastsrc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfa1p fastb fastsrc vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa2n fast fastb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfa2p fast fastb vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DEVICE UNDER TEST
xres cer 0 reservoir
xpre cer en fast vdda 0 precharge
cwcer cer 0 20f

* INJECTED CURRENT
* 10 mV kick at 450 ns (40 uA for 2 ns), then +5 uA from 600 ns and -5 uA from 800 ns
iinj 0 cer pwl(0 0 450n 0 450.1n 40u 452n 40u 452.1n 0 600n 0 600.1n 5u 800n 5u 800.1n -5u 1000n -5u 1000.1n 0)

.ic v(cer)=0

.control
save cer en fast vdda i(vdda)
tran 0.1n 1500n 0 0.5n
let half = 0.5*v(vdda)[0]
let v48 = -1
let v150 = -1
let vhold = -1
let ihold = 1
let ifast = 1
let ipeak = 1
let vkick = -1
let vplus = -1
let vminus = -1
let ioff = 1
meas tran v48 find v(cer) at=58n
meas tran v150 find v(cer) at=160n
meas tran vmax max v(cer) from=10n to=440n
meas tran vhold avg v(cer) from=400n to=450n
meas tran ihold avg i(vdda) from=400n to=450n
meas tran ifast avg i(vdda) from=10n to=58n
meas tran ipeak min i(vdda) from=10n to=58n
meas tran vkick find v(cer) at=452.1n
let vtarget = vhold + (vkick - vhold)/exp(1)
meas tran tdecay when v(cer)=$&vtarget fall=1 from=452.1n
meas tran vplus avg v(cer) from=750n to=800n
meas tran vminus avg v(cer) from=950n to=1000n
meas tran ioff avg i(vdda) from=1400n to=1500n

* FIGURES
let cer_error = 100*(vhold - half)/half
let error_plus = 100*(vplus - half)/half
let error_minus = 100*(vminus - half)/half
let error_5ua = error_plus
if abs(error_minus) gt abs(error_plus)
  let error_5ua = error_minus
end
let tau = 1e9*(tdecay - 452.1e-9)
let kick = 1e3*(vkick - vhold)
let overshoot = 100*(vmax - half)/half
let hold_ua = -1e6*ihold
let fast_ua = -1e6*ifast
let peak_ua = -1e6*ipeak
let off_ua = -1e6*ioff
echo "kick $&kick mV, highest CER before the kick $&overshoot % above vdd/2, fast peak $&peak_ua uA"
echo "cer_at_48ns_v = $&v48"
echo "cer_at_150ns_v = $&v150"
echo "cer_error_pct = $&cer_error"
echo "hold_ua = $&hold_ua"
echo "fast_avg_ua = $&fast_ua"
echo "tau_hold_ns = $&tau"
echo "hold_error_5ua_pct = $&error_5ua"
echo "idd_off_ua = $&off_ua"
.endc
.end
