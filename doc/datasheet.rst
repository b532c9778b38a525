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
     - comparator decision: 1 when OUT was still rising as S3 opened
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
while CER charges, runs the search, subtracts its code offset of 4, and raises DONE
about 150 ns after EN (149.4 ns in the clock bench at every corner). CKCAL then stops
until the next wake.

Characterisation
----------------

Every figure below comes from the CI run on commit f272555 (``make check``: ``signoff
run signoff/sadrim.toml``), unless a row names another run. "Extracted" means the
whole driver with the S3 switch, the clamps and the comparator as their extracted
layouts (capacitance only) and the timing block, delay line, precharge buffer and
reservoir on their schematics with junction areas and estimated wire loads; "model"
means the Python model (``model/``); "RTL" and "flow" are the logic's own views. The
clock rows come from the clock bench, which wakes with C_ER empty, calibrates through
the logic in d_cosim, runs, powers down and wakes again. It judges function, flat_top,
flat_bottom, rise, fall, energy, power and reservoir over 182 to 214 ns, the 32 ns after
the first wake's DONE. The second wake gives only its wake time and its code. The
search does not yet find the optimum (open items ``search_timing`` and
``line_bias_settling``): it ended at code 0 at both wakes at tt and ff_hot, at 10 and 20
at ss_cold and at 11 and 0 at ss_hot, and the clock rows are judged at those codes. At
ss_cold and ss_hot a whole-driver run with the logic fails flat_top, fall and function
later in the burst: the calibration ends on codes at which the top sinks below 0.95 Vdd
and the fall grows past 250 ps as the line's bias moves on after DONE, and once the bias
has settled at such a code the clock is lost and the slicers decide wrongly (open item
``clock_late_in_burst``).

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
   * - function_typical: slicer errors, handset bench, code 14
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
     - 0 in the window, fails later in the burst
     - 0 in the window, fails later in the burst
     - 0
     - extracted
     - met at tt and ff_hot, fails at ss_cold and ss_hot
   * - flat_top, x Vdd
     - >= 0.95
     - 0.984
     - 0.975 in the window, fails later in the burst
     - 0.976 in the window, fails later in the burst
     - 0.989
     - extracted
     - met at tt and ff_hot, fails at ss_cold and ss_hot
   * - flat_bottom, x Vdd
     - <= 0.05
     - 0.007
     - 0.015
     - 0.035
     - 0.014
     - extracted
     - met
   * - rise (20-80 %), ps
     - <= 250
     - 196
     - 252
     - 232
     - 164
     - extracted
     - open
   * - fall, ps
     - <= 250
     - 158
     - 174 in the window, fails later in the burst
     - 202 in the window, fails later in the burst
     - 165
     - extracted
     - met at tt and ff_hot, fails at ss_cold and ss_hot
   * - energy, C_L Vdd^2
     - <= 0.85 (stretch 0.6 at tt)
     - 1.91
     - 1.89
     - 1.95
     - 1.99
     - extracted
     - open, out of reach after three attempts
   * - power, mW
     - <= 3.2
     - 3.10
     -
     -
     -
     - extracted
     - met
   * - powerdown, uA, logic netlist included
     - <= 5
     - 1.64
     - 1.95
     - 2.16
     - 1.95
     - extracted
     - met
   * - wake, EN to calibrated clock, ns
     - <= 200
     - 152
     - none
     - none
     - none
     - extracted
     - open
   * - reservoir, C_ER against Vdd/2, %
     - <= 2
     - 0.02
     - 3.97
     - 3.00
     - 5.26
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
     - 7.9
     - 9.3
     - 1.5
     - 9.9
     - model and extracted
     - met
   * - calibration_draws: calibrated code from the swept optimum, 1,000 draws, LSB
     - <= 1 (stretch)
     - 5
     - 22
     - 26
     - 5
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

