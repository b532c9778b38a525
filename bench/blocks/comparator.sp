comparator block bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuit/comparator.spice
.param vdd=1.8
.param vcm={0.8*vdd}
.param d=2m
.options num_threads=1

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
* The sources lead by the 70 ps of the buffers. After six cycles the controls rest low, OUT rests at ground and EN falls at 13 ns; the power-down current is the mean from 28 to 30 ns.
vha ha 0 pwl(0 0 0.505n 0 0.555n {vdd} 1.555n {vdd} 1.605n 0 2.505n 0 2.555n {vdd} 3.555n {vdd}
+ 3.605n 0 4.505n 0 4.555n {vdd} 5.555n {vdd} 5.605n 0 6.505n 0 6.555n {vdd} 7.555n {vdd} 7.605n 0
+ 8.505n 0 8.555n {vdd} 9.555n {vdd} 9.605n 0 10.505n 0 10.555n {vdd} 11.555n {vdd} 11.605n 0)
vhb hb 0 pwl(0 0 0.58n 0 0.63n {vdd} 1.555n {vdd} 1.605n 0 2.58n 0 2.63n {vdd} 3.555n {vdd} 3.605n 0
+ 4.58n 0 4.63n {vdd} 5.555n {vdd} 5.605n 0 6.58n 0 6.63n {vdd} 7.555n {vdd} 7.605n 0 8.58n 0
+ 8.63n {vdd} 9.555n {vdd} 9.605n 0 10.58n 0 10.63n {vdd} 11.555n {vdd} 11.605n 0)
vst st 0 pwl(0 0 0.6n 0 0.65n {vdd} 1.555n {vdd} 1.605n 0 2.6n 0 2.65n {vdd} 3.555n {vdd} 3.605n 0
+ 4.6n 0 4.65n {vdd} 5.555n {vdd} 5.605n 0 6.6n 0 6.65n {vdd} 7.555n {vdd} 7.605n 0 8.6n 0
+ 8.65n {vdd} 9.555n {vdd} 9.605n 0 10.6n 0 10.65n {vdd} 11.555n {vdd} 11.605n 0)
ven en 0 pwl(0 {vdd} 12.975n {vdd} 13.025n 0)
xbha ha holda vdig 0 bench_buffer
xbhb hb holdb vdig 0 bench_buffer
xbst st strobe vdig 0 bench_buffer
xben en enable vdig 0 bench_buffer

* OUTPUT DRIVE
* One rising resonant edge per cycle: A sees vcm - s*d/2 and B vcm + s*d/2, with s alternating +1 and -1 from cycle to cycle.
vbase base 0 pwl(0 0 0.1n 0 0.15n {0.067*vcm} 0.2n {0.25*vcm} 0.25n {0.5*vcm} 0.3n {0.75*vcm}
+ 0.35n {0.933*vcm} 0.4n {vcm} 0.85n {vcm} 0.95n {vdd} 1.15n {vdd}
+ 1.25n {0.75*vdd} 1.35n {0.25*vdd} 1.45n 0 2n 0) r=0
vstep step 0 pwl(0 0 0.3n 0 0.35n -1 0.675n -1 0.695n 1 0.85n 1 0.9n 0 2n 0 2.3n 0 2.35n 1 2.675n 1 2.695n -1 2.85n -1 2.9n 0 4n 0) r=0
bdrive drivesum 0 v = (v(base) + 0.5*{d}*v(step))*(1 - u(time - 12n))
vset drive drivesum dc 0 ac 1
rdrive drive out 50
cw_out out 0 5f

* DEVICE UNDER TEST
xdut out holda holdb strobe enable dec vdda 0 comparator
* retiming flip-flop input
cdec dec 0 3f

.control
set noaskquit

* TRACKING AND LOAD ON OUT
* Small signal with both holds tracking at vcm; the deck's own 5 fF on OUT is taken off.
op
let vcmv = 0.8*v(vdda)
alter vset dc = $&vcmv
ac dec 50 1g 100g
let h = mag(v(xdut.a)/v(out))
let cout = imag(-i(vset)/v(out))/(2*3.14159265*frequency)
let hold_ff = 1e15*(cout[0] - 5e-15)/2
let k = 0
let f3db = 0
while k lt length(h) - 1
  if f3db eq 0
    if h[k + 1] lt 0.70711
      let f3db = frequency[k] + (frequency[k + 1] - frequency[k])*(h[k] - 0.70711)/(h[k] - h[k + 1])
    end
  end
  let k = k + 1
end
let tau_ps = 1e12/(2*3.14159265*real(f3db))
echo "track_tau_ps = $&tau_ps"
echo "hold_load_ff = $&hold_ff"
alter vset dc = 0

* DECISIONS
* Cycles 2 to 6 alternate, so DEC must toggle after every strobe; delays run from the STROBE pin to DEC.
tran 2p 30n
linearize v(strobe) v(dec) v(vdda) i(vdda)
let half = v(vdda)[0]/2
let worst_ps = 0
let errors = 0
let cycle = 1
while cycle lt 6
  let k = cycle*1000 + 300
  let tstrobe = 0
  while k lt cycle*1000 + 500
    if tstrobe eq 0
      if v(strobe)[k + 1] gt half
        let tstrobe = k
      end
    end
    let k = k + 1
  end
  let start = v(dec)[tstrobe] gt half
  let tdec = 0
  let k = tstrobe
  while k lt cycle*1000 + 900
    if tdec eq 0
      let now = v(dec)[k + 1] gt half
      if now ne start
        let tdec = k
      end
    end
    let k = k + 1
  end
  if tdec eq 0
    let errors = errors + 1
  else
    let delay = 2*(tdec - tstrobe)
    if delay gt worst_ps
      let worst_ps = delay
    end
  end
  let cycle = cycle + 1
end

* POWER-DOWN
let idd_off_ua = -1e6*mean(i(vdda)[14000,14999])
echo "decision_ps = $&worst_ps"
echo "decision_errors = $&errors"
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
