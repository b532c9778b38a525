sadrim datasheet
================

sadrim is a resonant, energy-recovering clock driver for SKY130 at 1.8 V. It drives the
clock inputs of a sixteen-slicer StrongARM bank (1 pF with its wiring) at 500 MHz with
flat tops, swinging the output through half a cycle of an LC resonance between the
load and an 8 pF reservoir capacitor C_ER held at Vdd/2, through an external 20 nH
inductor. A bootstrapped switch S3 opens at zero inductor current and two clamps hold
the levels; a 5-bit delay line sets the S3 pulse, and a calibration logic sets its code
by a binary search on a StrongARM comparator at every wake.

Status: not released. Rows that are not met stand in the open items
(``signoff/pending``) with their reasons; they are listed below.

Block diagram
-------------

::

    VDD --[ S1 ]--+
                  +-- OUT --[ S3 ]-- LX ~~~ 20 nH, 18.7 Ohm ~~~ CER --+-- C_ER 8 pF
    VSS --[ S2 ]--+    |                                              +-- precharge buffer (VDDA)
                       +-- slicer bank, 1 pF
    REF, EN --> timing --> S1, S2, S3, freewheel, holds, strobe, CKCAL, RSTN
                  |  ^ REFD, TAP
                  v  |
              delay line <-- CODE[4:0] <-- calibration logic <-- DEC <-- comparator (on OUT)

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - type
     - direction
     - range
     - function
   * - VDD
     - supply
     - in
     - 1.71 to 1.89 V
     - S3 switch, clamps, timing block, delay line
   * - VDDA
     - supply
     - in
     - 1.71 to 1.89 V, equal to VDD
     - precharge buffer and comparator
   * - VSS
     - ground
     - in
     - 0 V
     -
   * - EN
     - digital
     - in
     - 0 / VDD
     - high to run, low for power-down
   * - REF
     - digital
     - in
     - 0 / VDD, 500 MHz, 50 ps edges, 50 Ohm source
     - reference clock
   * - CODE4..CODE0
     - digital
     - in
     - 0 / VDD
     - delay code, from the calibration logic
   * - RESEN, CMPEN
     - digital
     - in
     - 0 / VDD
     - resonant mode and search mode, from the calibration logic
   * - CKCAL
     - digital
     - out
     - 0 / VDD
     - REF after the enable gate, the logic's clock; stopped in run mode and power-down
   * - DEC
     - digital
     - out
     - 0 / VDD
     - comparator decision: 1 when OUT was still rising as S3 opened, or when the
       comparator did not decide
   * - RSTN
     - digital
     - out
     - 0 / VDD
     - retimed enable, the logic's asynchronous reset
   * - OUT
     - analog
     - out
     - 0 to VDD, 1 pF load
     - clock to the slicer bank
   * - LX
     - analog
     - inout
     - -0.3 to VDD + 0.3 V
     - inductor pin on the switch side
   * - CER
     - analog
     - inout
     - about VDD/2
     - inductor pin on the reservoir side

The calibration logic (``rtl/sadrim_cal.sv``, about 100 cells of sky130_fd_sc_hd) takes
CKCAL, RSTN and DEC and drives CODE, RESEN, CMPEN and DONE.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - passives
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.71 V
     - -20 C
     - high
   * - ss_hot
     - ss
     - 1.71 V
     - 85 C
     - high
   * - ff_hot
     - ff
     - 1.89 V
     - 85 C
     - low

External parts: a 20 nH inductor with a Q of 8 (18.7 Ohm in series) between LX and CER.
Load: sixteen StrongARM clock inputs along an RC wiring ladder, 1.00 pF at tt.

Modes and wake sequence
-----------------------

.. list-table::
   :header-rows: 1

   * - mode
     - EN, RESEN, CMPEN
     - what runs
   * - power-down
     - 0, 0, 0
     - S3 and S1 open, S2 closed, REF and CKCAL stopped at the input gate; no block
       draws bias current; CER floats
   * - wait
     - 1, 0, 0
     - S3 open, the clamps drive OUT as a plain clock; the follower charges CER in its
       fast mode
   * - search
     - 1, 1, 1
     - five binary-search steps of CODE on DEC from code 16, 20 ns each; the comparator
       compares OUT held at the S3 release with OUT 50 ps before
   * - run
     - 1, 1, 0
     - the code stays fixed, the comparator and the freewheel are off, the follower holds

