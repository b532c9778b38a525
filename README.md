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
Icarus. The S3 switch, the clamps and the comparator are drawn (`layout/`) from the kit's
device generators, and every whole-driver bench simulates their extraction; the other
blocks are schematics with junction areas and estimated wire loads.

## Results

Every figure below is from `signoff run signoff/sadrim.toml` on commit 1a16355, as CI
runs it, with the S3 switch, the clamps and the comparator drawn and extracted and the
other blocks on their schematics. The clock rows come from the clock bench, which starts
from the power-down operating point, wakes at 5 ns with C_ER empty, calibrates through
the logic, runs to 605 ns, powers down with C_ER discharged and wakes again at 625 ns to
run to 1,225 ns. Function, flat_top, flat_bottom, rise, fall, energy, power and
reservoir are judged at each wake over every cycle from EN + 200 ns to the end of that
wake, 400 ns each, and the worse wake counts. The search ended at code 31 and the logic
set code 23 at both wakes at every corner (open item `search_timing`), so the clock
rows are judged at code 23. Every corner's figure is in
`build/signoff/sadrim/spec/values.csv` after a run.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| function_typical: slicer errors, handset bench, code 23 | 0 | 0 | | | | met |
| function: slicer errors after the wake | 0 | 0 | 0 | 0 | 0 | met |
| flat_top, x Vdd | at least 0.95 | 0.964 | 0.971 | 0.965 | 0.968 | met |
| flat_bottom, x Vdd | at most 0.05 | 0.014 | 0.012 | 0.023 | 0.023 | met |
| rise, ps | at most 250 | 176 | 225 | 204 | 210 | met |
| fall, ps | at most 250 | 211 | 217 | 231 | 238 | met |
| energy, C_L Vdd^2 | at most 0.85 | 1.67 | 1.87 | 1.88 | 1.65 | open |
| power, mW | at most 3.2 | 2.70 | | | | met |
| powerdown, uA, logic netlist included | at most 5 | 1.71 | 2.04 | 2.26 | 1.80 | met |
| wake, ns | at most 200 | 157 | none | none | none | open |
| reservoir, % | at most 2 | 1.33 | 16.8 | 12.2 | 4.41 | open |
| offset sigma, 30 samples, OUT held at 0.8 Vdd (1.44 V), mV (extracted) | at most 8 | 7.28 | | | | met at 1.44 V |
| model: model against the transistors on energy, % | at most 10 | 6.0 | 0.4 | 2.9 | 7.3 | met |
| calibration_draws: code from the swept optimum, 1,000 model draws, LSB | at most 1 (stretch) | 6 | 10 | 20 | 6 | unmet |
| tapered inverter, same load, C_L Vdd^2 | | 1.18 | | | | reference |
| logic_bench: failed checks of 1,961, RTL on the model's curve | 0 | 0 | | | | met |
| logic_reset: unknown outputs after reset, Icarus | 0 | 0 | | | | met |
| flow_setup: worst setup slack, slow and fast, 5 % derate, ns | at least 0 | 0.31 | | | | met |
| flow_hold: worst hold slack, ns | at least 0 | 0.043 | | | | met |
| flow_route: route violations | 0 | 0 | | | | met |

The clock rows are met at these four corners but not over the whole operating range: at
1.71 V and 85 C, fall and flat top fail with ff and with tt transistors at code 23, the
code that the logic sets whenever the search ends at code 31 (open item
`clock_low_supply_hot`). The handset bench at code 23 with the drawn blocks extracted
(`signoff sim bench/crossings.toml handset --corner CORNER --at code=23` on commit
0ba1361) gives a fall of 263 ps and a top of 0.947 Vdd with ff transistors and low
resistors and capacitors, and a fall of 254 ps and a top of 0.946 Vdd with tt
transistors. The clock bench there (`make crossings_clock` on 60d3d6c, drawn blocks
extracted, the rest on their schematics) ended the search at code 31 and set code 23 at
both wakes, with a fall of 264 ps and a top of 0.947 Vdd with ff transistors and a fall
of 253 ps and a top of 0.947 Vdd with tt; its handset runs are in "Calibrated clock at
the crossings".
The handset bench there on cf1138f (`signoff sim bench/crossings.toml handset --corner
CORNER --at code=N`, drawn blocks extracted, the rest on their schematics) met every
clock row at codes 17 to 21 with ff transistors and 16 to 21 with tt, where 17 and 16
were the lowest codes run; code 22 missed the fall (253 ps) with ff and the top (0.9497
Vdd) with tt.

