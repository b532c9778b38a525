Crossings of the ranges
=======================

CI runs four corners, each with its supply and temperature tied to its process. We ran
each block's shortest bench once at four corners that cross those ties, outside CI,
with ``make crossings`` (configuration ``bench/crossings.toml``, one bench at one corner
at a time through ``signoff sim``). The block benches run on the schematic. The handset
bench, the shortest bench of the S3 switch, the clamps and the timing block, runs on the
extraction of the drawn blocks (S3 switch, clamps, comparator) and the schematic of the
rest, as in ``signoff/sadrim.toml``, at its hand-set code 8.

Every figure below names its run folder: ``run1`` is the first pass, ``run3`` the pass
after the precharge change, ``base`` the block benches at tt and at the CI corners
before that change, and ``final`` the handset at tt and at CI corners after it (all
under ``/tmp/cross``). The delay line and the comparator were not changed, and their
run1 and run3 figures are equal. The precharge change below was tried and not kept, so
the product's precharge is the one of run1 and ``base``; the handset figures of run3 were
taken with the change in place.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply, V
     - temperature, C
     - res and cap
     - why
   * - ss_cold_highv
     - ss
     - 1.89
     - -20
     - high
     - slow and cold at the high supply
   * - ff_hot_lowv
     - ff
     - 1.71
     - 85
     - low
     - fast and hot at the low supply
   * - ss_cold_rclow
     - ss
     - 1.71
     - -20
     - low
     - slow transistors against fast passives
   * - ff_cold_rchigh
     - ff
     - 1.89
     - -20
     - high
     - fast transistors against slow passives

The first two keep the passives of their CI corners. The passives-against-transistors
pair is taken cold, at the supply of its process's CI corner:

- At 1.71 V the ss transistors are slowest cold: ss_cold has CI's slowest edges and the
  line's largest rise-fall difference, and a PMOS at mid-rail is 30x weaker at -20 C
  than at 85 C.
- At 1.89 V the gate drive stands well above threshold, so mobility rules and the ff
  transistors are fastest cold. The tap lead, four inverter delays, is then shortest
  (193 to 217 ps at ff_cold_rchigh, 266 to 272 ps at tt), and the S3 gate swings
  hardest. CI runs no fast corner cold.
- The passives move little with temperature (res_high_po about 0.05 %/K, so 5 % from
  -20 to 85 C) against their corner's 14 %, so the transistors choose the temperature.

Delay line
----------

``bench/blocks/delay_line.sp``, schematic, run1 and run3; tt from ``try_dl_tt``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold_highv
     - ff_hot_lowv
     - ss_cold_rclow
     - ff_cold_rchigh
   * - delay at code 0, ps
     - 503
     - 547
     - 462
     - 663
     - 394
   * - delay at code 31, ps
     - 1038
     - 918
     - 1150
     - 1041
     - 918
   * - smallest step, ps
     - 11.7
     - 5.7
     - 10.3
     - 5.5
     - 7.5
   * - largest step, ps
     - 34.5
     - 28.5
     - 37.0
     - 26.1
     - 34.5
   * - rise against fall delay, ps
     - 18.6
     - 29.1
     - 25.0
     - 40.8
     - 29.4
   * - mean step, ps
     - 17.3
     - 12.0
     - 22.2
     - 12.2
     - 16.9
   * - tap lead over the codes, ps
     - 266 to 272
     - 298 to 303
     - 235 to 249
     - 367
     - 193 to 217
   * - energy at the worst code, pJ
     - 0.299
     - 0.323
     - 0.291
     - 0.262
     - 0.335
   * - power-down current, uA
     - 0.0014
     - 0.0016
     - 0.010
     - 0.0011
     - 0.0014

The line is monotonic over the 32 codes at every crossing. Its range holds the
optimum: at code 8 the handset's releases lie within 15 ps of the current zero at every
crossing (below), so the optimum sits within about one LSB of code 8, with 8 codes
below it and 23 above. The rise-fall difference grows to 41 ps at ss_cold_rclow; the
falling release, which carries it, is still 9 ps from its zero there.

