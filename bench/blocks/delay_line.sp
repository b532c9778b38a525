delay line bench: delay against code, tap lead, energy and power-down current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuit/delay_line.spice
.param vdd=1.8
.param b0=0 b1=0 b2=0 b3=0 b4=0 e0=0 e1=0 e2=0 e3=0 e4=0 tstep=1 clock=1 toff=1
.options num_threads=1 seed=1

* SUPPLIES
vline vddline 0 {vdd}
vaux vaux 0 {vdd}

* INPUT THROUGH TWO INVERTERS
* 500 MHz, 50 ps edges, 50 Ohm; IN starts low and rises at 1 ns, INB one inverter ahead
* as in the timing block
vref ref 0 pulse(0 {vdd*clock} 1n 50p 50p 0.95n 2n)
rref ref refin 50
xinbn inb refin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinbp inb refin vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn in inb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xinp in inb vaux vaux sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwin in 0 10f
cwinb inb 0 5f

* ENABLE THROUGH TWO INVERTERS
ven ensrc 0 pwl(0 {vdd} {toff} {vdd} {toff+50p} 0)
xen1n enb ensrc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xen1p enb ensrc vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen2n en enb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xen2p en enb vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CODE LEVELS
* bits b before tstep and bits e after it, equal in the sweep
vc0 cs0 0 pwl(0 {b0*vdd} {tstep} {b0*vdd} {tstep+50p} {e0*vdd})
vc1 cs1 0 pwl(0 {b1*vdd} {tstep} {b1*vdd} {tstep+50p} {e1*vdd})
vc2 cs2 0 pwl(0 {b2*vdd} {tstep} {b2*vdd} {tstep+50p} {e2*vdd})
vc3 cs3 0 pwl(0 {b3*vdd} {tstep} {b3*vdd} {tstep+50p} {e3*vdd})
vc4 cs4 0 pwl(0 {b4*vdd} {tstep} {b4*vdd} {tstep+50p} {e4*vdd})
rc0 cs0 code0 1k
rc1 cs1 code1 1k
rc2 cs2 code2 1k
rc3 cs3 code3 1k
rc4 cs4 code4 1k

* DEVICE UNDER TEST
xline in inb code4 code3 code2 code1 code0 en out refdb tap vddline 0 delay_line

* LOADS
* one inverter of about 10 fF input each
xloutn outb out 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xloutp outb out vaux vaux sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xltapn tapb tap 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xltapp tapb tap vaux vaux sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
* REFDB: the two pass gates of the pulse selector, 0.7/1.4 um each
xlrefdbn refdbload refdb 0 0 sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlrefdbp refdbload refdb vaux vaux sky130_fd_pr__pfet_01v8 w=2.8 l=0.18 ad=0.812 as=0.812 pd=6.18 ps=6.18
cwout out 0 1f
cwtap tap 0 1f
cwrefdb refdb 0 3f
cloadout outb 0 5f
cloadtap tapb 0 5f

.control
save in inb out refdb tap vddline i(vline)
setplot new
set results = $curplot
let rise = vector(32)
let fall = vector(32)
let leadrise = vector(32)
let leadfall = vector(32)
let energy = vector(32)
let bad = 0
let ioffua = -1
let vout_off = -1
let vtap_off = -1
let settle_up = -1
let settle_down = -1

* CODE SWEEP
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit4 = floor($code/16)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  alterparam e0 = $&bit0
  alterparam e1 = $&bit1
  alterparam e2 = $&bit2
  alterparam e3 = $&bit3
  alterparam e4 = $&bit4
  alterparam clock = 1
  alterparam toff = 1
  reset
  tran 2p 7.6n 0 4p
  let half = 0.5*v(vddline)[0]
  let tinr = -1
  let tinf = -1
  let toutr = -1
  let toutf = -1
  let ttapr = -1
  let ttapf = -1
  let q = 0
  meas tran tinr when v(in)=$&half rise=3
  meas tran tinf when v(in)=$&half fall=3
  meas tran toutr when v(out)=$&half rise=3
  meas tran toutf when v(out)=$&half fall=3
  meas tran ttapr when v(tap)=$&half rise=3
  meas tran ttapf when v(tap)=$&half fall=3
  meas tran q integ i(vline) from=5n to=7n
  if tinr lt 0 | tinf lt 0 | toutr lt 0 | toutf lt 0 | ttapr lt 0 | ttapf lt 0
    let {$results}.bad = 1
  end
  let {$results}.rise[$code] = 1e12*(toutr - tinr)
  let {$results}.fall[$code] = 1e12*(toutf - tinf)
  let {$results}.leadrise[$code] = 1e12*(toutr - ttapr)
  let {$results}.leadfall[$code] = 1e12*(toutf - ttapf)
  let {$results}.energy[$code] = -1e12*q*v(vddline)[0]
