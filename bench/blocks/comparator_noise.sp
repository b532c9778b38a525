comparator noise bench: .noise of the StrongARM held at its integration-phase operating point, an estimate
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param vcm={0.8*vdd}
.options num_threads=1

* SUPPLIES AND CONTROLS
* Holds open and the strobe high: the tail conducts and the input pair integrates.
vdda vdda 0 {vdd}
ven en 0 {vdd}
vha holda 0 {vdd}
vhb holdb 0 {vdd}
vst strobe 0 {vdd}
vout out 0 {vcm}

* HELD INPUTS
* comparator_open is the configured comparator with its hold nodes A and B and the
* StrongARM outputs OA and OB as ports.
va a 0 dc {vcm} ac 1
vb b 0 dc {vcm}

* INTEGRATION-PHASE OPERATING POINT
* A clocked StrongARM has no static point of its own in this phase, so 1 H chokes hold
* OA and OB at their precharge level: the latch PMOS stay off and the input pair's current
* flows through the latch NMOS, as while it integrates. Above a few MHz the chokes are
* open and OA - OB integrates the pair's current on the nodes' own capacitance.
loa oa vdda 1
lob ob vdda 1

* DEVICE UNDER TEST
xdut out holda holdb strobe en dec vdda 0 a b oa ob comparator_open
cdec dec 0 3f

.control
* CAPACITANCE OF HOLD A
ac lin 1 10meg 10meg
let c_hold = abs(imag(i(va)))/(2*pi*10e6)
let c_hold_ff = 1e15*c_hold
echo "hold_capacitance_ff = $&c_hold_ff"

* INPUT-REFERRED NOISE DENSITY
noise v(oa, ob) va dec 10 10meg 1g
setplot noise1
let density_nv = 1e9*inoise_spectrum[length(inoise_spectrum) - 1]
let density_low_nv = 1e9*inoise_spectrum[0]
echo "input_noise_density_nv = $&density_nv"
echo "input_noise_density_10mhz_nv = $&density_low_nv"
.endc
.end
