sadrim power-down bench: entry at three phases of REF, then idle with REF running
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

.param vdd=1.8 code=2 toff=9.5n search=0 settled=0 refdc=0
.options num_threads=1

* The entry figures are taken from the fall of EN, so the ring of the run-mode cycles
* before it does not count as entry.

* SUPPLIES
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
* slicers and bench logic, not counted
vvddl vddl 0 {vdd}

* REFERENCE, 50 OHM AND 50 PS EDGES
* settled runs hold REF at refdc
vref refs 0 pulse({vdd*refdc} {vdd*(1-settled*(1-refdc))} 1n 50p 50p 950p 2n)
rref refs ref 50

* MODE AND CODE THROUGH LOGIC BUFFERS
* EN falls at toff: 9.5 ns with REF low, 11.2 ns inside the rising switch pulse,
* 11.8 ns with REFD high; then twice in the search, on an early (code 0) and a late
* (code 31) trial, where the inductor may still carry current at the release
* settled runs hold EN low from the start
ven ens 0 pwl(0 {vdd*(1-settled)} {toff} {vdd*(1-settled)} {toff+50p} 0)
vres ress 0 {vdd}
vcmp cmps 0 {vdd*search}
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
* The EN retiming flip-flop starts holding a 1, the level of EN in the entry runs and the
* state that held the internal enable high at a power-up with EN low in the first cut.
.ic v(xdut.xtim.xenq.xm)={vdd} v(xdut.xtim.xenq.qbm)=0 v(xdut.xtim.xenq.ym)={vdd}
.tran 10p 40n

.control
let worst = 0
let settled_worst = 0
let idc = 0
let lxhi = 0
let lxlo = 0
let outhi = 0
let outlo = 0
let outend = 0
* ref low
alterparam toff = 9.5n
reset
run
meas tran idd avg i(vvdd) from=30n to=40n
meas tran idda avg i(vvdda) from=30n to=40n
let itot = -(idd + idda)*1e6
echo "idd_ref_low_ua = $&itot"
if itot gt worst
  let worst = itot
end
meas tran lmax max v(lx) from=9.5n to=30n
meas tran lmin min v(lx) from=9.5n to=30n
meas tran omax max v(out) from=9.5n to=30n
meas tran omin min v(out) from=9.5n to=30n
meas tran oend find v(out) at=40n
if lmax gt lxhi
  let lxhi = lmax
end
if lmin lt lxlo
  let lxlo = lmin
end
if omax gt outhi
  let outhi = omax
end
if omin lt outlo
  let outlo = omin
end
if oend gt outend
  let outend = oend
end

* in pulse
alterparam toff = 11.2n
reset
run
meas tran idd avg i(vvdd) from=30n to=40n
meas tran idda avg i(vvdda) from=30n to=40n
let itot = -(idd + idda)*1e6
echo "idd_in_pulse_ua = $&itot"
if itot gt worst
  let worst = itot
end
meas tran lmax max v(lx) from=11.2n to=30n
meas tran lmin min v(lx) from=11.2n to=30n
meas tran omax max v(out) from=11.2n to=30n
meas tran omin min v(out) from=11.2n to=30n
meas tran oend find v(out) at=40n
if lmax gt lxhi
  let lxhi = lmax
end
if lmin lt lxlo
  let lxlo = lmin
end
if omax gt outhi
  let outhi = omax
end
if omin lt outlo
  let outlo = omin
end
if oend gt outend
  let outend = oend
end

* refd high
alterparam toff = 11.8n
reset
run
meas tran idd avg i(vvdd) from=30n to=40n
meas tran idda avg i(vvdda) from=30n to=40n
let itot = -(idd + idda)*1e6
echo "idd_refd_high_ua = $&itot"
if itot gt worst
  let worst = itot