A wake: EN rises; the logic leaves reset, waits twelve logic clocks (48 ns at 250 MHz)
while CER charges, runs the search, subtracts its code offset of 8, and raises DONE
about 150 ns after EN (150.4 to 150.5 ns in the clock bench at every corner). CKCAL then stops
until the next wake.

Characterisation
----------------

Every figure below comes from ``signoff run signoff/sadrim.toml`` on commit 1a16355, as
CI runs it, unless a row names another run. "Extracted" means the whole driver with the
S3 switch, the clamps and the comparator as their extracted layouts (capacitance only)
and the timing block, delay line, precharge buffer and reservoir on their schematics
with junction areas and estimated wire loads; "model" means the Python model
(``model/``); "RTL" and "flow" are the logic's own views. The clock rows come from the
clock bench, which starts from the power-down operating point, wakes at 5 ns with C_ER
empty, calibrates through the logic in d_cosim, runs to 605 ns, powers down with C_ER
discharged and wakes again at 625 ns to run to 1,225 ns. Function, flat_top,
flat_bottom, rise, fall, energy, power and reservoir are judged at each wake over every
cycle from EN + 200 ns to the end of that wake, 400 ns each, and the worse wake counts.
The search ended at code 31 and the logic set code 23 at both wakes at every corner
(open item ``search_timing``), so the clock rows are judged at code 23.

.. list-table::
   :header-rows: 1
   :widths: 30 12 9 9 9 9 10 12

   * - row
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - source
     - status
   * - function_typical: slicer errors, handset bench, code 23
     - 0
     - 0
     -
     -
     -
     - extracted
     - met
   * - function: slicer errors after the wake
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
     - met
   * - flat_top, x Vdd
     - >= 0.95
     - 0.964
     - 0.971
     - 0.965
     - 0.968
     - extracted
     - met
   * - flat_bottom, x Vdd
     - <= 0.05
     - 0.014
     - 0.012
     - 0.023
     - 0.023
     - extracted
     - met
   * - rise (20-80 %), ps
     - <= 250
     - 176
     - 225
     - 204
     - 210
     - extracted
     - met
   * - fall, ps
     - <= 250
     - 211
     - 217
     - 231
     - 238
     - extracted
     - met
   * - energy, C_L Vdd^2
     - <= 0.85 (stretch 0.6 at tt)
     - 1.67
     - 1.87
     - 1.88
     - 1.65
     - extracted
     - open, out of reach after three attempts
   * - power, mW
     - <= 3.2
     - 2.70
     -
     -
     -
     - extracted
     - met
   * - powerdown, uA, logic netlist included
     - <= 5
     - 1.71
     - 2.04
     - 2.26
     - 1.80
     - extracted
     - met
   * - wake, EN to calibrated clock, ns
     - <= 200
     - 157
     - none
     - none
     - none
     - extracted
     - open
   * - reservoir, C_ER against Vdd/2, %
     - <= 2
     - 1.33
     - 16.8
     - 12.2
     - 4.41
     - extracted
     - open
   * - offset sigma, 30 fixed-seed samples, OUT held at 0.8 Vdd (1.44 V), mV
     - <= 8
     - 7.28
     -
     -
     -
     - extracted comparator
     - met at 1.44 V
   * - model: model against transistors on energy, %
     - <= 10
     - 6.0
     - 0.4
     - 2.9
     - 7.3
     - model and extracted
     - met
   * - calibration_draws: calibrated code from the swept optimum, 1,000 draws, LSB
     - <= 1 (stretch)
     - 6
     - 10
     - 20
     - 6
     - model
     - unmet (stretch)
   * - inverter: tapered inverter at the same load, C_L Vdd^2
     - reference
     - 1.18
     -
     -
     -
     - schematic
     - reference
   * - logic_bench: failed checks of 1,961
     - 0
     - 0
     -
     -
     -
     - RTL on the model's curve
     - met
   * - logic_reset: unknown outputs after reset
     - 0
     - 0
     -
     -
     -
     - RTL
     - met
   * - flow_setup: worst setup slack, 5 % derate, ns
     - >= 0
     - 0.31 (slow), 0.795 (fast)
     -
     -
     -
     - flow
     - met
   * - flow_hold: worst hold slack, ns
     - >= 0
     - 0.043 (slow), 0.096 (fast)
     -
     -
     -
     - flow
     - met
   * - flow_route: route violations
     - 0
     - 0
     -
     -
     -
     - flow
     - met

