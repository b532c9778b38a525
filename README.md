# sadrim

sadrim is a resonant, energy-recovering clock driver on SKY130 for the sixteen-slicer
bank of a burst-mode optical receiver. It drives a flat-topped 500 MHz clock into 1 pF
(the clock inputs of sixteen StrongARM slicers and their wiring) by swinging the
output through half a cycle of an LC resonance: an external 20 nH inductor and an
8 pF reservoir capacitor (C_ER, inside the IP, held at Vdd/2) move the load charge
back and forth, a bootstrapped switch (S3) opens at zero inductor current, and two
clamps (S1, S2) hold the flat tops. The width of the S3 pulse comes from a 5-bit
delay line, and at each wake a calibration logic sets its code by a binary search on
the decisions of a StrongARM comparator.

```
 VDD --[ S1 ]--+
               +-- OUT --[ S3 ]-- LX ~~~ 20 nH ~~~ CER --+-- C_ER 8 pF
 VSS --[ S2 ]--+    |                                    +-- precharge buffer (VDDA)
                    +-- slicer bank, 1 pF
 REF, EN --> timing --> S1, S2, S3, freewheel, holds, strobe, CKCAL, RSTN
               |  ^ REFD, TAP
               v  |
           delay line <-- CODE[4:0] <-- calibration logic <-- DEC <-- comparator (on OUT)
```

The analog blocks are hand-written SPICE subcircuits on nfet_01v8 and pfet_01v8 at
1.8 V, one block a file in `circuit/`. The calibration logic is SystemVerilog in
`rtl/`, simulated inside the whole-driver clock bench through ngspice's d_cosim with
Icarus. The comparator is drawn (`layout/`) from the kit's device generators, and every
whole-driver bench simulates its extraction; the other blocks are still schematics with
junction areas and estimated wire loads.

RESULTS_PLACEHOLDER

## Blocks

| block | file | contents |
|---|---|---|
| S3 switch | `circuit/s3_switch.spice` | bootstrapped NMOS (width a parameter, 24 um) with its boot capacitor, gate drive and bottom-plate sequence, freewheel switch LX to CER |
| clamps | `circuit/clamp.spice` | S1 (45 um PMOS, its source on a pin of its own) and S2 (NMOS at S1's on-resistance) with tapered pre-drivers |
| precharge buffer | `circuit/precharge.spice` | res_high_po divider with replica diodes, push-pull follower on CER, fast mode for the wait |
| delay line | `circuit/delay_line.spice` | coded res_high_po reference, starved stages for both edges, REFD and the clamp tap |
| comparator | `circuit/comparator.spice`, `layout/comparator.tcl` | two PMOS holds on equal MIM capacitors, StrongARM with NMOS inputs, SR latch reset in power-down |
| timing | `circuit/timing.spice` | EN retiming with a delayed clear, REF gate, S3 pulse, clamp drives, freewheel, holds and strobe, CKCAL |
| reservoir | `circuit/reservoir.spice` | C_ER, eight 1 pF cap_mim_m3_1 units |
| top | `circuit/sadrim.spice` | the blocks above |
| calibration | `rtl/sadrim_cal.sv` | wait, five-step binary search of CODE on DEC, code offset, RESEN, CMPEN, DONE |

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

The project needs ngspice 45 (with its d_cosim code model), Icarus Verilog, Magic, the
SKY130 kit under `PDK_ROOT`, Python 3 with NumPy, pytest and Matplotlib, and `signoff`,
the sign-off command installed on the design machines. `signoff` judges every row of
the specification and its checks of the drawn blocks (DRC, LVS, extraction); its last
line is the verdict, and only SIGNOFF PASS is signed off.

```
python3 -m pip install numpy pytest matplotlib
make build          # netlist checks, the energy bench's top, the device-voltage check, the RTL, the layout
make handset        # the main job: handset bench at typical, plot in build/handset_tt.png
make check          # the project's tests, then signoff run on every configuration, then the open items
```

Other targets: `make test` (the tests alone), `make split` (rewrites the energy bench's
top after a change of `circuit/sadrim.spice`), `make sweep` (energy and edges against the
code at typical, in `build/`), `make s3_sweep` (energy against the S3 width at typical,
in `build/`). None of these is part of CI.

## Layout of the repository

| folder | contents |
|---|---|
| `circuit/` | the IP's subcircuits |
| `rtl/` | the calibration logic |
| `layout/` | Magic scripts of the drawn blocks and their placement and routing procedures |
| `bench/` | ngspice benches: handset, energy, clock, search, offset, powerdown, inverter; `bench/load/` holds the slicer bank and the bench's logic buffers; `bench/blocks/` the block benches |
| `tools/` | the clock, release and energy measurements, the supply split of the top, the device-voltage check, plots |
| `tests/` | tests of the tools; `tests/cases/` their inputs; `tests/faults/` the planted faults |
| `signoff/` | the configurations, the locked limits and the open items |
| `doc/` | design review, design failures, plots |
