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

## Results

Every figure below is from `signoff run signoff/sadrim.toml` as CI runs it (`make check`)
on commit 12fedc7, on the schematics with the comparator's extraction, unless the row
says otherwise. The clock rows come from the clock bench, which wakes with C_ER empty,
calibrates through the logic, runs, powers down with C_ER discharged and wakes again.
In that run the search ended at code 0 at every corner, because DEC never rose (open
item `search_timing`), so the clock rows are judged at code 0, not at the optimum.
Every corner's figure is in `build/signoff/sadrim/spec/values.csv` after a run.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| function_typical: slicer errors, handset bench, code 8 | 0 | 0 | | | | met |
| function: slicer errors after the wake | 0 | 0 | 0 | 0 | 0 | met |
| flat_top, x Vdd | at least 0.95 | 0.961 | 0.945 | 0.940 | 0.976 | open |
| flat_bottom, x Vdd | at most 0.05 | 0.034 | 0.051 | 0.072 | 0.048 | open |
| rise, ps | at most 250 | 232 | 295 | 271 | 194 | open |
| fall, ps | at most 250 | 221 | 248 | 264 | 222 | open |
| energy, C_L Vdd^2 | at most 0.85 | 1.72 | 1.60 | 1.67 | 1.77 | open |
| power, mW | at most 3.2 | 2.78 | | | | met |
| powerdown, uA | at most 5 | 1.58 | 1.96 | 2.16 | 2.20 | met |
| wake, ns | at most 200 | none | none | none | none | open |
| reservoir, % | at most 2 | 13.0 | 20.9 | 17.4 | 3.7 | open |
| offset sigma, 30 samples, mV (extracted) | at most 8 | 7.6 | | | | met |
| tapered inverter, same load, C_L Vdd^2 | | 1.18 | | | | reference |

"None" means that no run of good phases followed either wake, so the bench prints the
record's length plus 1 us (1402 ns). DONE rose 149.4 ns after EN at both wakes at every
corner.

The handset bench at tt (code 8, run mode, C_ER preset) gives rise 188 ps, fall 208 ps,
top 0.973 Vdd, bottom 0.016 Vdd, a C_ER error of 0.75 %, 1.29 C_L Vdd^2 and 2.09 mW
(`signoff sim signoff/sadrim.toml handset --corner tt`). Its own rows:

| row | limit | tt | status |
|---|---|---|---|
| release_rise, ps from the current zero | -24.5 to 24.5 | 5.0 | met |
| release_fall, ps from the current zero | -24.5 to 24.5 | 14.6 | met |
| device_voltage, V | at most 1.98 | 2.04 | open |
| junction_bias, V | at most 0.3 | 0.32 | open |
| lx_window, V | at most 0.3 | 0.09 | met |

The clock bench's device rows (at most 1.98 V and 0.3 V through every mode) are open at
2.45 to 2.72 V and 0.75 to 1.02 V, both on the freewheel switch while LX rings in the
wait and the search.

### Energy ledger

Each block on its own supply, from the energy bench (run mode, code 8 at tt and
ss_hot, C_L Vdd^2 per cycle, the change of C_ER's stored energy taken off the total):

| block | first cut, tt | tt | budget, tt | ss_hot | budget, ss_hot |
|---|---|---|---|---|---|
| S3 switch | 1.36 | 0.254 | 0.28 | 0.253 | 0.29 |
| top-up through S1 | 0.54 | 0.574 | 0.28 | 0.710 | 0.35 |
| S1 and S2 gates and pre-drivers | 0.19 | 0.144 | 0.13 | 0.145 | 0.13 |
| timing and delay line | 0.46 | 0.291 | 0.05 | 0.294 | 0.05 |
| precharge buffer and comparator (VDDA) | 0.03 | 0.029 | 0.03 | 0.007 | 0.03 |
| total | 2.57 | 1.29 | 0.77 | 1.40 | 0.85 |

The switch's own line is met; the top-up is not, because the switch takes 200 ps or
more to lift its gate and the closing clamp must therefore lead the release by 203 to
269 ps to keep the edges under 250 ps. The timing block and the line are six times over
their share; the S3 pulse path, with about 30 fF on S3ON pulsed twice a cycle, is the
largest part. Each attempt and its figures are in `doc/failures.rst`.

![Clock at the slicers, handset bench at tt, code 8](doc/handset_tt.png)

### Drawn comparator

The comparator is drawn by `layout/comparator.tcl` from the kit's device generators
(one row of single-finger devices, the input pair and the holds in common-centroid
order with dummies at the ends, metal3 channels). It passes the kit's KLayout and
Magic DRC and LVS in `signoff run signoff/sadrim_comparator.toml`, covers 7,760 um2,
and meets its offset row after extraction. Its plot (`make layout_plots`, written by
`tools/plot_layout.py`):

![Comparator layout](doc/comparator_layout.png)

The open items, each with its reason, are in `signoff/pending`; CI prints them last.

## Blocks

| block | file | contents |
|---|---|---|
| S3 switch | `circuit/s3_switch.spice`, `layout/s3_switch.tcl` | bootstrapped NMOS (width a parameter, 24 um) with its boot capacitor (13x the gate), gate drive and bottom-plate sequence, freewheel switch LX to CER |
| clamps | `circuit/clamp.spice`, `layout/clamp.tcl` | S1 (60 um PMOS, its source on a pin of its own) and S2 (20 um NMOS) with tapered pre-drivers |
| precharge buffer | `circuit/precharge.spice` | res_high_po divider with replica diodes, push-pull follower on CER, fast mode for the wait |
| delay line | `circuit/delay_line.spice` | coded res_high_po reference, starved stages for both edges, REFD and the clamp tap |
| comparator | `circuit/comparator.spice`, `layout/comparator.tcl` | two transmission-gate holds on equal MIM capacitors, StrongARM with NMOS inputs, SR latch reset in power-down |
| timing | `circuit/timing.spice` | EN retiming with a delayed clear, REF gate, S3 pulse, clamp drives, freewheel, holds and strobe, the search's clamp latches, CKCAL |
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
in `build/`), `make crossings` (each block's shortest bench at the crossings of the
ranges, configuration `bench/crossings.toml`, results in `doc/crossings.rst`). None of
these is part of CI.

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
| `doc/` | design review, design failures, the crossings, plots |
