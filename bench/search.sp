sadrim search bench: whole driver held in the search mode at a fixed code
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
.param vdd=1.8 code=16 trials=12
.options num_threads=1

* SUPPLIES
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
* slicers and bench logic, not counted
vvddl vddl 0 {vdd}

* REFERENCE, 50 OHM AND 50 PS EDGES
vref refs 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
rref refs ref 50

* SEARCH MODE AND CODE THROUGH LOGIC BUFFERS
ven ens 0 {vdd}
vres ress 0 {vdd}
vcmp cmps 0 {vdd}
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
* The slicers see a fixed input; only their clock load matters here.
xdut vdd vdda 0 en ref code4 code3 code2 code1 code0 resen cmpen ckcal dec rstn out lx cer sadrim
ll lx lxa 20n
rl lxa cer 18.7
vload out clk 0
vdp dp 0 {vdd/2+0.005}
vdn dn 0 {vdd/2}
xbank clk dp dn q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddl 0 slicer_bank

.ic v(cer)={vdd/2}
.tran 2p {3n + 2n*trials}

.control
run
linearize v(out) v(lx) v(xdut.xs3.g) v(xdut.s3on) v(xdut.holda) v(xdut.holdb) v(xdut.strobe) v(xdut.xcmp.clk) v(xdut.xcmp.a) v(xdut.xcmp.b) v(dec) i(ll) v(vdd)
let half = v(vdd)[0]/2
let dt = time[1] - time[0]
let drive = v(xdut.xs3.g) - (v(out) + v(lx) - abs(v(out) - v(lx)))/2

* TRIALS
* Each rising REF edge at 1 ns + 2k ns is one trial, and its S3 pulse is the first one
* after S3ON rises. S3 counts as closed while the main NMOS's drive exceeds 0.45 V, as in
* the release measurement. The charging current is the inductor current into OUT at the
* release, positive while OUT still rises; the holds and the strobe are timed from the
* release. The held difference is read as the StrongARM's clock rises, once both holds
* have taken their pedestals, which differ by up to 30 mV between the two hold instants.
* DEC is read 0.9 ns after the next edge, before the next strobe: the extracted
* comparator takes up to 0.9 ns from the STROBE pin to DEC.
let n = floor((time[length(time) - 1] - 3n)/2n)
let decisions = vector(n)
let currents = vector(n)
let differences = vector(n)
let k = 0
while k lt n
  let start = floor((1n + k*2n)/dt)
  let stop = start + floor(2.7n/dt)
  let s3up = 0
  let close = 0
  let release = 0
  let hold_a = 0
  let hold_b = 0
  let strobe = 0
  let tail_on = 0
  let j = start
  while j lt stop
    if s3up eq 0
      if v(xdut.s3on)[j] lt half
        if v(xdut.s3on)[j + 1] ge half
          let s3up = j + 1
        end
      end
    else
      if close eq 0
        if drive[j] lt 0.45
          if drive[j + 1] ge 0.45
            let close = j + 1
          end
        end
      else
        if release eq 0
          if drive[j] ge 0.45
            if drive[j + 1] lt 0.45
              let release = j + 1
            end
          end
        end
      end
    end
    if hold_a eq 0
      if v(xdut.holda)[j] lt half
        if v(xdut.holda)[j + 1] ge half
          let hold_a = j + 1
        end
      end
    end
    if hold_b eq 0
      if v(xdut.holdb)[j] lt half
        if v(xdut.holdb)[j + 1] ge half
          let hold_b = j + 1
        end
      end
    end
    if strobe eq 0
      if v(xdut.strobe)[j] lt half
        if v(xdut.strobe)[j + 1] ge half
          let strobe = j + 1
        end
      end
    end
    if tail_on eq 0
      if v(xdut.xcmp.clk)[j] lt half
        if v(xdut.xcmp.clk)[j + 1] ge half
          let tail_on = j + 1
        end
      end
    end
    let j = j + 1
  end
  let zero = 0
  let j = close
  while j lt release
    if zero eq 0
      if i(ll)[j]*i(ll)[j + 1] le 0
        let zero = j
      end
    end
    let j = j + 1
  end
  let close_ps = 1e12*(close - start)*dt
  let release_ps = 1e12*(release - start)*dt
  let zero_ps = 1e12*(zero - start)*dt
  let a_ps = 1e12*(hold_a - release)*dt
  let b_ps = 1e12*(hold_b - release)*dt
  let strobe_ps = 1e12*(strobe - release)*dt
  let charge_ma = -1000*i(ll)[release]
  let slope = (v(out)[release + 5] - v(out)[release - 5])/(10*dt*1e12)
  let slope_mv_ps = 1000*slope
  let held_mv = 1000*(v(xdut.xcmp.b)[tail_on] - v(xdut.xcmp.a)[tail_on])
  let clock_ps = 1e12*(tail_on - release)*dt
  let decided = v(dec)[start + floor(2.9n/dt)] gt half
  let decisions[k] = decided
  let currents[k] = charge_ma
  let differences[k] = held_mv
  if zero eq 0
    echo "trial $&k: S3 $&close_ps to $&release_ps ps, no current zero in the pulse"
  else
    echo "trial $&k: S3 $&close_ps to $&release_ps ps, current zero at $&zero_ps ps"
  end
  echo "trial $&k: at the release $&charge_ma mA and $&slope_mv_ps mV/ps on OUT; holds $&a_ps and $&b_ps ps, STROBE $&strobe_ps ps and the StrongARM clock $&clock_ps ps from the release; B - A $&held_mv mV, DEC $&decided"
  let k = k + 1
end

* FIGURES
* The first two trials are left out: the mode buffers and the precharged C_ER settle in them.
let ones = mean(decisions[2,n-1])
let charge = mean(currents[2,n-1])
let held = mean(differences[2,n-1])
let held_min = vecmin(differences[2,n-1])
let held_max = vecmax(differences[2,n-1])
echo "dec_ones = $&ones"
echo "release_charge_ma = $&charge"
echo "held_difference_mv = $&held"
echo "held_difference_min_mv = $&held_min"
echo "held_difference_max_mv = $&held_max"
.endc
.end
