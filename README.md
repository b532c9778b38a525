# sadrim

sadrim is a resonant, energy-recovering clock driver on SKY130 for the sixteen-slicer
bank of a burst-mode optical receiver. It drives a flat-topped 500 MHz clock into 1 pF
(the clock inputs of sixteen StrongARM slicers and their wiring) by swinging the
output through half a cycle of an LC resonance: an external 20 nH inductor and an
8 pF reservoir capacitor (C_ER, inside the IP, held at Vdd/2) move the load charge
back and forth, a bootstrapped switch (S3) opens at zero inductor current, and two
clamps (S1, S2) hold the flat tops. The width of the S3 pulse comes from a 5-bit
delay line, and a start-up calibration sets its code from the decisions of a
StrongARM comparator at each wake.

```
 VDD --[ S1 ]--+
               +-- OUT --[ S3 ]-- LX ~~~ 20 nH ~~~ CER --+-- C_ER 8 pF
 VSS --[ S2 ]--+    |                                    +-- precharge buffer (VDDA)
                    +-- slicer bank, 1 pF
 REF, EN --> timing --> S1, S2, S3, freewheel, holds, strobe, CKCAL, RSTN
               |  ^ REFD
               v  |
           delay line <-- CODE[4:0]        comparator (on OUT) --> DEC
```

The circuits are hand-written SPICE subcircuits on nfet_01v8 and pfet_01v8 at 1.8 V,
one block a file in `circuit/`. This release is the first cut of every analog block,
simulated as schematics with junction areas and estimated wire loads. The
calibration logic, the Python model and the layout are not built yet.

## Results

Every figure below is from the schematic (no layout exists yet), from the run named
beside it. The sign-off tool prints the full table of every row at every corner.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| function_typical: slicer errors, handset bench, code 2 | 0 | 0 | | | | met |
| function: slicer errors after the wake | 0 | 0 | 0 | 0 | 0 | met |
| flat_top, x Vdd | at least 0.95 | 0.975 | 0.773 | 0.831 | 0.987 | open |
| flat_bottom, x Vdd | at most 0.05 | 0.001 | 0.110 | 0.121 | 0.001 | open |
| rise, ps | at most 250 | 279 | 346 | 365 | 220 | open |
| fall, ps | at most 250 | 172 | 441 | 323 | 146 | open |
| energy, C_L Vdd^2 | at most 0.85 | 2.61 | 2.58 | 2.66 | 2.78 | open |
| power, mW | at most 3.2 | 4.23 | | | | open |
| powerdown, uA | at most 5 | 0.31 | 0.22 | 0.35 | 4.76 | met |
| wake, ns | at most 200 | none | none | none | 150 | open |
| reservoir, % | at most 2 | 1.9 | 3.2 | 6.1 | 1.0 | open |
| offset sigma, 30 samples, mV | at most 8 | 9.9 | | | | open |
| tapered inverter, same load, C_L Vdd^2 | | 1.18 | | | | reference |

Every figure comes from `signoff run signoff/sadrim.toml` as CI runs it (`make check`),
on the schematics; the handset figures at typical are from the same bench run alone
(`make handset`). The
clock bench wakes with C_ER empty and runs a fixed mode sequence in place of the
calibration logic, so its wake figure is not yet the row's. "None" means no clock
phase met the clock rows, so no wake was found. The model, logic and flow rows have
no bench yet.

At typical the handset bench also gives a C_ER error of 1.2 %, 1.00 pF at the
slicers, 2.4 V as the largest voltage across the gate, drain and source pairs of the S3 block devices that the bench checks,
and a CKCAL that stands still in run mode (42 mV of coupled ripple). Energy hardly
moves with the code (2.5 to 2.7 C_L Vdd^2 from code 0 to 16, `make sweep`), because
the fixed cost of the switch drivers, the clamp gates and the timing logic dominates.
The driver therefore takes about twice the energy of the tapered inverter: the
resonant path works, but its drivers do not yet pay for it.