"None" means that no run of good phases followed a wake; the bench then prints the
record's length plus 1 us (1402 ns). DONE rose 149.4 ns after EN at both wakes at every
corner. The offset's mean is 11.8 mV over the 30 samples (open item
``comparator_mean_offset``). The offset was measured with OUT held at 1.44 V. At about
0.9 to 1.1 V the holds track slowly (Design failures, "Tracking slow near 1 V whatever
the size") and the comparator does not decide reliably there, so the figure does not
hold at mid-rail.

The project's own rows on the handset bench (tt, code 14, run mode, C_ER preset) and the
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
     - 0.6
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
     - 2.03
     -
     -
     -
     - open
   * - junction_bias (handset), V
     - <= 0.3
     - 0.24
     -
     -
     -
     - met
   * - lx_window (handset), V beyond the rails
     - <= 0.3
     - 0.24
     -
     -
     -
     - met
   * - clock_device_voltage, V
     - <= 1.98
     - 2.16
     - 2.21
     - 2.04
     - 2.22
     - open
   * - clock_junction_bias, V
     - <= 0.3
     - 0.36
     - 0.50
     - 0.32
     - 0.33
     - open
   * - clock_lx_window, V beyond the rails
     - <= 0.3
     - 0.001
     - 0.50
     - 0.24
     - 0.001
     - open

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
     - 12
     - 1.592
     - 1.728
     - 7.9
     - 15
     - 5
     - 0.40
   * - ss_cold
     - 12
     - 1.736
     - 1.915
     - 9.3
     - 31
     - 22
     - 0.36
   * - ss_hot
     - 8
     - 1.975
     - 2.004
     - 1.5
     - 31
     - 26
     - 0.50
   * - ff_hot
     - 10
     - 1.627
     - 1.805
     - 9.9
     - 14
     - 5
     - 0.45

The model reads low at every corner: its top-up is about 0.1 C_L Vdd^2 below the
transistors' at tt, unexplained so far. At ss_cold and ss_hot its energy still falls
slowly up to code 31, so its optimum sits at the end of the range and the calibration
miss is large.

Energy ledger
~~~~~~~~~~~~~

Each block on its own supply, energy bench, run mode, code 14, extracted, C_L Vdd^2 per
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
     - 0.717
     - 0.28
     - 0.961
     - 0.35
   * - S1 and S2 gates and pre-drivers
     - 0.229
     - 0.13
     - 0.229
     - 0.13
   * - timing and delay line
     - 0.329
     - 0.05
     - 0.329
     - 0.05
   * - precharge buffer and comparator (VDDA)
     - 0.022
     - 0.03
     - 0.005
     - 0.03
   * - total
     - 1.65
     - 0.77
     - 1.86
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
     - model, 22.2 % at ff_hot
   * - comparator_pair_gate (layout)
     - one unit of the input pair on the wrong hold
     - LVS of the comparator
   * - search_last_decision (logic)
     - the code offset taken before the last decision
     - logic_bench, 78 failed checks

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

Clock at the slicers, handset bench, tt, code 14, extracted (CI run on f272555,
``tools/plot_clock.py``):

.. image:: handset_tt.png

Energy and edges against the code, handset bench at tt, extracted (a sweep of codes 4 to
20 on f272555 outside CI, ``signoff sim signoff/sadrim.toml handset --corner tt --at
code=...``, ``tools/plot_sweep.py``; the energy falls to 1.545 at code 20, where the rise
reaches 253 ps and the releases are late):

.. image:: energy_code_tt.png

Energy at each corner after calibration against the tapered inverter (CI run on f272555,
``tools/plot_corners.py``; 1.60 to 1.69 times the inverter's 1.18):

.. image:: energy_corners.png

The wake from EN to the calibrated clock, clock bench, tt, first wake (CI run on f272555,
``tools/plot_wake.py``; the search ends at code 0, see the open items):

.. image:: wake_tt.png

Layouts (``make layout_plots``):

.. image:: s3_switch_layout.png
.. image:: clamp_layout.png
.. image:: comparator_layout.png

Open items
----------

Every row above marked open, and the design items behind them, stand in
``signoff/pending`` with their reasons and best figures; CI prints them last. The main
ones: the calibration's search timing (the release, holds and strobe come after REF has
fallen at the search codes) and the line's bias settling, which keep the wake and
reservoir rows open at three corners; the energy (out of reach after three recorded
attempts: the drawn switch's late boost and the timing block's cost); device stress
from LX ringing and in the delay line; the power-down bench's CPU time with the logic on
the kit's cells, whose netlists carry no junction areas.
