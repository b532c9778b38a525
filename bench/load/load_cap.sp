slicer bank load capacitance
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench/load/slicer.spice
.include bench/load/slicer_bank.spice
.param vdd=1.8
.options num_threads=1
.temp 27

* SUPPLIES
vddl vddl 0 {vdd}

* CLOCK
* 500 MHz, 200 ps edges from 0.9 ns; the fourth rising edge, from 6.9 ns, is measured.
vclk clksrc 0 pulse(0 {vdd} 0.9n 200p 200p 800p 2n)
rclk clksrc clkmeter 1
vmeter clkmeter clk 0

* DATA
* DP - DN changes sign in the low phases, in the pattern + - - + + - + -
vdp dpsrc 0 pwl(0 {vdd/2+0.025} 2.4n {vdd/2+0.025} 2.5n {vdd/2-0.025} 6.4n {vdd/2-0.025} 6.5n {vdd/2+0.025}
+ 10.4n {vdd/2+0.025} 10.5n {vdd/2-0.025} 12.4n {vdd/2-0.025} 12.5n {vdd/2+0.025} 14.4n {vdd/2+0.025} 14.5n {vdd/2-0.025})
vdn dnsrc 0 pwl(0 {vdd/2-0.025} 2.4n {vdd/2-0.025} 2.5n {vdd/2+0.025} 6.4n {vdd/2+0.025} 6.5n {vdd/2-0.025}
+ 10.4n {vdd/2-0.025} 10.5n {vdd/2+0.025} 12.4n {vdd/2+0.025} 12.5n {vdd/2-0.025} 14.4n {vdd/2-0.025} 14.5n {vdd/2+0.025})
rdp dpsrc dp 50
rdn dnsrc dn 50

* BANK
xbank clk dp dn q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddl 0 slicer_bank
* retiming flip-flop inputs
cq0 q0 0 2f
cq1 q1 0 2f
cq2 q2 0 2f
cq3 q3 0 2f
cq4 q4 0 2f
cq5 q5 0 2f
cq6 q6 0 2f
cq7 q7 0 2f
cq8 q8 0 2f
cq9 q9 0 2f
cq10 q10 0 2f
cq11 q11 0 2f
cq12 q12 0 2f
cq13 q13 0 2f
cq14 q14 0 2f
cq15 q15 0 2f

.tran 5p 17n

.control
run
let swing = v(vddl)[0]
meas tran charge integ i(vmeter) from=6.9n to=7.9n
let load_pf = 1e12*charge/swing
echo "load_pf = $&load_pf"

* SLICER DECISIONS
* Q is read at the end of each low phase and compared with the sign of DP - DN in the high phase before it.
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(dp) v(dn) v(vddl)
let half = v(vddl)[0]/2
let errors = 0
let cycle = 0
while cycle lt 8
  let high = cycle*400 + 300
  let read = cycle*400 + 560
  let expected = v(dp)[high] gt v(dn)[high]
  foreach slicer 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q = v(q$slicer)[read] gt half
    if q ne expected
      let errors = errors + 1
    end
  end
  let cycle = cycle + 1
end
echo "slicer_errors = $&errors"
.endc
.end
