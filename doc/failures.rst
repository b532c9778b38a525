Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Every figure
is from schematic simulation at tt unless a corner is named. Whole-driver figures come
from the handset, clock or powerdown bench (standalone ngspice or ``signoff sim``),
line delays from the delay-line block bench, and the per-block energy split from a
development copy of the handset bench that gave each block its own supply.

Boot capacitor not recharged
----------------------------

The S3 gate reached only 2.0 V, and the boot node T sat near 1.2 V between pulses.
The 4 um recharge PMOS (xmp1) could not restore the 0.89 pF in the 1.5 ns between
pulses, and at release the gate pull-down drained T through xmp2 while it was still
on. Fixed by a 10 um xmp1 and by a release order in which the bottom plate is pulled
to ground first, so T falls back to VDD before the cascoded gate pull-down starts
(gate MDG waits for OND).

Bottom-plate sequence too slow
------------------------------

The first sequence (hold, lift, follow) took four gate stages of 0.5/1 um devices, and
the plate started following OUT about 300 ps after ON, by which time the rising edge
was half done on an unboosted gate. A fan-out-of-four inverter on this kit takes about
70 ps at tt, not the 25 ps assumed. Fixed by a shorter chain of wider gates: the plate
follows OUT from OND (two stages) on a rising edge and from ONDD after the lift on a
falling one.

Early clamp too early
---------------------

With the closing clamp taken from the delay-line tap (80 ps ahead of REFD), S1 closed
230 ps before the S3 release, because the switch needs about 300 ps from REFD to its
release and the clamp only about 160 ps from its input to its gate. The clamp now
takes REFD itself, which puts it about 150 ps ahead of the release at tt. The tap is
unused until the switch path is shortened.

Free-running delay chains in the timing block
---------------------------------------------

The search chain (ten inverters on REFD) and the freewheel delay toggled on every
edge in run mode, and the timing block took 0.50 C_L Vdd^2 per cycle. Both chains are
now frozen outside the modes that use them (0.35 C_L Vdd^2); the rest is still far
above the budget of 0.06 for the timing, the REF gate and the delay line.

Delay line too slow at code 0
-----------------------------

The first line, a chain of six inversions, took 396 ps at code 0 (486 ps at ss, 85 C) on the delay-line block bench,
and the switch pulse it timed was already past the current zero at code 0. The line
was rebuilt as two starved stages in parallel, one for each edge of IN, with static
output gates: 272 ps at code 0 and 630 ps at code 31 at tt. The timing block also
starts the pulse from REF two stages late, which takes about 70 ps off its width. At
tt the best clock shape now comes at code 2, so the range below the optimum is still
short. The rise and fall delays of the new line differ by up to 23 ps at tt.

REF toggling inside in power-down
---------------------------------

The REF input was an inverter ahead of the enable gate, so it went on switching in
power-down and drew 7.6 uA at tt. The first gate on REF is now a NAND with the
internal enable.

PMOS leakage at the fast corner
-------------------------------

A 0.15 um long pfet_01v8 leaks about 36 nA per um at ff, 1.89 V and 85 C, against
0.13 nA per um at 0.18 um. S1, the bottom-plate lift device and the switch's input
buffer sit off across the whole supply in power-down, and the driver drew 6.5 uA at
ff_hot. Those three are now 0.18 um long, with their widths raised by the same ratio
(4.4 to 4.8 uA at ff_hot over the five entries of the powerdown bench).

Boot charge pushed back into VDD
--------------------------------

On a falling edge the bottom plate is lifted to VDD. When the lift comes before the
main gate has risen, xmp1 (gate on G) is still on and returns part of the boot charge
to VDD, which shows as a 7 mA spike on VDD at each falling edge of REF. A series
device opened by ON was tried in the recharge path: it raised the energy from 2.57 to
2.76 C_L Vdd^2 at tt and doubled the C_ER error, so it was taken out. The spike and
its cause stay open.

Bench data drifting against the clock
-------------------------------------

The slicers' data pattern repeated every 30.85 ns, not a whole number of clock
periods, so in the 196 ns clock bench its transitions walked into the clock edges
and two decisions per slicer were lost at tt. The pattern now repeats every 32 ns.

Wake figure passing without a wake
----------------------------------

When no phase met the clock rows, the measurement gave the record's length plus one
period as wake_ns, 198 ns, which met the 200 ns limit. A driver that never settles
now reads the record's length plus 1 us.

Clamp polarity slip not caught by the function rows
---------------------------------------------------

A planted fault that feeds the S1 output stage from the wrong pre-driver stage left
the clock between 0.68 and 0.80 Vdd, and the sixteen slicers still decided every bit
correctly, so function_typical does not catch it. It stays as a listed miss; the
clock-shape rows, not the function rows, are the ones that see such a slip.