The clock rows are met at these four corners but not over the whole operating range: at
1.71 V and 85 C, fall and flat top fail with ff and with tt transistors at code 23, the
code that the logic sets whenever the search ends at code 31 (open item
``clock_low_supply_hot``). The handset bench at code 23 with the drawn blocks extracted
(``signoff sim bench/crossings.toml handset --corner CORNER --at code=23`` on commit
0ba1361) gives a fall of 263 ps and a top of 0.947 Vdd with ff transistors and low
resistors and capacitors, and a fall of 254 ps and a top of 0.946 Vdd with tt
transistors. The clock bench there (``make crossings_clock`` on 60d3d6c, drawn blocks
extracted, the rest on their schematics) ended the search at code 31 and set code 23 at
both wakes, with a fall of 264 ps and a top of 0.947 Vdd with ff transistors and a fall
of 253 ps and a top of 0.947 Vdd with tt; its handset runs are in "Calibrated clock at
the crossings".
The handset bench there on cf1138f (``signoff sim bench/crossings.toml handset --corner
CORNER --at code=N``, drawn blocks extracted, the rest on their schematics) met every
clock row at codes 17 to 21 with ff transistors and 16 to 21 with tt, where 17 and 16
were the lowest codes run; code 22 missed the fall (253 ps) with ff and the top (0.9497
Vdd) with tt.

"None" means that no run of good phases followed a wake; the bench then prints the
record's length plus 1 us (2,225 ns). A good phase needs C_ER within 2 % of Vdd/2, which
it is not at ss_cold, ss_hot and ff_hot (the reservoir row). DONE rose 150.4 to 150.5 ns
after EN at both wakes at every corner. The offset's mean is 11.8 mV over the 30 samples (open item
``comparator_mean_offset``). The offset was measured with OUT held at 1.44 V. At about
0.9 to 1.1 V the holds track slowly (Design failures, "Tracking slow near 1 V whatever
the size") and the comparator does not decide reliably there, so the figure does not
hold at mid-rail.

The project's own rows on the handset bench (tt, code 23, run mode, C_ER preset) and the
clock bench's device rows:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - status
   * - release_rise, ps from the current zero
     - -24.5 to 24.5
     - -0.6
     -
     -
     -
     - met
   * - release_fall, ps from the current zero
     - -24.5 to 24.5
     - 12.9
     -
     -
     -
     - met
   * - device_voltage (handset), V
     - <= 1.98
     - 2.06
     -
     -
     -
     - open
   * - junction_bias (handset), V
     - <= 0.3
     - 0.27
     -
     -
     -
     - met
   * - lx_window (handset), V beyond the rails
     - <= 0.3
     - 0.27
     -
     -
     -
     - met
   * - clock_device_voltage, V
     - <= 1.98
     - 2.56
     - 2.64
     - 2.41
     - 2.42
     - open
   * - clock_junction_bias, V
     - <= 0.3
     - 0.94
     - 0.96
     - 0.75
     - 0.85
     - open
   * - clock_lx_window, V beyond the rails
     - <= 0.3
     - 0.94
     - 0.96
     - 0.75
     - 0.85
     - open

At every corner the clock bench's worst device is the freewheel switch (drain to gate
of xfn, of xfp at ff_hot) and its worst junction the drain of xfp, where LX passes the
rails. The handset bench at the same code stays within 0.27 V at tt, so the excess
falls in the wake or the search; it has not been traced in time.

Model
~~~~~