end
meas tran lmax max v(lx) from=11.8n to=30n
meas tran lmin min v(lx) from=11.8n to=30n
meas tran omax max v(out) from=11.8n to=30n
meas tran omin min v(out) from=11.8n to=30n
meas tran oend find v(out) at=40n
if lmax gt lxhi
  let lxhi = lmax
end
if lmin lt lxlo
  let lxlo = lmin
end
if omax gt outhi
  let outhi = omax
end
if omin lt outlo
  let outlo = omin
end
if oend gt outend
  let outend = oend
end

* search, early trial
alterparam toff = 11.8n
alterparam search = 1
alterparam code = 0
reset
run
meas tran idd avg i(vvdd) from=30n to=40n
meas tran idda avg i(vvdda) from=30n to=40n
let itot = -(idd + idda)*1e6
echo "idd_search_early_ua = $&itot"
if itot gt worst
  let worst = itot
end
meas tran lmax max v(lx) from=11.8n to=30n
meas tran lmin min v(lx) from=11.8n to=30n
meas tran omax max v(out) from=11.8n to=30n
meas tran omin min v(out) from=11.8n to=30n
meas tran oend find v(out) at=40n
if lmax gt lxhi
  let lxhi = lmax
end
if lmin lt lxlo
  let lxlo = lmin
end
if omax gt outhi
  let outhi = omax
end
if omin lt outlo
  let outlo = omin
end
if oend gt outend
  let outend = oend
end

* search, late trial
alterparam toff = 11.8n
alterparam search = 1
alterparam code = 31
reset
run
meas tran idd avg i(vvdd) from=30n to=40n
meas tran idda avg i(vvdda) from=30n to=40n
let itot = -(idd + idda)*1e6
echo "idd_search_late_ua = $&itot"
if itot gt worst
  let worst = itot
end
meas tran lmax max v(lx) from=11.8n to=30n
meas tran lmin min v(lx) from=11.8n to=30n
meas tran omax max v(out) from=11.8n to=30n
meas tran omin min v(out) from=11.8n to=30n
meas tran oend find v(out) at=40n
if lmax gt lxhi
  let lxhi = lmax
end
if lmin lt lxlo
  let lxlo = lmin
end
if omax gt outhi
  let outhi = omax
end
if omin lt outlo
  let outlo = omin
end
if oend gt outend
  let outend = oend
end

* POWER-UP WITH EN LOW AND REF STOPPED
alterparam settled = 1
alterparam search = 0
alterparam code = 2
alterparam refdc = 0
reset
run
meas tran idd avg i(vvdd) from=30n to=40n
meas tran idda avg i(vvdda) from=30n to=40n
let itot = -(idd + idda)*1e6
echo "idd_power_up_ua = $&itot"
if itot gt worst
  let worst = itot
end
meas tran enifinal find v(xdut.eni) at=40n
echo "eni_power_up_v = $&enifinal"

* SETTLED OPERATING POINT
* EN low and REF held low, then high. Every node settles, so leakage that a 40 ns run
* has not yet reached is counted too.
alterparam settled = 1
alterparam search = 0
alterparam code = 2
alterparam refdc = 0
reset
op
let idc = -(i(vvdd) + i(vvdda))*1e6
echo "idd_settled_ref_low_ua = $&idc"
if idc gt settled_worst
  let settled_worst = idc
end
alterparam refdc = 1
reset
op
let idc = -(i(vvdd) + i(vvdda))*1e6
echo "idd_settled_ref_high_ua = $&idc"
if idc gt settled_worst
  let settled_worst = idc
end
echo "idd_settled_ua = $&settled_worst"
if settled_worst gt worst
  let worst = settled_worst
end

echo "idd_ua = $&worst"
echo "entry_lx_max_v = $&lxhi"
echo "entry_lx_min_v = $&lxlo"
echo "entry_out_max_v = $&outhi"
echo "entry_out_min_v = $&outlo"
echo "out_final_v = $&outend"
.endc
.end