"None" means that no run of good phases followed a wake, so the bench prints the
record's length plus 1 us (2,225 ns); a good phase needs C_ER within 2 % of Vdd/2, which
it is not at ss_cold, ss_hot and ff_hot (the reservoir row). DONE rose 150.4 to 150.5 ns
after EN at both wakes at every corner. The offset's mean over the 30 samples is 11.8 mV on the extraction (open item
`comparator_mean_offset`). The offset was measured with OUT held at 1.44 V. At about 0.9
to 1.1 V the holds track slowly (Design failures, "Tracking slow near 1 V whatever the
size") and the comparator does not decide reliably there, so the figure does not hold at
mid-rail.

The handset bench at tt (code 23, run mode, C_ER preset) gives rise 175 ps, fall 211 ps,
top 0.963 Vdd, bottom 0.013 Vdd, a C_ER error of 1.2 %, 1.67 C_L Vdd^2 and 2.70 mW
(`signoff sim signoff/sadrim.toml handset --corner tt`). Code 23 is the code that the
logic sets at every corner when the search ends at code 31. Its own rows:

| row | limit | tt | status |
|---|---|---|---|
| release_rise, ps from the current zero | -24.5 to 24.5 | -0.6 | met |
| release_fall, ps from the current zero | -24.5 to 24.5 | 12.9 | met |
| device_voltage, V | at most 1.98 | 2.06 | open |
| junction_bias, V | at most 0.3 | 0.27 | met |
| lx_window, V | at most 0.3 | 0.27 | met |

After the same sign-off run, `make settled` ran the handset bench at code 23 at each
corner with the line's bias settled (drawn blocks extracted, the others on their
schematics): no slicer error, top 0.963 to 0.969 Vdd, rise 175
to 227 ps and fall 211 to 237 ps (`doc/settled.rst`, "Clock at the calibrated codes").

The clock bench's device rows (at most 1.98 V and 0.3 V through every mode) are open at
2.41 to 2.64 V and 0.75 to 0.96 V. At every corner the worst device is the freewheel
switch (drain to gate of xfn, of xfp at ff_hot) and the worst junction the drain of xfp,
where LX passes the rails by 0.75 to 0.96 V. The handset bench at the same code stays
within 0.27 V at tt, so the excess falls in the wake or the search; it has not been
traced in time.

### Energy ledger

