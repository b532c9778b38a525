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
correctly, so function_typical did not catch it. The slicer data is now +-5 mV, and a
phase counts as an error unless the lowest of each slicer's four precharged nodes
reaches 0.9 of its supply in the low phase before it: with the patch the handset bench
counts 80 errors at tt, and none without it (``signoff sim ... handset --corner tt``).

Wait one logic clock short
--------------------------

The first version of ``rtl/sadrim_cal.sv`` left the wait when its counter reached 11.
Since the first logic clock edge already counts, RESEN rose 44.6 ns after RSTN in a
plain Icarus run (CKCAL at 500 MHz, DEC from a model that is high below a target
code), not 48 ns. The wait now ends when the counter reaches 12, and the same run
gives RESEN 48.6 ns and DONE 148.6 ns after RSTN, with the expected code for every
target from 0 to 32.

Logic unknown through the first wake
------------------------------------

In the first double-wake run of the clock bench (tt, schematic, ``signoff sim ...
clock --corner tt --out /tmp/rtl/full1``) the logic never left its wait in the first
wake: RESEN, CMPEN and CODE stayed low until EN fell at 206 ns. The second wake ran
the whole search (RESEN at 275.5 ns, DONE 149.4 ns after EN). RSTN is low from the
operating point on, and Icarus takes that level without an edge, so no flip-flop saw
its asynchronous reset. CKCAL is stopped while RSTN is low, so the divider stayed
unknown and the logic never clocked. The waves did not show it, because Icarus hands
an unknown output to the dac_bridge as 0 (seen in a probe deck whose flip-flop read
0 at the bridge while a flag computed in Verilog reported it unknown).

Fixed in the bench by a power-on pulse that holds the logic's RSTN high for the first
1 ns (an XSPICE OR of RSTN and the pulse), so that the reset gets its falling edge
before EN. In the next run (``/tmp/rtl/full2``) both wakes searched, and DONE rose
149.35 ns after EN in each. The logic's reset test in Icarus must drive the same
edge, and must test for unknowns inside Verilog, since the bridges hide them.

Search ends at code 0 with the first-cut circuits
-------------------------------------------------

With the first-cut analog blocks, DEC stayed at 0 V through all five search steps of
both wakes (``/tmp/rtl/full2``), so every trial bit was cleared and the offset of 4
saturated at code 0. A short run of the first search step with the comparator nodes
written out (``/tmp/rtl/dbg1``, 80 ns) showed OUT swinging only between 0.66 and
1.23 V in the search, the holds and the strobe firing, held samples A and B within
about 10 mV of each other, and the StrongARM outputs falling no lower than 1.23 and
1.43 V, so the latch never set. The cause lies in the search timing or the
comparator and is not analysed here.

Clock bench over its CPU budget with both wakes
-----------------------------------------------

The clock bench now simulates 402 ns (two wakes of 150 ns calibration each, 62 ns of
run after the first, a 20 ns power-down, 16 ns of run after the second). At tt it
took 8.0 min of CPU on a quiet machine (``/tmp/rtl/full2``, 396 ns) and 14.3 min
while other simulations shared the machine (``/tmp/rtl/final``). The time points are
spread evenly, 110 to 122 per ns in every mode, power-down included, so the cost
follows the simulated time. A 20 ps step cap in place of the default 10 ps
(``/tmp/rtl/tmax20``) took 14 % fewer points but only 13.5 min of CPU under the same
load, and moved the edges by less than 1 ps and the energy by 0.02 %; we kept the
default.

Comparator offset from the latch
--------------------------------

With the offset bench's ramp widened to +-50 mV the first comparator gave 9.96 mV
sigma over 30 samples at tt, against 8 mV. A first try lengthened the latch devices to
0.3 um and the input pair to 20/0.3 um: the comparator then never settled within its
strobe, and every sample showed a band of mixed decisions 98 to 100 mV wide. The latch
pair was widened instead, at 0.15 um (8 um NMOS, 10 um PMOS, 2 um precharge and
equalizer): 5.42 mV sigma, samples from -8 to 12.8 mV (``signoff sim ... offset
--corner tt``, schematic).

Comparator offset from its first layout
---------------------------------------

The first drawn comparator, one row of single-finger devices with metal3 channels,
passed DRC and LVS but decided the same way at every step of the offset ramp after
extraction. The hold nodes A and B had 35 fF of coupling between them, as their tracks
ran side by side the length of the row. With tracks ordered so that A and B lie next
to the devices with the supplies between them and the StrongARM's nodes, and wide
devices in fewer units, the coupling fell to 3 fF, but one hold still took about 1 fF
more from the strobe clock than the other, which at 35 fF of hold and a 1.8 V clock is
tens of millivolts: a single run gave 36 mV (``signoff sim
signoff/sadrim_comparator.toml offset --corner tt --samples 0``, extracted).
