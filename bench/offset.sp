comparator offset against a slow differential ramp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuit/comparator.spice
.param vdd=1.8
.param vcm={0.8*vdd}
.param dstart=-50m
.param dstep=0.8m
.param cycles=126
.options num_threads=1
.temp 27

* DRIVE BUFFERS
.subckt bench_buffer IN OUT VDD VSS
xp1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_mid mid VSS 2f
.ends bench_buffer

* SUPPLIES
vdda vdda 0 {vdd}
vdig vdig 0 {vdd}

* CONTROLS
* Pin crossings in each 2 ns cycle: HOLDA 0.60 ns, HOLDB 0.675 ns, STROBE 0.695 to 1.65 ns, holds back at 1.65 ns.
* The sources lead by the 70 ps of the buffers.
vha ha 0 pulse(0 {vdd} 0.505n 50p 50p 1.0n 2n)
vhb hb 0 pulse(0 {vdd} 0.58n 50p 50p 0.925n 2n)
vst st 0 pulse(0 {vdd} 0.60n 50p 50p 0.905n 2n)
xbha ha holda vdig 0 bench_buffer
xbhb hb holdb vdig 0 bench_buffer
xbst st strobe vdig 0 bench_buffer
xben vdig enable vdig 0 bench_buffer
xbenb 0 vdig vdig 0 bench_buffer

* OUTPUT DRIVE
* One rising resonant edge per cycle, then the closing clamp and the falling edge.
* A holds vcm - d/2 and B holds vcm + d/2; d steps by dstep each cycle after two warm-up cycles.
vbase base 0 pwl(0 0 0.1n 0 0.15n {0.067*vcm} 0.2n {0.25*vcm} 0.25n {0.5*vcm} 0.3n {0.75*vcm}
+ 0.35n {0.933*vcm} 0.4n {vcm} 0.85n {vcm} 0.95n {vdd} 1.15n {vdd}
+ 1.25n {0.75*vdd} 1.35n {0.25*vdd} 1.45n 0 2n 0) r=0
vstep step 0 pwl(0 0 0.3n 0 0.35n -1 0.675n -1 0.695n 1 0.85n 1 0.9n 0 2n 0) r=0
bd d 0 v = {dstart} + {dstep}*max(0, floor(time/2n) - 2)
bdrive drive 0 v = v(base) + 0.5*v(step)*v(d)
rdrive drive out 50
cw_out out 0 5f

* DEVICE UNDER TEST
xdut out holda holdb strobe enable dec vdda 0 comparator
* retiming flip-flop input
cdec dec 0 3f

.tran 10p {(cycles + 2)*2n}

.control
run
linearize v(dec) v(d) v(vdda)
let half = v(vdda)[0]/2
let n = floor((length(v(dec)) - 1)/200) - 2

* DECISIONS
* Each cycle is read at 1.6 ns, after the decision and before the next strobe.
let decisions = vector(n)
let steps = vector(n)
let k = 0
while k lt n
  let sample = (k + 2)*200 + 160
  let steps[k] = 1000*v(d)[sample]
  if v(dec)[sample] gt half
    let decisions[k] = 1
  else
    let decisions[k] = 0
  end
  let k = k + 1
end

* TRANSITION
* The offset is placed by the count of 0 decisions, which also holds when some decisions are mixed.
let dstep = steps[1] - steps[0]
let zeros = n - mean(decisions)*n
let first_one = n
let last_zero = -1
let k = 0
while k lt n
  if decisions[k] gt 0.5
    if first_one eq n
      let first_one = k
    end
  else
    let last_zero = k
  end
  let k = k + 1
end
let vos = steps[0] + (zeros - 0.5)*dstep
let width = 0
if last_zero gt first_one
  let width = (last_zero - first_one)*dstep
end
* A ramp whose decisions all agree has not found the offset, so no figure is printed and the run fails.
if zeros eq 0
  echo "offset: every decision was 1, the offset lies below the ramp"
else
  if zeros eq n
    echo "offset: every decision was 0, the offset lies above the ramp"
  else
    echo "vos_mv = $&vos"
    echo "vos_transition_mv = $&width"
  end
end
.endc
.end