The model bench (``python3 -m model.bench``) runs the block benches at the corner
(timing and delay line, the power path, the load on OUT, the line's delay against code,
the precharge buffer, the bank and the comparator's .noise), builds the lumped model of
the power path from their figures, calibrates on the model's own search curve and
compares its energy with a 30 ns run of the whole driver (handset deck, extracted) at that
code. The comparator's noise is an estimate from .noise at the integration-phase
operating point.

.. list-table::
   :header-rows: 1

   * - corner
     - model's code
     - model, C_L Vdd^2
     - transistors, C_L Vdd^2
     - error, %
     - model's swept optimum
     - calibration miss, LSB
     - noise (estimate), mV
   * - tt
     - 23
     - 1.568
     - 1.669
     - 6.0
     - 25
     - 6
     - 0.40
   * - ss_cold
     - 23
     - 1.889
     - 1.881
     - 0.4
     - 31
     - 10
     - 0.36
   * - ss_hot
     - 18
     - 1.903
     - 1.960
     - 2.9
     - 31
     - 20
     - 0.50
   * - ff_hot
     - 20
     - 1.580
     - 1.705
     - 7.3
     - 23
     - 6
     - 0.45

The model reads 0.10 C_L Vdd^2 low at tt, 0.06 low at ss_hot and 0.13 low at ff_hot,
and 0.01 high at ss_cold; the gap is not explained. At ss_cold and ss_hot its energy still falls
slowly up to code 31, so its optimum sits at the end of the range and the calibration
miss is large.

Energy ledger
~~~~~~~~~~~~~

Each block on its own supply, energy bench, run mode, code 23, extracted, C_L Vdd^2 per
cycle (goals of the project's configuration, all open):

.. list-table::
   :header-rows: 1

   * - block
     - tt
     - budget, tt
     - ss_hot
     - budget, ss_hot
   * - S3 switch
     - 0.359
     - 0.28
     - 0.349
     - 0.29
   * - top-up through S1
     - 0.728
     - 0.28
     - 0.965
     - 0.35
   * - S1 and S2 gates and pre-drivers
     - 0.229
     - 0.13
     - 0.229
     - 0.13
   * - timing and delay line
     - 0.330
     - 0.05
     - 0.331
     - 0.05
   * - precharge buffer and comparator (VDDA)
     - 0.022
     - 0.03
     - 0.005
     - 0.03
   * - total
     - 1.67
     - 0.77
     - 1.87
     - 0.85

Planted faults
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - fault
     - slip
     - caught by
   * - ref_gate_polarity (circuit)
     - both REF input gates on the inverted enable
     - function_typical, 144 errors at tt
   * - clamp_polarity (circuit and layout)
     - the S1 pre-driver fed from its first stage, so S1 has the wrong polarity
     - function_typical, 64 errors at tt
   * - line_code_bits (circuit)
     - CODE0 and CODE3 swapped at the line's instance in the top
     - missed: the model row passes, 0.2 to 8.8 % (listed in the open items)
   * - comparator_pair_gate (layout)
     - one unit of the input pair on the wrong hold
     - LVS of the comparator
   * - search_last_decision (logic)
     - the code offset taken before the last decision
     - logic_bench, 52 failed checks

Drawn blocks
------------

.. list-table::
   :header-rows: 1

   * - block
     - area, um2
     - wiring, fF
     - DRC
     - LVS
     - sign-off
   * - S3 switch
     - 3,510
     - 229
     - 0 errors
     - match
     - PASS
   * - clamps
     - 1,291
     - 150
     - 0 errors
     - match
     - PASS
   * - comparator
     - 8,586
     - 499
     - 0 errors
     - match
     - PASS

The calibration logic routes in the kit's stock OpenROAD flow on sky130_fd_sc_hd to 120
cells and 1,321 um2 with no violation.

Curves
------

Clock at the slicers, handset bench, tt, code 23, extracted (sign-off run on 1a16355,
``tools/plot_clock.py``):

.. image:: handset_tt.png

Energy and edges against the code, handset bench at tt, extracted (a sweep of codes 4 to
20 on f272555 outside CI, on the delay line before its range was shortened, so its codes
are not today's, ``signoff sim signoff/sadrim.toml handset --corner tt --at
code=...``, ``tools/plot_sweep.py``; the energy falls to 1.545 at code 20, where the rise
reaches 253 ps and the releases are late):

.. image:: energy_code_tt.png

Energy at each corner after calibration against the tapered inverter (sign-off run on
1a16355, ``tools/plot_corners.py``; 1.39 to 1.59 times the inverter's 1.18):

.. image:: energy_corners.png

The wake from EN to the calibrated clock, clock bench, tt, first wake (sign-off run on
1a16355, ``tools/plot_wake.py``; the search ends at code 31 and the logic sets code 23):

.. image:: wake_tt.png

Layouts (``make layout_plots``):

.. image:: s3_switch_layout.png
.. image:: clamp_layout.png
.. image:: comparator_layout.png

Open items
----------

Every row above marked open, and the design items behind them, stand in
``signoff/pending`` with their reasons and best figures; CI prints them last. The main
ones: the search's sensor, whose null lies near or past code 31 at every corner, so that
the code offset alone sets the run code; C_ER's level at the slow corners, which keeps
the wake and reservoir rows open at three corners; the energy (out of reach after three
recorded attempts: the drawn switch's late boost and the timing block's cost); device
stress from LX ringing in the wake or the search; the power-down bench's CPU time with
the logic on the kit's cells, whose netlists carry no junction areas.