Each block on its own supply, from the energy bench (run mode, code 23 at tt and
ss_hot, C_L Vdd^2 per cycle, the change of C_ER's stored energy taken off the total):

| block | first cut, tt | schematic, code 8, tt | drawn, tt | budget, tt | drawn, ss_hot | budget, ss_hot |
|---|---|---|---|---|---|---|
| S3 switch | 1.36 | 0.254 | 0.359 | 0.28 | 0.349 | 0.29 |
| top-up through S1 | 0.54 | 0.574 | 0.728 | 0.28 | 0.965 | 0.35 |
| S1 and S2 gates and pre-drivers | 0.19 | 0.144 | 0.229 | 0.13 | 0.229 | 0.13 |
| timing and delay line | 0.46 | 0.291 | 0.330 | 0.05 | 0.331 | 0.05 |
| precharge buffer and comparator (VDDA) | 0.03 | 0.029 | 0.022 | 0.03 | 0.005 | 0.03 |
| total | 2.57 | 1.29 | 1.67 | 0.77 | 1.87 | 0.85 |

The schematic column is the energy bench on d05eea2, before the S3 switch and the clamps were drawn (the comparator extracted, the rest schematic). The drawn
switch's wiring on its gate and plate costs boost and makes it conduct later, which
moves energy into the top-up; the clamps were widened to 60 and 20 um to hold the tops
at the slow corners. The switch still needs 150 to 430 ps to lift its gate, so the
closing clamp must lead the release by 160 to 300 ps and S1 carries a large part of
each edge. The energy row is unmet after the three recorded attempts at ss_hot; each
attempt and its figures are in `doc/failures.rst`.

![Clock at the slicers, handset bench at tt, code 23](doc/handset_tt.png)

### Drawn blocks

The S3 switch, the clamps and the comparator are drawn by `layout/s3_switch.tcl`,
`layout/clamp.tcl` and `layout/comparator.tcl` from the kit's device generators through
the placement and routing procedures of `layout/place_route.tcl` (one row of
single-finger devices, each in its own guard ring, metal3 channels, load current on
wide straps). Each passes the kit's KLayout and Magic DRC and LVS in its own
configuration, and every whole-driver bench simulates its extraction (capacitance only).
In the comparator the input pair and the holds are in common-centroid order with
dummies at the ends.

| block | configuration | area, um2 | wiring, fF | sign-off |
|---|---|---|---|---|
| S3 switch | `signoff/sadrim_s3_switch.toml` | 3,510 | 229 | PASS |
| clamps | `signoff/sadrim_clamp.toml` | 1,291 | 150 | PASS |
| comparator | `signoff/sadrim_comparator.toml` | 8,586 | 499 | PASS |

Plots (`make layout_plots`, written by `tools/plot_layout.py`):

![S3 switch layout](doc/s3_switch_layout.png)
![Clamp layout](doc/clamp_layout.png)
![Comparator layout](doc/comparator_layout.png)

Four of the five planted faults are caught in CI: `ref_gate_polarity` (144 slicer errors
at tt), `clamp_polarity` (64, the slip drawn in the clamp layout as well),
`search_last_decision` (the code offset taken before the last decision, 52 failed checks
of the logic bench) and `comparator_pair_gate` (a unit of the input pair on the wrong
hold, caught by LVS). `line_code_bits` (CODE0 and CODE3 swapped at the line's instance in
the top) is missed: the model row still passes at every corner, 0.2 to 8.8 %, and it
stands in `signoff/pending` as a listed miss.

The model (`model/`, `python3 -m model.bench`, the `model` bench) runs its block benches
at each corner (timing and delay line, the power path, the load on OUT, the line's delay
against code, the precharge buffer, the bank and the comparator's .noise, with the drawn
blocks extracted), builds a lumped model of the power path from their figures, and
compares its energy at its own calibrated code with a 30 ns whole-driver run at that code:
6.0, 0.4, 2.9 and 7.3 % at tt, ss_cold, ss_hot and ff_hot, at its codes 23, 23, 18 and
20. It reads low at tt, ss_hot and ff_hot. Over 1,000 fixed-seed draws of offset and noise its
calibrated code lies up to 6, 10, 20 and 6 LSB from its swept optimum (the stretch row):
at the slow corners its energy still falls at code 31. The comparator's
noise is an estimate from .noise (0.36 to 0.50 mV input-referred).

The calibration logic's reset test, its self-checking bench and its run through the
kit's stock OpenROAD flow on sky130_fd_sc_hd (`flow/`, slow and fast Liberty, 5 % derate,
routed; 120 cells, 1,321 um2; setup slack 0.31 and 0.795 ns, hold slack 0.043 and 0.096 ns
at the slow and fast corners) are benches of `signoff/sadrim.toml`; the logic figures in
the table come from them, not from a circuit simulation. The self-checking bench
(`tb/sadrim_cal_tb.sv`, run by `tools/logic_bench.py`) takes the comparator's decisions
from the model's search curve at tt (`python3 -m model.search`), with one offset drawn per
die and noise per decision, and compares CODE, RESEN, CMPEN and DONE after every wake
with a reference search of its own: 164 wakes (50 dies twice, a reset in the search, 63
directed dies that reach every search result) and 1,961 checks.