![Clock at the slicers, handset bench at tt](doc/handset_tt.png)

![Energy and edges against the code, handset bench at tt](doc/energy_code_tt.png)

Every feedback amplifier's stability and every self-biased block's start-up would be
shown here; this cut has neither (the follower is open-loop and the line's bias is
set by a resistor).

The specification's limits are in `signoff/sadrim.limits.toml`. Each row that is
not met, and each part not built, stands in `signoff/pending` with its reason.

## Blocks

| block | file | contents |
|---|---|---|
| S3 switch | `circuit/s3_switch.spice` | 60 um NMOS bootstrapped through a 0.89 pF MIM capacitor, 20 um PMOS, bottom-plate sequence, freewheel switch LX to CER |
| clamps | `circuit/clamp.spice` | S1 (45 um PMOS) and S2 (20 um NMOS) with tapered pre-drivers |
| precharge buffer | `circuit/precharge.spice` | res_high_po divider with replica diodes, push-pull follower on CER, fast mode for the wait |
| delay line | `circuit/delay_line.spice` | coded res_high_po reference, two starved stages, OUT (REFD) and TAP |
| comparator | `circuit/comparator.spice` | two PMOS holds on equal MIM capacitors, StrongARM with NMOS inputs, NOR latch |
| timing | `circuit/timing.spice` | EN retiming, REF gate, S3 pulse, clamp drives, freewheel, holds and strobe, CKCAL |
| reservoir | `circuit/reservoir.spice` | C_ER, eight 1 pF cap_mim_m3_1 units |
| top | `circuit/sadrim.spice` | the blocks above |

## Ports

| port | direction | function |
|---|---|---|
| VDD | supply | 1.8 V for the switch, clamps, timing and delay line |
| VDDA | supply | 1.8 V for the precharge buffer and the comparator |
| VSS | ground | |
| EN | input | high to run, low for power-down |
| REF | input | 500 MHz reference |
| CODE4..CODE0 | input | delay code |
| RESEN | input | resonant mode; low holds S3 open and puts the follower in its fast mode |
| CMPEN | input | search mode: comparator and freewheel on, clamps wait for the strobe |
| CKCAL | output | REF after the enable gate, clock of the calibration logic; stopped in run mode and in power-down |
| DEC | output | 1 when OUT was still rising as S3 opened |
| RSTN | output | the retimed enable, asynchronous reset of the calibration logic |
| OUT | output | clock to the slicer bank |
| LX | analog | inductor pin on the switch side |
| CER | analog | inductor pin on the reservoir side |

## Running it

The project needs ngspice 45, Python 3 with NumPy, pytest and Matplotlib, the SKY130
kit under `PDK_ROOT`, and `signoff`, the sign-off command installed on the design
machines. `signoff` judges every row of the specification; its last line is the
verdict, and only SIGNOFF PASS is signed off.

Set up, then run the main job (the handset bench at typical, with its plot):

```
python3 -m pip install numpy pytest matplotlib
make handset
```

`make handset` prints the bench's figures and writes `doc/handset_tt.png`. The test
command runs the project's own tests, then `signoff run` on each configuration in
`signoff/`, then prints the open items:

```
make check
```

Other targets: `make test` (the tests alone), `make sweep` (the code sweep at typical,
written to `doc/energy_code_tt.png`; not part of CI).

## Layout of the repository

| folder | contents |
|---|---|
| `circuit/` | the IP's subcircuits |
| `bench/` | ngspice benches: handset, clock, offset, powerdown, inverter; `bench/load/` holds the slicer bank and the bench's logic buffers; `bench/blocks/` the block benches |
| `tools/` | the clock measurement, the plots and the netlist build step |
| `tests/` | tests of the tools; `tests/faults/` the planted faults |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | design review, design failures, plots |
