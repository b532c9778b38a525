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
* calibration logic, counted
vvddc vddc 0 {vdd}
* slicers and bench logic, not counted
vvddl vddl 0 {vdd}

* REFERENCE, 50 OHM AND 50 PS EDGES
* settled runs hold REF at refdc
vref refs 0 pulse({vdd*refdc} {vdd*(1-settled*(1-refdc))} 1n 50p 50p 950p 2n)
rref refs ref 50

* ENABLE THROUGH A LOGIC BUFFER
* EN falls at toff: 9.5 ns with REF low, 11.2 ns inside the rising switch pulse,
* 11.8 ns with REFD high; then twice in the search, on the earliest (code 1) and the
* latest (code 31) trial, where the inductor may still carry current at the release
* settled runs hold EN low from the start
ven ens 0 pwl(0 {vdd*(1-settled)} {toff} {vdd*(1-settled)} {toff+50p} 0)
xb1 ens en vddl 0 logic_buffer

* CALIBRATION LOGIC ON THE KIT'S CELLS
* The configuration's [spice] include brings build/logic/sadrim_cal_cells.spice, the
* synthesised logic; its outputs drive the mode and code pins, and RSTN resets it at the
* entry as in the product.
xlogic ckcal rstn dec code4 code3 code2 code1 code0 resen cmpen done vddc 0 sadrim_cal_cells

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
* The logic starts where a calibration leaves it, so that the entry comes from run or
* search without the 150 ns of the wake. The logic clock starts low, so each register's
* slave latch holds its state: a_1108_47#, and a_1032_413# in the set flip-flop. Run: HOLD,
* RESEN and DONE high, the code, and CKCAL stopped; search: SEARCH on its last trial bit,
* RESEN and CMPEN high, CKCAL running; settled runs: the reset state. The state register
* is one-hot as the flow's synthesis encodes it: state0 WAIT, state2 SEARCH, state1 HOLD.
.param awake={1-settled}
.ic v(xlogic.xstate0.a_1032_413#)={vdd*settled}
+ v(xlogic.xstate1.a_1108_47#)={vdd*awake*(1-search)} v(xlogic.xstate2.a_1108_47#)={vdd*awake*search}
+ v(xlogic.xresen.a_1108_47#)={vdd*awake} v(xlogic.xcmpen.a_1108_47#)={vdd*awake*search}
+ v(xlogic.xdone.a_1108_47#)={vdd*awake*(1-search)}
+ v(xlogic.xcode4.a_1108_47#)={vdd*awake*(floor(code/16)-2*floor(code/32))}
+ v(xlogic.xcode3.a_1108_47#)={vdd*awake*(floor(code/8)-2*floor(code/16))}
+ v(xlogic.xcode2.a_1108_47#)={vdd*awake*(floor(code/4)-2*floor(code/8))}
+ v(xlogic.xcode1.a_1108_47#)={vdd*awake*(floor(code/2)-2*floor(code/4))}
+ v(xlogic.xcode0.a_1108_47#)={vdd*awake*(code-2*floor(code/2))}
+ v(xlogic.xtrial4.a_1108_47#)=0 v(xlogic.xtrial3.a_1108_47#)=0 v(xlogic.xtrial2.a_1108_47#)=0
+ v(xlogic.xtrial1.a_1108_47#)=0 v(xlogic.xtrial0.a_1108_47#)={vdd*awake*search}
+ v(xlogic.xcount3.a_1108_47#)=0 v(xlogic.xcount2.a_1108_47#)=0 v(xlogic.xcount1.a_1108_47#)=0
+ v(xlogic.xcount0.a_1108_47#)=0 v(xlogic.xclock.a_1108_47#)=0
+ v(xlogic.xdecision_sync0.a_1108_47#)=0 v(xlogic.xdecision_sync1.a_1108_47#)=0
* The EN retiming flip-flop starts holding a 1, the level of EN in the entry runs and the
* state that held the internal enable high at a power-up with EN low in the first cut.
.ic v(xdut.xtim.xenq.xm)={vdd} v(xdut.xtim.xenq.qbm)=0 v(xdut.xtim.xenq.ym)={vdd}
.tran 10p 40n

.control
let worst = 0
let logic_worst = 0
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
meas tran iddc avg i(vvddc) from=30n to=40n
let itot = -(idd + idda + iddc)*1e6
let ilogic = -iddc*1e6
echo "idd_ref_low_ua = $&itot"
echo "idd_logic_ref_low_ua = $&ilogic"
* the logic's run state before the entry and its reset state after it
meas tran resen_entry find v(resen) at=9n
meas tran code1_entry find v(code1) at=9n
meas tran resen_end find v(resen) at=40n
echo "logic_resen_before_entry_v = $&resen_entry"
echo "logic_code1_before_entry_v = $&code1_entry"
echo "logic_resen_after_entry_v = $&resen_end"
if ilogic gt logic_worst
  let logic_worst = ilogic
end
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
meas tran iddc avg i(vvddc) from=30n to=40n
let itot = -(idd + idda + iddc)*1e6
let ilogic = -iddc*1e6
echo "idd_in_pulse_ua = $&itot"
echo "idd_logic_in_pulse_ua = $&ilogic"
if ilogic gt logic_worst
  let logic_worst = ilogic
end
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
meas tran iddc avg i(vvddc) from=30n to=40n
let itot = -(idd + idda + iddc)*1e6
let ilogic = -iddc*1e6
echo "idd_refd_high_ua = $&itot"
echo "idd_logic_refd_high_ua = $&ilogic"
if ilogic gt logic_worst
  let logic_worst = ilogic
end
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
alterparam code = 1
reset
run
meas tran idd avg i(vvdd) from=30n to=40n
meas tran idda avg i(vvdda) from=30n to=40n
meas tran iddc avg i(vvddc) from=30n to=40n
let itot = -(idd + idda + iddc)*1e6
let ilogic = -iddc*1e6
echo "idd_search_early_ua = $&itot"
echo "idd_logic_search_early_ua = $&ilogic"
if ilogic gt logic_worst
  let logic_worst = ilogic
end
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
meas tran iddc avg i(vvddc) from=30n to=40n
let itot = -(idd + idda + iddc)*1e6
let ilogic = -iddc*1e6
echo "idd_search_late_ua = $&itot"
echo "idd_logic_search_late_ua = $&ilogic"
meas tran cmpen_entry find v(cmpen) at=9n
meas tran cmpen_end find v(cmpen) at=40n
echo "logic_cmpen_before_entry_v = $&cmpen_entry"
echo "logic_cmpen_after_entry_v = $&cmpen_end"
if ilogic gt logic_worst
  let logic_worst = ilogic
end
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
meas tran iddc avg i(vvddc) from=30n to=40n
let itot = -(idd + idda + iddc)*1e6
let ilogic = -iddc*1e6
echo "idd_power_up_ua = $&itot"
echo "idd_logic_power_up_ua = $&ilogic"
if ilogic gt logic_worst
  let logic_worst = ilogic
end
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
let idc = -(i(vvdd) + i(vvdda) + i(vvddc))*1e6
let ilogic = -i(vvddc)*1e6
echo "idd_settled_ref_low_ua = $&idc"
echo "idd_logic_settled_ref_low_ua = $&ilogic"
if ilogic gt logic_worst
  let logic_worst = ilogic
end
if idc gt settled_worst
  let settled_worst = idc
end
alterparam refdc = 1
reset
op
let idc = -(i(vvdd) + i(vvdda) + i(vvddc))*1e6
let ilogic = -i(vvddc)*1e6
echo "idd_settled_ref_high_ua = $&idc"
echo "idd_logic_settled_ref_high_ua = $&ilogic"
if ilogic gt logic_worst
  let logic_worst = ilogic
end
if idc gt settled_worst
  let settled_worst = idc
end
echo "idd_settled_ua = $&settled_worst"
if settled_worst gt worst
  let worst = settled_worst
end

echo "idd_ua = $&worst"
echo "idd_logic_ua = $&logic_worst"
echo "entry_lx_max_v = $&lxhi"
echo "entry_lx_min_v = $&lxlo"
echo "entry_out_max_v = $&outhi"
echo "entry_out_min_v = $&outlo"
echo "out_final_v = $&outend"
.endc
.end