The power-down bench runs the logic's synthesised netlist on the kit's cell netlists
(`make build` through the flow's own synthesis step, `tools/logic_netlist.py`) on its own
supply, driving the mode and code pins; its share is 0.032 uA at tt and 0.056 uA at
ff_hot. The kit's cell netlists carry no junction areas, so their junction leakage is
not counted (open item `powerdown_bench_time`).

The datasheet is `doc/datasheet.rst`; its plots come from this run
(`make datasheet_plots` after `make check`) and from a code sweep of the handset bench.

CI on a clean clone of 15f16de with an empty HOME: 3,149 s wall and 278 CPU-minutes on
8 cores (install 6 s, build 46 s, tests and sign-off 3,097 s); 210 tests passed. That is
over the 200 CPU-minutes aimed at, and at about 139 minutes on 2 cores over CI's 120;
the clock bench's two wakes at four corners, 37 to 40 minutes a corner, are the bulk
(open item `clock_bench_time`). The same benches and circuits took 207 CPU-minutes and
2,307 s on a93ec3c in an earlier session.

The open items, each with its reason, are in `signoff/pending`; CI prints them last.

## Blocks

| block | file | contents |
|---|---|---|
| S3 switch | `circuit/s3_switch.spice`, `layout/s3_switch.tcl` | bootstrapped NMOS (width a parameter, 24 um) with its boot capacitor (13x the gate), gate drive and bottom-plate sequence, freewheel switch LX to CER |
| clamps | `circuit/clamp.spice`, `layout/clamp.tcl` | S1 (60 um PMOS, its source on a pin of its own) and S2 (20 um NMOS) with tapered pre-drivers |
| precharge buffer | `circuit/precharge.spice` | res_high_po divider with replica diodes, push-pull follower on CER, fast mode for the wait |
| delay line | `circuit/delay_line.spice` | coded res_high_po reference of 31 equal units into an eightfold diode stack (522 to 866 ps at tt), starved stages for both edges, REFD and the clamp tap |
| comparator | `circuit/comparator.spice`, `layout/comparator.tcl` | two transmission-gate holds on equal MIM capacitors, StrongARM with NMOS inputs, SR latch reset in power-down |
| timing | `circuit/timing.spice` | EN retiming with a delayed clear, REF gate, S3 pulse, clamp drives, freewheel, holds and strobe, the search's clamp windows, DEC from the inverted comparator output, CKCAL |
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
| DEC | output | 1 when OUT was still rising as S3 opened, or when the comparator did not decide |
| RSTN | output | the retimed enable, asynchronous reset of the calibration logic |
| OUT | output | clock to the slicer bank |
| LX | analog | inductor pin on the switch side |
| CER | analog | inductor pin on the reservoir side |

## Running it

The project needs ngspice 45 (with its d_cosim code model), Icarus Verilog, Magic, the
SKY130 kit under `PDK_ROOT`, the kit's stock OpenROAD flow under `FLOW_HOME` with yosys and
OpenROAD, Python 3 with NumPy, pytest and Matplotlib, and `signoff`,
the sign-off command installed on the design machines. `signoff` judges every row of
the specification and its checks of the drawn blocks (DRC, LVS, extraction); its last
line is the verdict, and only SIGNOFF PASS is signed off.

```
python3 -m pip install numpy pytest matplotlib
make build          # netlist checks, the energy bench's top, the device-voltage check, the RTL, the logic on the kit's cells, the layout
make handset        # the main job: handset bench at typical, plot in build/handset_tt.png
make check          # the project's tests, then signoff run on every configuration, then the open items
```

Other targets: `make test` (the tests alone), `make split` (rewrites the energy bench's
top after a change of `circuit/sadrim.spice`), `make sweep` (energy and edges against the
code at typical, in `build/`), `make s3_sweep` (energy against the S3 width at typical,
in `build/`), `make datasheet_plots` (the datasheet's plots from the last `make check`), `make settled` (the handset bench at each corner's calibrated codes from the last `make check`, table in `doc/settled.rst`), `make crossings` (each block's shortest bench at the crossings of the
ranges, configuration `bench/crossings.toml`, results in `doc/crossings.rst`), `make crossings_clock` (the clock bench at ff and tt, 1.71 V, 85 C, then the handset bench at the codes that the logic set there, table in `doc/crossings_clock.rst`). None of
these is part of CI.

## Layout of the repository

| folder | contents |
|---|---|
| `circuit/` | the IP's subcircuits |
| `rtl/` | the calibration logic |
| `flow/` | the calibration logic's run through the kit's stock OpenROAD flow (the `flow` bench, `flow/run_flow.py`) |
| `tb/` | the calibration logic's reset test and self-checking bench in Icarus (the `logic` bench, run by `tools/logic_reset.py` and `tools/logic_bench.py`) |
| `model/` | the Python model of energy and calibration, its command bench and its generated parameter files |
| `layout/` | Magic scripts of the drawn blocks and their placement and routing procedures |
| `bench/` | ngspice benches: handset, energy, clock, search, offset, powerdown, inverter; `bench/load/` holds the slicer bank and the bench's logic buffers; `bench/blocks/` the block benches |
| `tools/` | the clock, release and energy measurements, the supply split of the top, the device-voltage check, plots |
| `tests/` | tests of the tools; `tests/cases/` their inputs; `tests/faults/` the planted faults |
| `signoff/` | the configurations, the locked limits and the open items |
| `doc/` | design review, design failures, the crossings, plots |