end

* CODE STEPS
* Each step comes exactly 5 ns before a REF edge starts, the step up before a rising edge
* and the step down before a falling one, and that edge's delay is compared with the
* sweep's delay at the new code. Both runs stop 1.6 ns after the later REF edge, as the
* sweep does, since other stop times can end in a timestep too small at the last point.
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 0
alterparam e0 = 1
alterparam e1 = 1
alterparam e2 = 1
alterparam e3 = 1
alterparam e4 = 1
alterparam tstep = 4n
reset
tran 2p 11.6n 0 4p
let half = 0.5*v(vddline)[0]
let tin = -1
let tout = -1
meas tran tin when v(in)=$&half rise=1 td=9n
meas tran tout when v(out)=$&half rise=1 td=$&tin
if tin gt 0 & tout gt tin
  let {$results}.settle_up = abs(1e12*(tout - tin) - {$results}.rise[31])
end

alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
alterparam b3 = 1
alterparam b4 = 1
alterparam e0 = 0
alterparam e1 = 0
alterparam e2 = 0
alterparam e3 = 0
alterparam e4 = 0
alterparam tstep = 5n
reset
tran 2p 11.6n 0 4p
let half = 0.5*v(vddline)[0]
let tin = -1
let tout = -1
meas tran tin when v(in)=$&half fall=1 td=10n
meas tran tout when v(out)=$&half fall=1 td=$&tin
if tin gt 0 & tout gt tin
  let {$results}.settle_down = abs(1e12*(tout - tin) - {$results}.fall[0])
end

* POWER-DOWN
* at code 31, as after the sweep
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
alterparam b3 = 1
alterparam b4 = 1
alterparam e0 = 1
alterparam e1 = 1
alterparam e2 = 1
alterparam e3 = 1
alterparam e4 = 1
alterparam tstep = 1
alterparam clock = 0
alterparam toff = 10n
reset
tran 1n 2u 0 20n
let ioff = 1
meas tran ioff avg i(vline) from=1.5u to=2u
let {$results}.vout_off = v(out)[length(v(out))-1]
let {$results}.vtap_off = v(tap)[length(v(tap))-1]
let {$results}.ioffua = -1e6*ioff
setplot $results

* FIGURES
if bad = 1
  echo "ERROR: a delay crossing was not found"
end
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let r = rise[$code]
  let f = fall[$code]
  let lr = leadrise[$code]
  let lf = leadfall[$code]
  let e = energy[$code]
  echo "code $code: rise $&r ps, fall $&f ps, lead $&lr / $&lf ps, energy $&e pJ"
end
let steprise = rise[1,31] - rise[0,30]
let stepfall = fall[1,31] - fall[0,30]
let mismatch = abs(rise - fall)
let step_max = max(vecmax(steprise), vecmax(stepfall))
let step_min = min(vecmin(steprise), vecmin(stepfall))
let step_mean = 0.5*((rise[31] - rise[0]) + (fall[31] - fall[0]))/31
let lead_dev = abs(leadrise - 80)
let lead_devf = abs(leadfall - 80)
let worst_lead = leadrise[0]
let worst_dev = -1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  if lead_dev[$code] gt worst_dev
    let worst_dev = lead_dev[$code]
    let worst_lead = leadrise[$code]
  end
  if lead_devf[$code] gt worst_dev
    let worst_dev = lead_devf[$code]
    let worst_lead = leadfall[$code]
  end
end
let d0 = 0.5*(rise[0] + fall[0])
let d31 = 0.5*(rise[31] + fall[31])
let mism = vecmax(mismatch)
let emax = vecmax(energy)
let lmin = min(vecmin(leadrise), vecmin(leadfall))
let lmax = max(vecmax(leadrise), vecmax(leadfall))
echo "mean step $&step_mean ps, tap lead from $&lmin to $&lmax ps"
echo "power-down levels: OUT $&vout_off V, TAP $&vtap_off V"
echo "delay_code0_ps = $&d0"
echo "delay_code31_ps = $&d31"
echo "step_max_ps = $&step_max"
echo "step_min_ps = $&step_min"
echo "edge_mismatch_ps = $&mism"
echo "tap_lead_ps = $&worst_lead"
echo "energy_pj = $&emax"
echo "idd_off_ua = $&ioffua"
if settle_up lt 0 | settle_down lt 0
  echo "ERROR: an edge after a code step was not found"
else
  let settle = max(settle_up, settle_down)
  echo "code steps: 0 to 31 off by $&settle_up ps, 31 to 0 off by $&settle_down ps"
  echo "settle_error_ps = $&settle"
end
.endc
.end