Precharge buffer
----------------

``bench/blocks/precharge.sp``, schematic. Before: run1 (crossings) and ``base`` (tt and
CI corners); after: run3 and ``after2`` (tt and CI corners).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold_highv
     - ff_hot_lowv
     - ss_cold_rclow
     - ff_cold_rchigh
   * - hold level against VDDA/2, before, %
     - -0.08
     - +3.66
     - -6.63
     - +3.72
     - +1.84
   * - hold level against VDDA/2, after, %
     - +0.19
     - +1.11
     - -1.25
     - +1.48
     - +0.83
   * - with 5 uA drawn or fed, before, %
     - -0.94
     - +4.90
     - -7.27
     - +5.82
     - +2.45
   * - with 5 uA drawn or fed, after, %
     - +1.34
     - +2.62
     - -2.17
     - +3.91
     - +1.89
   * - hold current, before, uA
     - 20.9
     - 12.0
     - 37.0
     - 7.7
     - 26.3
   * - hold current, after, uA
     - 23.7
     - 16.3
     - 35.9
     - 13.3
     - 24.6
   * - time constant of the hold, after, ns
     - 15.4
     - 24.5
     - 10.5
     - 28.2
     - 16.5
   * - CER 48 ns after EN, after, V
     - 0.875
     - 0.943
     - 0.791
     - 0.846
     - 0.949
   * - power-down current, after, uA
     - 0.0013
     - 0.0010
     - 0.041
     - 0.0009
     - 0.0012

The hold level missed 2 % at three crossings, as it does at ss_cold (+3.7 %), ss_hot
(-3.9 %) and ff_hot (-6.0 %). The divider's midpoint sits at VDDA/2 plus half the
difference of the two replica diodes' drops, and those drops do not track (the PMOS
diode's fell 194 mV from ss_cold to ss_hot, the NMOS diode's 52 mV); no sizing of the
diodes moved the spread (the entry on the precharge hold level in
``doc/failures.rst``). We tried a mend in a copy of ``circuit/precharge.spice``:

- a servo holds MID at a resistive VDDA/2: a transconductor of 1.8 uA sets a PMOS current
  into MID against a fixed 1.8 uA sink, so it can pull MID down by about 50 mV at most;
  its output rests at VDDA in power-down, so a wake starts with MID low, never high, and
  its reference divider is switched at the top, so that it falls to ground in
  power-down instead of charging from VDDA;
- an 11 kOhm resistor under the PMOS followers, like the one over the NMOS followers,
  so that CER no longer stands 22 mV under MID at ff_hot.

The hold level is now within -1.3 to +1.5 % at the four crossings and at tt, ss_cold
(+1.4 %), ss_hot (-0.9 %) and ff_hot (-0.8 %). The two changes add 2.8 uA at tt. The
hold current stays over its 25 uA share at ff_hot_lowv (35.9 uA) and ff_hot (45.1 uA),
where the divider current grows with the supply left over by the diodes; at tt and
ss_hot, where the VDDA ledger is kept, it is 23.7 and 19.9 uA.

We did not keep it, because the servo slows the wake past the wake row's 200 ns and
takes the reservoir margin at ss_hot from 0.64 to 1.20 %: CER comes within 0.5 % of its
hold level 113 to 271 ns after
EN at the eight corners, against 45 to 104 ns before, because the 1 MOhm reference
divider charges its own capacitance from ground; once the fast mode ends CER stays
between its hold level and 24 to 69 mV under it, never above (``/tmp/cross/settle``).
A divider of lower resistance switched in during the fast mode would start VREF at
VDDA/2. Whole-driver benches at the final netlist (schematic, drawn blocks extracted),
after against before:

.. list-table::
   :header-rows: 1

   * - figure
     - after
     - before
   * - clock bench, reservoir row at tt, %
     - 0.95
     - 0.78
   * - clock bench, reservoir row at ss_hot, %
     - 1.20
     - 0.64
   * - clock bench, energy at tt and ss_hot, C_L Vdd^2
     - 1.853, 1.834
     - 1.849, 1.827
   * - clock bench, power at tt, mW
     - 3.001
     - 2.995
   * - clock bench, device voltage at tt and ss_hot, V
     - 2.16, 2.31
     - 2.23, 2.34
   * - powerdown bench at ff_hot, uA
     - 1.94
     - 1.85
   * - energy bench at tt, VDDA share, C_L Vdd^2
     - 0.096
     - 0.092

The clock bench runs at code 0, where its search ends; its edge and level rows moved by
less than 0.6 ps and 0.0004 Vdd. The VDDA share misses its 0.03 budget either way,
since the follower feeds what the resonance takes from C_ER (``/tmp/cross/clock``,
``/tmp/cross/pd_after2``, ``/tmp/cross/energy_tt2``; before: the same benches on the
tree before the change, ``before_*``, ``pd_before``, ``energy_tt_before``).

Comparator
----------

``bench/blocks/comparator.sp``, schematic, run1 and run3; tt from ``try_cmp_tt_sch``.
Inputs of +-1 mV alternate from cycle to cycle.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold_highv
     - ff_hot_lowv
     - ss_cold_rclow
     - ff_cold_rchigh
   * - wrong decisions of 5
     - 0
     - 0
     - 0
     - 0
     - 0
   * - strobe to DEC, slowest, ps
     - 506
     - 512
     - 506
     - 674
     - 394
   * - tracking time constant, ps
     - 18.0
     - 20.1
     - 15.8
     - 24.3
     - 14.9
   * - load of both holds on OUT, fF
     - 56.7
     - 59.0
     - 54.6
     - 54.7
     - 57.5
   * - power-down current, uA
     - 0.067
     - 0.061
     - 0.079
     - 0.063
     - 0.050

The schematic decides every cycle at every crossing. The same bench on the comparator's
extraction (``/tmp/cross/cmp_ext``, ``/tmp/cross/try_cmp_tt``) gets all 5 wrong at tt,
ss_cold_highv, ff_hot_lowv and ff_cold_rchigh and 2 at ss_cold_rclow; at tt it gets
every cycle right with +-5 mV and none with +-2.5 mV, in 856 to 872 ps
(``/tmp/cross/cmp_ext_d``). Its tracking time constant is 23 to 37 ps and its hold load
79 to 84 fF. In the extracted tt run hold B closes about 45 ps and the StrongARM clock
about 100 ps later than in the schematic; as hold B closes the held difference reads
8 to 12 mV towards A in both signs of the input, and 0 to 3 mV as the StrongARM clock
rises, so DEC stays low. That is a tt result, not a crossing one. We would give the
hold B gate driver and the strobe gate the wiring load of hold A's in the layout, so
that both holds close alike and take the same pedestal.

Handset bench
-------------

``bench/handset.sp`` at code 8, run3 (after the precharge change); tt from ``final``, the
same tree. Drawn blocks extracted, the rest schematic. The limits are those of the
handset's rows at tt and of the clock rows.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold_highv
     - ff_hot_lowv
     - ss_cold_rclow
     - ff_cold_rchigh
   * - slicer errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - rise, ps
     - 250
     - 195
     - 205
     - 224
     - **286**
     - 153
   * - fall, ps
     - 250
     - 174
     - 189
     - 181
     - **254**
     - 145
   * - top, x Vdd
     - 0.95 at least
     - 0.960
     - 0.959
     - 0.960
     - **0.913**
     - 0.982
   * - bottom, x Vdd
     - 0.05
     - 0.018
     - 0.019
     - 0.028
     - 0.039
     - 0.003
   * - C_ER mean against Vdd/2, %
     - 2
     - **11.0**
     - **7.8**
     - **11.4**
     - **13.1**
     - **6.0**
   * - rising release from the current zero, ps
     - +-24.5
     - -8.0
     - (-13.3)
     - -2.6
     - 10.6
     - (+11.6)
   * - falling release from the current zero, ps
     - +-24.5
     - 11.9
     - 9.7
     - 15.3
     - 9.1
     - 14.2
   * - LX beyond the rails, V
     - 0.3
     - 0.15
     - **0.45**
     - 0
     - 0.18
     - **0.56**
   * - largest device voltage, V
     - 1.98
     - **2.05** (xtim.xs1.xpa, drain-source)
     - **2.34** (xs3.xfn, gate-drain)
     - 1.90
     - 1.96
     - **2.44** (xs3.xfn, gate-drain)
   * - largest junction forward bias, V
     - 0.3
     - 0.25
     - **0.45** (xs3.xfp drain)
     - 0.23
     - 0.26
     - **0.56** (xs3.xfp drain)
   * - energy, C_L Vdd^2
     - 0.85
     - 1.71
     - 1.78
     - 1.68
     - 1.86
     - 1.63

Bold figures miss their limit; the tt device voltage and C_ER figures are open at tt
already (device_voltage, reservoir). The bench did not print the bracketed releases,
since it counted 18 rising releases in 9 cycles (``NOTES-cross.rst``); they are the
first release of each cycle, from the same waves. The energy misses its limit at every
corner, tt included, and is not a crossing finding. At ss_cold and ff_hot the same bench
gives C_ER 12.1 and 7.4 % (``final``).

What fails at the crossings, and what we would do:

- **LX rings beyond the rails at 1.89 V and -20 C** (ss_cold_highv, ff_cold_rchigh).
  After each rising release LX swings from -0.43 to 2.34 V at ss_cold_highv and from
  -0.53 to 2.45 V at ff_cold_rchigh, against -0.30 to 2.11 V at ff_hot (``final``, 0.30 V
  beyond the rails there), with 0.85 and 0.78 mA still in the inductor at the release.
  The ring puts 2.34 and 2.44 V from gate to drain on the freewheel NMOS and
  forward-biases the freewheel PMOS's drain. The freewheel devices and the release sit
  in ``s3_switch.spice`` and ``timing.spice``. We would close the freewheel switch for a
  short window after each run-mode release, so that the current left in the inductor
  circulates from LX to CER instead of ringing LX, and check the switch's gate-drain
  voltage with LX clamped; the freewheel is frozen in run mode today to save its gate
  energy.
- **Edges and top at ss_cold_rclow**: rise 286 ps, fall 254 ps, top 0.913 Vdd, against
  269 ps, 226 ps and 0.921 at ss_cold on the same tree (``final``), so ss at 1.71 V and
  -20 C misses on the handset already, and the low passives add 17 ps to the rise,
  28 ps to the fall and take 0.008 Vdd off the top. The S3 gate stands only 1.04 V over
  OUT at mid-swing (1.20 V at ss_cold, 1.39 V at tt), so the resonance reaches 0.58 Vdd
  at the rising release (0.76 at tt) and S1 carries the rest of the edge. We would lift
  the gate earlier in the pulse at the slow corners, the switch_gate_time item: the
  pulse is about 370 ps wide there, and the gate has not passed G - OUT = 1.3 V by
  mid-swing.
- **C_ER mean** 6.0 to 13.1 % under Vdd/2 at the crossings. The follower now holds 1.5 %
  or better on its own bench; the rest is the resonance taking more from C_ER on one
  edge than it returns on the other, which the follower, at 10 to 28 ns, cannot
  replace. Before the precharge change the follower's own +3.7 % error at the cold
  corners hid part of it (6.5 % at ss_cold_highv and 11.8 % at ss_cold_rclow in run1,
  7.8 and 13.1 % in run3); at ff_hot_lowv the change took it from 13.0 to 11.4 %. The
  balance of the two edges belongs to the clamps and the timing (the reservoir item).

Cost
----

Each pass is sixteen runs, two at once. Run1 took 416 s of CPU (176 s for the twelve
block runs, 239 s for the four handset runs) and 4.0 min of wall time; run3 took 405 s
(193 s and 212 s) and 3.5 min.
