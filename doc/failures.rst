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

The entries on the lean S3 switch below take their energy figures from the energy bench
or from a development copy of it (same netlist, 20 ns, window 10 to 20 ns) that also
wrote the switch's inner nodes; the per-group split came from a copy with a zero-volt
source in each group's supply inside the switch. Names in brackets are the runs.

Gate held down by its own pull-down at the start of the pulse
-------------------------------------------------------------

In the first lean cut, P fell with ON while the gate pull-down (X through the cascode)
let go only two stages later, so T discharged into ground through xmp2, the cascode
and the X pull-down: T fell from 1.77 V to 1.47 V before the gate rose, the gate took
about 300 ps to pass G - OUT = 1.3 V, and OUT stayed at VDD through most of a falling
pulse. Fixed by letting ONB, one fast stage after ON, release X, so the overlap lasts
about 15 ps.

Plate released before the gate was up
-------------------------------------

With the plate pull-down gated by ONB, the plate floated for about 60 ps before the
shared gate turned the follower on. T then dragged the plate to -0.25 V instead of
lifting G (T 1.92 V to 1.34 V, G only 1.0 V). Fixed by a plate hold that lets go only
once ON and X are both high (HOLD = NAND(ON, X)).

Delay chain and lift logic as large as the gate charge
------------------------------------------------------

A split of the switch supply at w = 28 um, code 16, showed 0.389 C_L Vdd^2 per cycle:
T refill (the gate charge) 0.138, lift PMOS 0.042, lift NAND3 0.026, plate-hold NAND
0.024, four-inverter delay chain 0.054, ONB inverter 0.044, X and P pull-ups 0.062.
The logic cost as much as the gate. We dropped the separate lift: the plate now follows
OUT through xtb (gate on G) and xtp (gate on HOLD), which also lifts it to OUT at the
start of a falling edge, while OUT is still near VDD. The switch line fell to 0.267 at
the same width and code, and the top-up rose by 0.01.

Wider X and P switches did not pay
----------------------------------

Raising xmp2 to w/2 and xmnon to 3 um (to bring the gate up faster) took the switch
line from 0.277 to 0.289 and the top-up from 0.416 to 0.436 at code 16: the extra
junction capacitance on T and G lowered the boost (G - OUT at the rising current zero
1.31 V against 1.37 V). A stronger plate-hold NAND (3/2 um) cost 0.011 and gained
nothing. Both were taken back.

Boot charge lost to the refill PMOS's well
------------------------------------------

With the boot capacitor at 8x the main gate, the share pulled T to 1.43 V, which
forward-biases the VDD-side drain of xmp1 into its well on T by 0.37 V. At 10x the
bias is 0.34 V at the same energy (sum of switch line and top-up 0.719 at w = 24 um,
code 12). It is still over the 0.3 V rule: T starts each rising pulse at 1.70 V, 5 %
under VDD, because only about 320 ps separate the end of a falling pulse from the start
of the next rising one. Open.

Pulse from R too late for the clamp window
------------------------------------------

With the pulse taken from R (xrd1 and xrd2 removed), the switch reached its current
zero only at code 22, the delay-line output came about 850 ps after REF, and S1 held
OUT only while both REF and REFD were high: about 150 ps a cycle. The handset bench
gave top 0.53 Vdd, bottom 0.34 Vdd, rise 592 ps and a C_ER error of 8.2 %
(run /tmp/s3/v7_h). R stands about 170 ps behind REF under its load. The pulse now
starts from REF through a NAND and an inverter of its own (about 100 ps earlier), and
the current zero falls at code 12; the clamp window is still too short (top 0.55 Vdd,
rise 598 ps, run /tmp/s3/f3_h_tt). Taking it from the NAND output with REFD through an
inverter instead made the rising pulse 72 ps longer than the falling one, where the
falling edge needs about 70 ps more; a skewed REFD inverter (wp = 0.5 um) merged the
pulses.

Closing clamp from the tap
--------------------------

A trial with the closing clamp taken from the delay-line tap (xcm on TAP instead of
REFD) gave top 0.885 Vdd, bottom 0.064 Vdd, rise 360 ps and fall 324 ps at code 12,
but the clamp then led the release by 170 to 195 ps: the top-up rose from 0.475 to
0.561 and LX rang from -0.65 V to 3.0 V. Taken back; the clamp needs a tap about 100 ps ahead of the release.

Width hardly moves the top-up
-----------------------------

The sweep (make s3_sweep, code 12) found the top-up almost flat against width (0.482 at
20 um, 0.466 at 36 um) while the switch line grows 0.007 per um, so the least sum lies
at the narrow end. The top-up is set less by the channel than by the 150 to 250 ps the
gate needs after ON and by the clamp window: the rising edge peaks at only 1.11 V with
57 Ohm across S3 at the current peak (G - OUT 1.35 V, OUT 0.49 V).

Clamps never close at ss_hot with the tt code
---------------------------------------------

At ss_hot with code 12 the energy bench gave a top-up of 0.00001 and clamp gates of
0.020 C_L Vdd^2 per cycle (run /tmp/s3/f4_e_ss): the slower line puts REFD past the next
edge of REF, so S1ON (REF and REFD) and S2ON never rise, and OUT is driven by the
switch alone. Code 8 brings the clamps back (switch 0.236, top-up 0.375, run
/tmp/s3/f2_e_ss8). The same cause as the short clamp window at tt: the switch path from
REF to conduction takes about 450 ps.

Pulse logic over its share
--------------------------

A split of the timing supply gave 0.187 C_L Vdd^2 per cycle for the S3 pulse section
(REF NAND, inverter, XOR, NAND3 and the 3/6 um driver of S3ON) at code 12, against
about 0.015 for it in the timing budget. S3ON alone carries about 35 fF (the switch
input and the freewheel gates), and the XOR switches some 30 fF inside at every edge.
Open.

In the entries of the power-path pass below, every figure is from the schematic at tt
unless a corner is named. Whole-driver figures are from the handset bench run with plain ngspice and
the kit's corner files (a copy that also writes the clamp and switch gates), line
figures from bench/blocks/delay_line.sp, and the split per timing section from a
development copy of the energy bench that gives each section its own supply. The run
folder of each figure is named in brackets.

EN retiming flop held high from power-up
----------------------------------------

With EN low from power-up and REF stopped, the retiming flop never sees a clock, and
its power-up state 1 holds ENI high: CER charges, RSTN releases the logic and the
driver draws 21.9 uA (first cut, flop preset to 1 by .ic) [pu1_orig]. We clear both
latches of the flop through their keepers once EN has been low for about 10 ns (a
200 kOhm res_high_po on a 50 fF MIM capacitor, then a NOR with EN). When REF runs,
the flop has retimed the fall of EN long before. With the flop preset to 1, ENI now
falls 9.4 ns after power-up with REF low and 9.5 ns with REF high, and the driver
draws 0.011 and 0.012 uA; preset to 0, ENI stays low and it draws 0.008 uA
[pu_s1_tt, pu_s1h_tt, pu_s0_tt, pu_s0h_tt].

Minimum REF gate too slow for the switch pulse
----------------------------------------------

With the REF NAND at 0.42 um and a minimum R inverter with a 0.18 um PMOS, R rose
335 ps after REF instead of 175 ps, since R fans out to about 30 fF (the switch pulse
among it). The pulse before the switch (X) shrank from 290 to 210 ps [h2_tt]. Fixed
by a 1/1 um NAND and a 1.5/3 um R inverter; R now also feeds the line, so the line's
own input inverter went.

Weak S1ON gate
--------------

S1ON from a NOR3 of three 0.84 um PMOS in series rose over about 300 ps into the
pre-driver and its wire. S1 closed late: rise 288 ps, top 0.860 Vdd [h1_tt]. Fixed by
3 um PMOS in the NOR3 and a 1/2 um output on the clamp selector.

Equal clamp paths unbalance C_ER with this switch
-------------------------------------------------

With the clamps closed from the tap through paths of equal delay, the falling release
of the present switch comes about 150 ps later after REFD than the rising one, so S2
closed only 30 ps after the switch on a falling edge. The rising edges then took more
charge from C_ER than the falling ones returned: C_ER error 11.4 %, offset 103 mV,
leads 146 and 325 ps [h3f_tt]. The C_ER offset moved from +65 mV to -55 mV as the
falling lead went from 279 to 366 ps at a rising lead near 125 ps [h8f_tt, h5_tt].
S2's drive (NOR2 of two 1.1 um PMOS) now closes S2 about 50 ps sooner after the tap
than S1: error 1.50 %, leads 156 and 338 ps [final2_h_tt, h11f_tt]. This split must
be set again once the switch releases both edges alike.

Delay line: code-dependent edge mismatch
-----------------------------------------

The first cut's line, with its starving devices at 1 um for the range, gave rise minus
fall delays of +9.5 ps at code 0, +19.7 at code 2 and -14.8 at code 31 [dl2_tt]. The
slow restored ramps met different thresholds: Y1 a 1/2 um inverter (PU), Y2 an NMOS
stack and a holder. Each later try gave the two ramps different loads or different
fights, and the mismatch followed the code again:

- Z1 driving a 3 um PMOS and Z2 a minimum inverter: +1 to +26 ps [dl5_tt].
- Latch PMOS at 0.18 um on Q and 0.15 um on QB: +15 to +34 ps [dl10_tt].
- X1 and X2 from equal internal inverters and two more restoring stages each: the
  spread fell to 2 ps, but code 0 took 500 ps [dl8_tt], above the range of the switch
  pulse.

The line now drives X1 from IN and X2 from INB (RB, one inverter ahead of IN), restores
each ramp with an equal 0.5/1 um inverter, and sets and resets a latch with equal 1 um
NMOS against equal 0.84/0.18 um PMOS. TAP follows QB, so the falling path has one
latch stage more, which INB's lead takes back. The input NMOS went from 0.7 to 1 um,
so the input edge hardly moves the delay: mismatch -6.5 to +7.4 ps, 349 to 884 ps,
steps 11.7 to 34.5 ps [final_dl_tt].

Delay line: tries that did not pay
----------------------------------

- A NAND latch driving the tap load at once: TAP rose 104 ps after its set, and rise
  minus fall was a flat 105 ps [dl3_tt].
- Latch PMOS at 0.42 um to cut the fight with the set and reset devices: line energy
  fell only 6 % and the mismatch rose to 71 ps [dl14_tt].
- Larger output stages (1.2/2.4 and 2/6 um) to bring REFD earlier: TAP came later by
  the heavier load, REFD did not move, and C_ER error rose to 8.4 % [h9f_tt].

Failures met while drawing the comparator and checking it in the search. Figures are
from single extracted runs of `signoff sim signoff/sadrim_comparator.toml offset --corner tt
--samples 0` unless named otherwise.

Strobe clock across the holds
-----------------------------

- Cause: in the first layout the strobe gate sat among the hold drivers, so the metal4
  links of clk and stn ran next to the hold tracks. Hold A took 1.06 fF from clk against
  0.15 fF on hold B, and 0.34 against 0.13 fF from stn: 36 mV of offset with a 26 mV band
  of mixed decisions, against 0.8 mV on the schematic.
- Fix: the strobe gate moved to the end of the row, beyond the StrongARM and the SR
  latch. Neither hold now couples more than 0.02 fF to clk or stn; the holds carry
  18.40 and 18.64 fF of wiring. Offset 2.4 mV, but the band stayed (next item).

Last decision left on the input drains
--------------------------------------

- Cause: with the gate at the far end, clk and stn carry 25 fF of wiring each, and the
  1.5 um stn pull-up and the 2 um clk pull-down started the precharge about 350 ps
  after STROBE fell. The input drains were not reset before the next strobe: xa - xb
  stood at +210 or -219 mV before it, with the sign of the last decision, and the
  decisions alternated 1, 0, 1, 0 over a 24.8 mV band. Taking the 2.9 fF between xa
  and xb out of the extracted netlist shrank the band to 4 mV, which pointed there.
- Fix: stn pull-ups 4 um, clk pull-down 6 um, NAND pull-down 3 um. Band 0.8 mV, offset
  -2.4 mV; on the schematic 0.8 mV, decision 496 ps (was 482), tracking 17.8 ps and
  0.06 uA in power-down, unchanged.

Strobe gate beside the StrongARM
--------------------------------

- Tried: the strobe gate and the tail next to the input pair, so clk and stn stay short.
  The band went (0 mV), but oa and ob coupled unequally to clk (2.00 against 0.97 fF),
  stn (1.80 against 3.69 fF) and tail (1.08 against 0.10 fF), and xa and xb carried
  11.7 and 13.7 fF: offset -20 mV, and -25.6 mV with xa and xb on neighbouring tracks.
- Kept: the gate at the end of the row, with the wider strobe gate above.

Search timing against the switch
--------------------------------

- Cause: in the search bench at tt (schematic comparator, timing before this change)
  the switch gate lagged S3ON by about 400 ps, so the release came about 530 ps after
  REFD. Hold A fell 280 to 310 ps before the release, hold B 200 to 230 ps before and the
  strobe 130 to 160 ps before, and from code 8 on the release came after R had fallen,
  which ended the strobe within about 300 ps. DEC was 1, 0, 0, 0 at codes 0, 8, 16 and
  24; at code 0 it was 1 with B - A at -5.9 mV, a decision cut short.
- Fix: ten more inverters between Q3 and DA, and the holds and the strobe gated by the
  delayed REFD and CMPE only. Six stages first moved the holds by 142 ps, about 24 ps a
  stage, not the 40 ps that the DA to DB gap suggested.

DEC read before the extracted comparator had decided
----------------------------------------------------

- Cause: the search bench first read DEC 1.9 ns after the edge. In the whole driver the
  extracted comparator takes about 860 ps from the STROBE pin to DEC: 190 ps to its
  clock through the drawn clk and stn wiring, 200 ps of regeneration and 300 ps through
  the SR latch. At code 0 a decision made at 18.95 ns was read as the previous one.
- Fix: DEC is read 0.9 ns after the next edge, before the next strobe.

Held difference read at the STROBE pin
--------------------------------------

- Cause: at the STROBE pin hold B is still taking its pedestal (about +35 mV over
  100 ps after its switch opens), so B - A read there was -34 to -41 mV where the
  StrongARM saw -3 to -16 mV as its clock rose.
- Fix: the held difference is read as the StrongARM's clock rises.

Latch precharge too short in the search
---------------------------------------

- Cause: with the holds and the strobe following the release, the StrongARM's clock is
  low for about 870 ps a cycle in the search. The 2 um precharge took ob from 0 to
  1.75 V in that time, and oa and ob still stood 37 mV apart at the next clock, with the
  sign of the last decision: at code 0 DEC alternated 1, 0, 1, 0 while the StrongARM saw
  -3 and -16 mV in turn.
- Fix: precharge 4 um. The extracted offset of the nominal run moved from -2.4 to
  7.2 mV (0.0 mV on the schematic); the difference comes from the unequal wiring of oa
  and ob (VSS 6.72 against 6.04 fF, stn 0.01 against 1.23 fF, their buffer outputs 0.07
  against 0.35 fF).
- Tried: the quiet EN track between ob and stn took ob's stn coupling away, but the
  offset rose to 12 mV: the stn coupling had been offsetting the other asymmetries.

Hold B before the release
-------------------------

- Tried: two stages fewer, so that A falls about 80 ps and B about 0 to 20 ps before
  the release, out of the reach of the switch gate's kick on OUT at the release. B - A
  did not rise: -9, -21, -28 and -25 mV at codes 0, 2, 4 and 8 (with B after the
  release: -7, -23 and -16 mV at codes 0, 4 and 8), DEC 0 throughout, and at code 0 it
  drifted from +1 to -18 mV over the eleven trials. OUT falls about 0.3 mV/ps around
  the release at every code, and the inductor current there is within 0.03 mA of zero
  at code 0 and 0.25 to 1.4 mA out of OUT from code 4 on.
- Kept: A 50 ps before the release and B just after it, as planned.

Run mode moved by the load on R
-------------------------------

- Cause: the hold and strobe gates no longer take R, so R lost three NAND inputs,
  which R's edge and so the S3 pulse feel in run mode. Handset bench at tt on the schematics: fall 178.5 to
  210 ps, C_ER error 1.2 to 4.6 %, energy 2.574 to 2.524 C_L Vdd^2, rising release
  +0.9 to -3.3 ps from the current zero; 0 slicer errors in both. Only the three gates
  changed in that comparison.
- Open: R's load should be restored or the run-mode timing retuned for it.

Comparator latch at mid-rail in power-down
------------------------------------------

The settled operating point of the power-down bench with EN low and REF held high drew
59.9 uA at tt: both inputs of the comparator's SR latch rest low in power-down, and the
operating point found the latch at 0.80 V. A 0.42 um PMOS that pulled n1 high in
power-down set the latch, but fought it after a power-down entered from a search trial
that had left DEC high, 56 uA. The latch is now reset by a 1 um NMOS that pulls q low,
which meets the series pull-up only until n1 rises: 0.005 uA settled, 1.66 uA at most
in the 40 ns entry runs (``signoff sim ... powerdown --corner tt``, schematic with the
comparator extracted).

In the entries of the power-path pass below, every figure is from the schematic, tt
unless a corner is named. Bench figures come from ``signoff sim signoff/sadrim.toml`` (run folder in
brackets, under /tmp/path); the others from a development copy of the handset bench with
the same netlist and models that also wrote the inner nodes (folder in brackets). Leads
are taken from S1's gate below 1.2 V or S2's gate above 0.6 V to the S3 release, the
release as the measurement defines it (gate drive over the lower channel end below
0.45 V).

Switch latency and clamp timing out of step
-------------------------------------------

The merged cut gave rise 542 ps, fall 602 ps, top 0.61 Vdd, bottom 0.35 Vdd, releases
+146 and -33 ps at code 12 [h0_tt]. REF reached S3ON only after 336 ps (REF NAND 66,
RS inverter 69, XOR 109, NAND3 48, driver 44 ps), the switch conducted about 480 ps
after REF, and each edge's current zero came as the next REF edge began; the falling
clamp S2 closed 80 ps after the following REF rise.

- We replaced the XOR, the NAND3 and the separate enable by a pass-gate XNOR on a
  static enable. S3ON came 100 ps earlier on rising edges, but the holding clamp (from
  R, about REF + 400 ps) then let go after S3 had begun to conduct: top 0.54, bottom
  0.39, rise 648 ps [d3]. An earlier pulse start also moves the optimum code down,
  since the line must cover the on-latency plus half a period less its own input delay
  and the release path.
- Opening the holding clamp from S3ON instead of R: the clamp paths take 280 to 330 ps
  from S3ON against 100 to 200 ps for the switch, so S1 fought S3 for about 250 ps on
  falling edges; top 0.68, bottom 0.38, C_ER error 8.2 % [d4]. Taken back.

Fixed by starting the pulse and releasing the holding clamp from the same delayed REF,
four minimum stages after RS (RD3 for the falling edge, RD4 for the rising one), and
by feeding the line from RS and RSB instead of R and RB. The code then sits at 8 at
tt and 5 at ss_hot instead of at or under 0.

Release measurement fooled by a reversed current
------------------------------------------------

At code 6 the handset bench gave release_rise_ps = +13 [f6], while the inductor current
had crossed zero 947 ps after REF and reversed to +3.6 mA before S3 opened near
1200 ps: S1 drove current back into the inductor through the switch for about 250 ps.
The measurement takes the last zero within 150 ps before the release, here the ring of
the reversed current. We checked each code by the first zero after the current peak
in the waveforms as well. tools/measure_release.py is outside this work.

Clamp lead of 100 to 120 ps too short for this switch
------------------------------------------------------

With the leads at 111 ps (rising) and 128 ps (falling) the edges missed: rise 367 ps,
fall 312 ps, top 0.945, bottom 0.091 [h3]; at 118 and 122 ps and code 13, rise 261 ps,
fall 334 ps [m13]. The resonance peaks at about 0.72 Vdd with some 80 Ohm in the loop
(57 Ohm of S3, 18.7 Ohm of the inductor, 4 Ohm of wiring), so S1 and S2 carry the edge
from about 0.6 Vdd. The line's output now has four stages after TAP, which gives leads
of 203 and 215 ps at tt and 269 and 259 ps at ss_hot [r8, rs5] and rise 186 ps, fall
207 ps [H_h_tt]. The top-up rose from 0.439 [en_tt, code 3, 111 ps lead] to 0.566
[H_e_tt]. The lead row stays open.

Wider S3 did not pay
--------------------

At code 3 with 36 and 48 um, rise 354 and 314 ps, energy 1.21 and 1.31, C_ER error 5.2
and 7.5 %, and both releases 30 to 40 ps later than at 24 um [w3_36, w3_48]. Kept at
24 um.

Clamp split and the falling release
-----------------------------------

With the falling release now as early as the rising one, the old split (S2 drive of
1.1 um PMOS, about 50 ps sooner than S1) no longer balanced C_ER: offset +17 mV at tt
and +88 mV at ss_hot [k8, ks4]. A weaker drive (0.6 um) made it worse, +42 and
+122 mV, bottom 0.161 at ss_hot [n8, ns4]; 2 um gave -1.7 mV at tt and +75 mV at
ss_hot but a falling release 48 ps late at both corners [p8, ps4]. The falling pulse
now ends from the line's OUTB, one stage ahead of REFD, through an NMOS that passes
ground: falling release +13 and +14 ps [q8, qs4]. S2 at 11 um (S1's on-resistance at
ss_hot) brought the ss_hot bottom from 0.085 to 0.048 [rs4, rs5].

An earlier try ended the falling pulse from TAPE, two stages ahead of REFD: that took
the falling release 100 ps earlier, too far, and the rising pulse end then passed a
pass-gate channel and came 80 ps later [f6, f8].

Boot capacitor at 13x
---------------------

Raising the boot capacitor from 10x to 13x the main gate met the junction row (0.265 V
against 0.317 V at tt), but the cascode xmc then saw 2.12 V from drain to source at the
rising release, where X falls while G still stands boosted [b8]. Taken back; the
junction row stays open at tt and ff_hot.

Enable NOR and cascode over the device limit
--------------------------------------------

With the faster edges the largest device voltage at tt was 2.064 V across xeno.xp1:
the node between the two series PMOS of the enable NOR floated with EN and ENQ high
and stood 0.26 V above VDD through the run [G_h_tt]. With ENQ on the output side and
the static EN on the VDD side the node no longer rises, and the worst device at tt is
the gate cascode xmc at 2.05 V [H_h_tt]. Two cascodes of w/3.5 in series took xmc off
the list (2.039 V, now on the S1ON NOR3), but the extra junctions on G lowered the boost
(junction 0.343 V) and the energy rose from 1.286 to 1.360 [v_a]. Taken back.

In the entries below every figure is from the schematic, code 8 unless named. Energy
figures come from ``signoff sim signoff/sadrim.toml energy`` and edge figures from the
handset bench, run folders under /tmp/s3e in brackets. Gate times, leads and inner nodes
come from a development copy of the handset bench that includes the circuit files and
also writes G, T, B, P, X, HOLD, the clamp gates and the timing nodes (folders a*, b*,
c*, p*, f*); its clock figures differ from ``signoff sim`` by up to 10 ps at ss_hot, so
every row figure below is from ``signoff sim`` unless the folder is one of those. Gate
time is S3ON at half supply to G - OUT = 1.3 V; the lead is S1's gate below 1.2 V or
S2's gate above 0.6 V to the release.

Gate rise held back by ONB, X and the plate chain
--------------------------------------------------

At tt the gate passed G - OUT = 1.3 V 203 ps after S3ON on a rising edge and 315 ps
on a falling one (297 and 440 ps at ss_hot) [p0_tt, p0_ss]. The 1 um ONB inverter took
45 ps, the w/10 X pull-up about 100 ps, the 1.5 um HOLD NAND about 60 ps, and the w/3.5
lift PMOS about 110 ps to take the plate to OUT on a falling edge.

- xon1n 3 um, xxp w/5, xh1 and xh2 3 um, xtp w/2: 177 and 254 ps at tt, 255 and 360 ps
  at ss_hot; HOLD rose later at release and the falling release came 79 ps after the
  current zero [a1_tt, a1_ss].
- Also xon1p 3 um, xh3 4 um and the boot capacitor at 13x: 176 and 241 ps, 255 and
  331 ps; the cascode xmc reached 2.12 V [a2_tt, a2_ss].
- Also xmp2 w/2 and xbd w/4: 138 and 212 ps, 192 and 293 ps [a3_tt, a3_ss]. With the
  later changes below the switch line rose to 0.315 against 0.28 and the total from
  1.291 to 1.304 at tt, the top-up falling only from 0.574 to 0.507 [c1_e_tt].

G lags T by about 0.4 V through xmp2 during the share and the lift, and with a 10x
boot capacitor the share leaves G - OUT only 1.43 to 1.55 V, so 1.3 V comes at the end
of the settling. Taken back: none reaches 50 ps, and the sizes cost more than they save
while the clamp lead stays as it is.

Clamp lead of 100 to 120 ps still too short
-------------------------------------------

- Two minimum inverters between TAP and the clamp selector moved the clamp about 75 ps
  later: leads 132 and 137 ps at tt, but rise 261 ps, fall 287 ps, top 0.955 [b1_tt_c8].
- With the plate follower's gate on X (next entry): leads 123 and 137 ps, rise 245 ps,
  fall 295 ps, 1.247 C_L Vdd^2 on the handset copy [b2_tt_c8]; at code 9, 16 slicer
  errors [b2_tt_c9].
- Also the CE NOR at 1/2 um (S2 about 20 ps earlier) and xtp w/1.5: leads 118 and
  147 ps, rise 252 ps, fall 290 ps at tt; rise 253 ps, fall 301 ps at ss_hot code 5
  [b3_tt_c8, b3_ss_c5].

The resonance still reaches only about 0.5 Vdd when a 120 ps lead closes the clamp, so
S1 and S2 carry the rest of the edge, and the falling gate, over 210 ps late, leaves the
fall the slower edge. Taken back; the leads stay at 196 and 219 ps at tt.

Plate follower fed from OUT at release
--------------------------------------

The follower xtb had its gate on the boosted G, so when xbd pulled the plate down at a
rising release, xtb stayed on with about 1.5 V of drive and drew current from OUT into
xbd while OUT was still rising. With its gate on X it lets go as X falls, and the
falling plate no longer loads OUT; G also loses xtb's gate. Energy 1.291 to 1.273 at tt
and 1.403 to 1.385 at ss_hot, top-up 0.574 to 0.559 and 0.710 to 0.694; handset tt
rise 188 ps, fall 207 ps, 0 slicer errors [d1_e_tt, d1_e_ss, d1_h_tt]. Kept.

Faster ONB alone did not pay
----------------------------

To keep the boot charge from running to ground through xmc and xxn while P falls, xon1n
went to 3 um alone. The top-up fell by 0.011 at tt and 0.004 at ss_hot, but the switch
and the S3ON driver took 0.012 more: total 1.2738 against 1.2733 at tt and 1.3929
against 1.3845 at ss_hot [l1_e_tt, l1_e_ss]. Taken back.

Boot capacitor at 13x with the follower on X
--------------------------------------------

At 13x the share leaves more of the boost at the current zero. With xtb's gate on X the
plate falls sooner at a rising release, and the cascode xmc, which reached 2.12 V at 13x
before, now sees at most 1.95 V at tt and 1.98 V at ff_hot (2.06 V at 10x before the
follower change) [f_tt, f_ff, p0_tt]; the worst device at tt is the S1ON NOR3 at
2.039 V. Energy 1.2733 to 1.2636 at tt and 1.3845 to 1.3760 at ss_hot; junction bias
0.315 to 0.264 V, so that row is met at tt; rise 185 ps, fall 211 ps, top
0.976, bottom 0.015, releases +2.8 and +19.0 ps, 0 slicer errors [l3_e_tt, l3_e_ss,
l3_h_tt, l3_h_ss]. At ss_hot with code 5, where both releases fall within 18 ps of the
zero, the edge rows are now met (top 0.953, bottom 0.047, rise 206 ps, fall 207 ps,
against 0.9485, 0.0502, 219 and 213 ps before) and the energy is 1.445 against 1.475
[final_h_ss5, final_e_ss5, base_h_ss5, base_e_ss5]. Kept. Gate times 186 and 313 ps at
tt, 265 and 430 ps at ss_hot [f_tt, f_ss].

Two-step charging of the large gates through CER was not tried.

Clamp pre-drivers slowed by the drawn wiring
--------------------------------------------

The first clamp layout that passed DRC and LVS (every gate and stage net in the two
channels, OUT and the supplies on straps) gave rise 264 ps, fall 289 ps, top 0.960 Vdd,
bottom 0.033 Vdd and LX 0.45 V beyond the rails on the handset bench at tt, code 8,
against 188 ps, 208 ps, 0.973, 0.016 and 0.09 V on the schematic. S1 closed 80 ps
late (S1ON to G1 in 284 ps against 217 ps) and S2 opened 115 ps late. The extraction
put 2.1 fF on S1ON and 2.6 fF on S2ON, which had no estimate, and 4.9, 6.4 and 6.2 fF
on A1, A2 and B1 against 1, 2 and 1 fF: every stage net went down to the low channel
and up over the row to the high channel, which stands above the 5 um units, so each
short device had a riser of 4 to 5 um. The weak nodes count most: on the schematic,
with the extracted figures as lumped capacitors on every pre-driver node, the edges
were 242 and 249 ps, and 203 and 214 ps with S1ON, S2ON, A1 and B1 kept at their
estimates. OUT at the drawn junctions (nine and two separate units) with 32 fF of
wiring moved them only to 192 and 211 ps.

Partly fixed: the inputs and the first stages join their gates on metal3 bars just
above the short devices (`lay::bars`), and A1 and B1 take the tracks next to the row.
S1ON is now 1.4 fF, S2ON 1.5, A1 4.0 and B1 4.7, and the edges are 250 and 260 ps,
top 0.963, bottom 0.025, LX 0.33 V. About 2 fF of A1 is in the generated devices
themselves (gate heads, drain stripes beside the source, the crossings of the guard
rings), so the layout cannot take these nodes down to the estimates. What is left
needs the schematic: a stronger first stage, a faster S1ON and S2ON drive in the
timing block, or a longer clamp lead.

Failures met while drawing the S3 switch. Wiring figures are the per-net sums of
``signoff extract signoff/sadrim_s3_switch.toml s3_switch``; bench figures are from
``signoff sim signoff/sadrim.toml handset --corner tt`` (code 8) on the extracted switch
unless named otherwise, with the run folder in brackets. The schematic reference is
the same bench on the schematic with its wire estimates: rise 188 ps, fall 208 ps,
energy 1.29 C_L Vdd^2, G - OUT 1.433 V at the rising edge's current peak of 4.61 mA
[h_schem].

Sizes divided as integers
-------------------------

- Cause: the switch width is the Tcl integer 24, so ``$w / 5`` and ``$w / 7`` gave 4 and
  3 um: LVS reported xmc at 4 um against 4.8, and xxn, xbd and xtb at 3 um against
  3.4286, and xxp at 2 um against 2.4.
- Fix: the divisors are written as reals (``$w / 5.0``).

Switch in slot channels
-----------------------

- Cause: the first layout routed like the comparator. Every net took whole slots along
  the row, the tracks above the row cleared the tallest device (xtp, 6.86 um), so each
  gate drop of the 3 um main units ran about 4 um, and X ran from the cascode beside
  the main switch to the far end of the row. Extracted wiring: G 23.0, T 46.2, B 39.6,
  P 15.3, X 22.5 fF against estimates of 6, 7.2, 12, 2 and 3 fF. Handset [h1]:
  release_rise +41.6 ps (limit 24.5), energy 1.79, C_ER error 5.8 %, G - min(OUT, LX)
  at the rising edge's current peak 1.25 V with 3.31 mA; energy bench [e1]: switch 0.400,
  top-up 0.878, total 1.79 C_L Vdd^2.
- Fix: packed channels (each track settles as close to the row as its own length allows,
  over the tallest device under it alone), links where the two channels' spans overlap,
  the capacitor just below the tracks over it, and the G-gated plate devices next to the
  main switch: G 17.4, T 41.0, B 41.0, P 13.2, X 12.0 fF; handset [h]: release_rise
  +9.2 ps, energy 1.64.

Capacitor against the supply track
----------------------------------

- Cause: with packed channels the capacitor first sat 1.0 um below the VSS track:
  KLayout capm.2b_a (1.2 um from the bottom plate to metal3) and Magic capm.11 (1.34 um
  from the MIM to unrelated metal3).
- Fix: 1.5 um.

Clearance around G
------------------

- Tried: 0.8 um of extra clearance between G's tracks and their neighbours. G went from
  17.41 to 17.35 fF; 8.7 fF of G's wiring is to the substrate, not to other tracks.
  Withdrawn.

Other placements
----------------

- Tried, before the channels followed the device tops: xmnp and xtb ahead of the T
  devices, with the share PMOS first and the refill PMOS beside the cascode: G 22.5 against
  21.8 fF, B 41.5 against 36.2 fF.
- Tried: four other orders of the hold and gate-drive devices after the cascode. Each
  gave more on X, ONB, P, B or HOLD (X 12.0 to 14.7, ONB 7.5 to 13.9, P 13.8 to 15.9,
  B 43.5 to 45.5 fF) and none less on X or ONB.
- Tried: the refill PMOS in four units of 2.4 um, to lower the track over the main gates:
  G 17.9, T 44.0 fF.
- All withdrawn.

What the drawn wiring costs
---------------------------

- We removed one net's extracted wiring at a time in a copy of the handset deck (layout
  before the last reorder, G 18.6 fF, [dbg_x2]: rising-edge G - OUT at the current peak
  1.316 V, 3.91 mA). Without G's wiring: 1.433 V and 4.27 mA. Without X and ONB: X rose
  40 ps earlier, 1.369 V, 4.36 mA. Without P: 1.350 V, 4.08 mA. Without B: 1.328 V,
  3.98 mA. G's wiring costs the boost; X and ONB, through a later start, the current.
- Of G's 17.4 fF, 10.1 fF is routing and 7.3 fF lies inside the generated cells (0.3 fF
  per main unit, 1.4 fF in the cascode, 1.0 fF in each share PMOS). T carries the well
  of its three PMOS, 60 um2 of nwell at 0.12 fF/um2, about 7 fF to the substrate that the
  schematic does not model.
- Still open: on the energy bench at tt the switch takes 0.355 against 0.254 and the top-up
  0.789 against 0.574, 1.63 against 1.29 C_L Vdd^2 in all ([e] against [e_schem]).

Search decisions stuck at one value
-----------------------------------

Every figure here is from the search bench at tt (``signoff sim signoff/sadrim.toml
search --corner tt --at code=N``), with the schematic S3 switch and clamps and the
drawn comparator; run folders under /tmp/lead in brackets.

- Cause, first: the hold chain had been matched to a slower switch. Hold A's pin came
  128 ps after the release at code 16 and hold B's 216 ps after it, so both samples saw
  OUT after the release and B - A was -7.8 mV at code 16 and -0.4 mV at code 0: DEC 0
  at every code [s0, s16]. Second, the search closed S1 from DW, the REFD chain's last
  tap, gated by the REF window of the run path; at code 16 REFD rises about 880 ps after
  REF, so DW of the previous edge still stood high when RD3 fell, and S1 closed for
  300 ps before S3 on every rising edge while no clamp closed after the release.
- Tries: six, four, two and then two more stages taken out of the chain (ten to none),
  with the clamp windows taken in turn from DW, DB, DS and DA and ended by S3B, RD4 and
  RS. With the windows ended by S3B the clamps overlapped the next pulse by up to
  150 ps; from DW and DS they closed too late to restore the rail before it, and
  OUT's swing collapsed to 0.72 to 0.81 V [p12, r20, g12].
- Fix, in part: the chain now runs REFD, NAND, three inverters to DA, two to DB and two to
  DS; hold A's pin comes about 130 ps before the release and hold B's about 35 ps before
  it (the comparator's switches open about 75 ps after their pins). In the search S1
  closes from DB and S2 from DA, each through a window of its own that lets go as RS or
  RSB turns, four stages ahead of the next pulse. S1 then holds OUT at the rail for
  about 300 ps at code 12 [t12].
- The window ended by RS still closed S1 at the start of a rising edge in the clock
  bench at code 16: DB stood high from the last rising edge when RS rose, so S1 lifted
  OUT before S3 closed and S2 never closed, and OUT swung 0.60 to 1.75 V [c1, cd]. Each
  clamp is now held by a latch of its own, set by a three-stage pulse at DB's rise (S1)
  or DA's fall (S2) and reset as RD2 or RD1 turns.
- With that, DEC is 0 at code 8, 1 at code 12 and 0 at codes 16 and 20 (B - A -8.0,
  +17.6, -6.8 and -6.8 mV) [u8, u12, u16, u20]. Before the latches, B - A was +107 to
  +430 mV at every code from 8 to 24, so DEC was 1 everywhere [s12, t12]. The free resonance peaks at only 1.1 to 1.2 V at tt, and each
  single-PMOS hold stops conducting while OUT is under about 0.8 V; A then starts each
  rising edge from the last cycle's level and trails OUT by about 250 mV when its
  switch opens, while B has 100 ps more to catch up. At the low codes A is taken while
  OUT is still under 0.8 V, so it keeps a stale higher level and DEC falls to 0 below
  the null as well: the search is not monotonic with single-PMOS holds.

Search clamps against the pulse latency
---------------------------------------

Figures from the search bench at tt with the drawn core and the comparator's
transmission-gate holds, schematic timing block; run folders under /tmp/lead.

- Cause: the switch conducts about 700 ps after its REF edge and the search codes release
  it 1.1 to 1.3 ns after that edge, so the rising edge's release, holds and strobe come
  after REF has fallen, and the falling edge's switch conducts again about 1.7 ns after
  the rising REF edge. S1 must close after hold B and open before that, through a path
  that takes about 270 ps from S1ON to its gate on the drawn clamps. With the latches
  reset by RD2 and RD1, S1's gate fell only to 0.32 V for 120 ps and S2 never closed at
  code 8; OUT settled at 0.75 to 0.81 V and the resonance died [w8b].
- Fix, in part: reset by RD4 and RD3, one and two stages later. B - A is then +128, +74
  and +14 mV at codes 8, 12 and 16, but +22 mV at code 20, where the latch's set comes
  after RD4 has fallen and S1 no longer closes [x8, x12, x16, x20]. The null lies near
  code 17 at tt, where the comparator's own offset (mean 11 mV extracted) decides.
- What is left needs a shorter path from REF to conduction: the line's fixed delay (about
  380 ps at code 0) and the four-stage pulse start (about 270 ps) that compensates it,
  the switch driver and the clamp pre-drivers. The search stays open (``search_timing``).

Failures met while turning the comparator's holds into transmission gates and checking
them in the search. Figures are from the schematic at tt unless named; run folders under
/tmp/cmp2 in brackets. Tracking time constants come from a small-signal sweep of the
comparator alone (OUT through 50 Ohm, both holds tracking, -3 dB of A against OUT) [dev/t_*].

Tracking slow near 1 V whatever the size
----------------------------------------

- Cause: with each body on its rail, the NMOS (gate at 1.8 V) and the PMOS (gate at 0)
  both leave strong inversion between 0.9 and 1.1 V. Single 10 um devices gave 7.5, 32.6
  and 289 kOhm um (NMOS) and 102, 30.2 and 14.2 kOhm um (PMOS) at 0.9, 1.0 and 1.1 V
  [dev/ron]. Every pair tried, NMOS 4 to 20 um beside PMOS 12 to 24 um, tracked with 45 to
  80 ps somewhere between 0.9 and 1.1 V: a wider device adds about as much capacitance to
  the hold as conductance there.
- Kept: 8 um NMOS, 16 um PMOS, half-width dummies. 5 to 23 ps from 0.1 to 0.8 V, 48, 75,
  50 and 33 ps at 0.9, 1.0, 1.1 and 1.2 V, 17 to 24 ps from 1.3 to 1.5 V [dev/t_fin].
  Extracted: 10 to 25 ps up to 0.7 V, 91, 139, 86 and 55 ps at 0.9 to 1.2 V, 28 to 41 ps
  from 1.3 to 1.5 V [dev/t_xfin]; the PMOS holds before gave 72 and 47 ps at 1.1 and
  1.2 V extracted and did not track below 0.8 V.

20 um PMOS: OUT over 60 fF in run mode
--------------------------------------

- Tried: 20 um PMOS, 10 um PMOS dummy, 8 um NMOS. Extracted, the comparator put 59.9,
  59.5 and 65.8 fF on OUT in run mode (holds off) at OUT = 0, 0.9 and 1.8 V, against
  22.5, 24.3 and 28.9 fF with the PMOS holds; the OUT wiring alone rose from 13.1 to
  29.9 fF [dev/t_xoff].
- Fix: 16 um PMOS and 8 um dummy: 54.2, 53.3 and 58.1 fF [dev/t_xoff16]. The tracking
  time constant at 1.1 and 1.2 V rose from 45 and 29 ps to 50 and 33 ps.

Search clamps open from code 8 up
---------------------------------

- Cause: in the search bench with the present timing block the release comes 1.18 to
  1.44 ns after the rising REF edge at codes 8 to 24, after REF has fallen, so the windows
  DB and RS (S1) and DAF and RSB (S2) leave a sliver or nothing. At code 12 S1ON rose to
  1.44 V for about 100 ps before the release and S2ON never rose; OUT stood at 0.64 to
  0.78 V, near CER, in every trial after the first, and so did OUT at code 20 [w12, w20,
  PMOS holds]. With nothing to compare, the transmission gates gave B - A of -8.9, +19.4,
  +18.2, +13.7 and +12.1 mV and DEC 0, 0, 0, 1, 1 at codes 8, 12, 16, 20 and 24
  [h8 to h24]; the PMOS holds gave +84 mV and DEC 0 at code 12 [s12].
- Tried, in copies of the run folder only (holds as now, earlier enable sizes): the
  windows ended by S3B, the complement of S3ON, so that each clamp lets go as the next
  pulse starts. OUT then swung from 0.03 to
  1.69 V, CER settled near 0.6 V and the rising resonance peaked at 0.97 V; B - A was
  +168.6, +82.1, +43.6 and +17.6 mV at codes 12, 20, 24 and 28, DEC 1 throughout, and at
  code 31 no pulse came within the trial [x12 to x31]. The holds still open too early
  for this resonance (next entry).
- Open: the clamp windows of the timing block.

Hold B opens before the release
-------------------------------

- Cause: with the pins 186 and 86 ps before the release, the switches open (ga and gb at
  half supply) 126 to 128 ps and 24 to 28 ps before it, so B samples OUT before it stands
  still and A about 100 ps earlier still. On an ideal free resonance (0.1 V to a 1.17 V
  peak 432 ps after the start, OUT held after the release, the release stepped by 14.5 ps)
  DEC switched once, between releases 137 and 151 ps after the peak, where B - A went from
  +17.7 to -6.3 mV [dec/dec_f2]. A 50 ps before and B at the release would put the null
  25 ps after the peak, so the search would settle about 8 LSB long. Extracted, the same
  bench switched between 166 and 180 ps after the peak (+7.5 to -9.9 mV), but its tracking
  window of 0.45 to 0.9 ns is too short for the hold drive (next entry), and DEC stayed 0
  over the first eleven steps [dec/dec_fx2].
- Tried: pins 90 ps before, 10 ps after and, for the strobe, 70 ps after the release. A
  then opens 26 to 30 ps before and B 70 to 74 ps after the release; DEC switched between
  64 and 79 ps after the peak, B - A +2.1 to -15.4 mV [dec/dec_fl2]. What is left is A's
  lag through 0.9 to 1.1 V.
- Open: hold pins about 95 ps later in the timing block.

Hold drive slow to return to tracking
-------------------------------------

- Cause: tra now drives the NMOS switch, the 8 um PMOS dummy and the 12 um ga inverter,
  about 40 fF of gates and 35 fF of wiring, through the two 4 um PMOS in series. In a copy
  of the search run at code 12 (extracted) tra reached 1.6 V 650 ps after HOLDA fell and
  50 ps before S3 closed for the next rising edge; with the PMOS holds it took 480 ps
  [tr12, tr12b]. At tt the NMOS is on before the resonance starts, with no margin for the
  slow corners.
- Open: xtap1, xtap2, xtbp1 and xtbp2 at 8 um would halve the rise. Not drawn, since the
  offset run of this layout had already been made twice.

Enable node below ground in the search
--------------------------------------

- Cause: with the power-down pull-downs of the hold drives (xtan2, xtbn2) widened to
  6 um with the rest of the drive, a copy of the search run at code 12 with a
  device-voltage check on the comparator alone found 1.996 V from gate to drain on xenp:
  CMPE overshot to 1.906 V while enb fell to -0.124 V at the first hold edges, 2.24 ns
  into the run (1.952 V, CMPE 1.890 V and enb -0.083 V with the PMOS holds) [st_f12,
  st_b12]. enb is held by a 0.64 um pull-down only, and the hold edges couple onto it.
- Fix: xtan2 and xtbn2 1 um, which only hold tra and trb low in power-down, gave 1.971 V
  with enb still at -0.121 V [st_g12]; the enb pull-down xenn at 2 um then gave 1.928 V,
  enb -0.069 V, worst junction 0.10 V [st_h12].

Offset of the drawn comparator
------------------------------

The nominal run gives 10.4 mV extracted against 1.6 mV on the schematic [offx2, offs2]
(7.2 and 0.0 mV with the PMOS holds, in doc/failures.rst), and the 30 samples of ``signoff run
signoff/sadrim_comparator.toml`` a mean of 11.8 mV and a sigma of 7.28 mV (schematic, the
same seeds: mean 3.2 mV, sigma 5.59 mV [offsch2]). Hold A carries 28.2 fF of wiring
and hold B 28.9 fF; A couples 0.57 and 0.52 fF to ga and tra, B 0.44 and 0.48 fF to gb
and trb, and B 1.27 fF to enb against 0.26 fF on A. The mean was not traced further.

In the entries below every figure is from the handset bench on the drawn core (S3 switch,
clamps and comparator extracted, the other blocks schematic). Sweep figures come from
``signoff sim signoff/sadrim.toml handset --corner CORNER --at code=N``, run folders under
/tmp/runbal in brackets (``b_*`` before, ``a_*`` after). The tries come from a development
copy of the handset bench with the same netlist and models that also writes the clamp
gates and the timing nodes; a try that resized a clamp device scaled that device in the
extracted netlist and kept the extracted wiring (folders ``v*``, ``k*``). The lead is S1's
gate below 1.2 V or S2's gate above 0.6 V to the S3 release; the overlap is the holding
clamp's gate passing the same level after S3 conducts (gate drive over the lower channel
end above 0.45 V).

C_ER low by 98 mV on the drawn clamps
-------------------------------------

At tt, code 8, S1 led its release by 203 ps and S2 by 301 ps, and each holding clamp let
go 41 to 47 ps after S3 had closed; at ss_hot, code 6, 255 and 336 ps, overlaps 52 and
59 ps [dev_b8, dev_bsh6]. The C_ER error was 8.9 to 13.5 % at every corner and code from
4 to 12. The top missed 0.95 Vdd at both ss corners at every code (0.911 to 0.932), and
the rise missed 250 ps at ss_cold up to code 11 and at ss_hot below code 7 [b_*].

- The holding clamp's overlap sat inside the flat window at ss_hot: with S3 pulling
  against S1 or S2 for 50 ps the top fell to 0.927 and the bottom rose to 0.051.
- Fixed by 0.84 um NMOS pairs in both clamp gates (xs1, xs2): overlaps -21 and -9 ps at
  tt, -41 and -53 ps at ss_hot [v3_tt8, v3_sh8].

Holding clamps opened too early
-------------------------------

All opening stages at once (xs1 and xs2 NMOS 0.84 um, a1p 1.68, a2n 2.5, b1p 1.68, b2n
2.5 um, a1n 0.84 um) opened the holding clamp 70 to 150 ps before S3 conducted. OUT then
floated, the bottom at ss_hot rose to 0.089 Vdd and the top fell to 0.938; the larger
B1 load held S2 back by 44 ps at tt and 66 ps at ss_hot [vo_tt8, vo_sh8]. Taken back to
the timing-block NMOS alone.

S2 held back by a weak PMOS pair, too much at ss_hot
----------------------------------------------------

With xcf's PMOS at 0.84 um (and the opening stages above), C_ER balanced at tt (0.19 %),
but S2's lead fell from 336 to 202 ps at ss_hot: C_ER +21.5 mV, fall 308 ps, bottom
0.128 Vdd [v1_tt8, v1_sh8]. The weak pair slows about 1.6 times more at ss_hot than at tt.

S1 pre-driver pushed too far at ss
----------------------------------

- a1n 1.0 um, a2p 4.5 um and xs1's PMOS at 4 um: -0.4 mV at tt, but +57 mV at ss_hot,
  where S1 closed as S3 conducted (lead 387 ps), took the edge (peak current 1.6 mA against
  3.4 mA) and the rising release came 92 ps after the current zero; rise 282 ps
  [v4_tt8, v4_sh8]. The 4 um PMOS also loads RD3, which starts the falling pulse.
- Without xs1's PMOS change: -14.5 mV at tt, +40 mV at ss_hot, rise 268 ps; at ss_cold
  +27 mV and rise 279 ps [v5_*]. The minimum first stage a1n is the slowest stage of the
  S1 path at ss, so widening it moves S1 much more there than at tt.

Top at ss bound by S1's width
-----------------------------

With the overlaps removed the top at ss_hot was still 0.921 [v3_sh8]: S1 at 45 um pulls
OUT from half supply to 0.95 Vdd in about 2.3 time constants of 120 to 150 ps, longer
than the 300 ps from the 50 % crossing to the flat window. S1 at 60 um (a3 at 6.7 and
13.35 um) gave 0.976 to 0.978 at both ss corners [v7_sh8, v7_sc10]; S2 at 15 um then left
the bottom at ss_hot at 0.046 to 0.059 once S2 closed late enough to balance C_ER
[v9_sh8, v11_sh8, v13_sh8], and 20 um (b2 at 2.7 and 5.5 um) gave 0.016 [v17_sh8].

C_ER at ff_hot follows none of the S2 knobs
-------------------------------------------

From S1 60 um, S2 15 um with the NMOS pairs (tt -81, ss_hot -71, ff_hot -93 mV at code 8,
8, 10), each knob that held S2 back moved ff_hot about half as much as ss_hot:

=================  ==========  ==========
change             ss_hot, mV  ff_hot, mV
=================  ==========  ==========
xcf PMOS 0.5 um    +50         +29
b1n 0.3 um long    +38         +20
xs2 PMOS 1 um      +38         +18
b2p 2.5 um         +20         +11
xs2 NMOS 1.5 um    +77         +30
=================  ==========  ==========

[v11_*, ka_*, kb_*, kc_*, kd_*]. A faster S2 opening as well (xs2 NMOS 1.5 um, b1p 1.4 um)
gave -42 mV at ff_hot but +39 mV at ss_hot [v19_*]; a1n at 0.7 um took ff_hot 13 mV lower
[v23_fh10]. A lower code helps ff_hot (-44 mV at code 8 against -69 at code 10), but LX
then leaves the rails by 0.46 V [v17_fh8, v17_fh10].

Balance moves with the code
---------------------------

With the strong clamps the current zero follows the closing clamp, so both releases stay
within a few ps of it at every code, but C_ER moves by 40 to 80 mV over the codes, in
opposite senses at tt and ss_hot: at tt +5 mV at code 6 and -44 mV from code 12 on, at
ss_hot -72 mV at code 4 and +1 to +11 mV from code 8 on [a_tt_*, a_ss_hot_*]. The tries
above balanced at code 8, where LX at tt still leaves the rails by 0.66 V; at the tt codes
that keep LX inside (12 to 14) C_ER stays 4.9 % low. Open: the balance should be set at
each corner's working code, with a knob that tracks ff_hot.

LX beyond the rails after the falling release
---------------------------------------------

With S2 at 20 um and its lead near 200 ps, the current zero of the falling edge comes
early and the falling release stays 14 to 20 ps after it at every code and corner, with
0.78 to 1.0 mA still flowing [a_*]. LX then rings up to 2.0 V at tt and 2.13 V at
ss_cold (0.42 V over VDD), against 1.54 to 1.70 V before, where C_ER also sat about
95 mV lower [a_ss_cold_12, b_ss_cold_12, b_tt_10]. At ss_cold no code from 6 to 14 keeps
LX inside 0.3 V, and at tt only codes 12 to 14 do; the handset bench's own code 8 now
gives 0.66 V and no measurable rising release [a_tt_8].

- The tap stage's PMOS (xtapdp) at 2 um, to end the falling pulse sooner: the release
  stayed 17 ps late, and the extra load on TAP took C_ER to -53 mV at tt, code 13, and
  -37 mV at ss_hot, code 10 [w2_tt13, w2_sh10].
- xcf's PMOS at 0.42 um with a1n back at 0.42 um: -39 mV at tt, code 13, but the fall
  at ss_hot, code 10, went to 287 ps [w1_tt13, w1_sh10].
- S2 back at 15 um: C_ER unchanged (-45 mV at tt, +12 mV at ss_hot), bottom at ss_hot
  0.048 [e1_tt13, e1_sh10].

Open: S2's drive and lead set the falling current zero, the falling release and, through
them, LX and the code dependence of C_ER. The falling pulse end (S3 PULSE section) or a
smaller S2 lead with a stronger falling resonance at ss_hot would be the next levers.

Delay-line bench one pin short
------------------------------

The delay line gained its OUTB pin with the falling pulse end (425c593), and
``bench/blocks/delay_line.sp`` still instantiated twelve pins, so ngspice stopped on
the instance and the bench gave no figure at any corner. The bench now ties OUTB to a
net of its own, REFDB, loaded like the two pass gates of the pulse selector (an
inverter of 1.4/2.8 um and 3 fF of wiring). At tt on the schematic it gives 503 ps at
code 0 and 1038 ps at code 31, a smallest step of 11.7 ps and 18.6 ps between the rise
and fall delays (``signoff sim bench/crossings.toml delay_line --corner tt``).

Comparator bench at 27 C at every corner
----------------------------------------

``bench/blocks/comparator.sp`` carried its own ``.temp 27``, which ``signoff sim``
keeps after its own ``.temp`` line, so the bench ran at 27 C at every corner. At
ss_cold_rclow (-20 C) the run with the deck's line gave a tracking time constant of
22.5 ps and decisions in 648 ps, against 24.3 ps and 674 ps once the line was removed
(schematic). The deck now takes its temperature from the corner.

Precharge hold level across the corners
---------------------------------------

On its block bench the follower held CER at +3.7 % of VDDA/2 at ss_cold, ss_cold_highv
and ss_cold_rclow, -3.9 % at ss_hot, -6.0 % at ff_hot and -6.6 % at ff_hot_lowv
(schematic, ``/tmp/cross/run1`` and ``/tmp/cross/base``). A probe of the divider
showed that MID carried nearly all of it: the two replica diodes take about 1.4 V of the
supply, and with equal resistors MID sits at VDDA/2 plus half the difference of their
drops, whatever the resistors' value. From
ss_cold to ss_hot the PMOS diode's drop fell by 194 mV and the NMOS diode's by 52 mV.
The rest was the followers: at ff_hot CER stood 22 mV under MID, because the PMOS
followers see the whole of CER from source to drain and their diode only its own drop.

Sizing did not move the spread. Each try was trimmed to 0 % at tt with the lower
resistor and run at the eight corners (tt, the three CI corners, the four crossings),
with plain ngspice on the decks that ``signoff sim`` wrote (``/tmp/cross/pre``):

.. list-table::
   :header-rows: 1

   * - try
     - hold level, lowest to highest
   * - as drawn (NMOS 7 um, PMOS 9 um, 0.15 um)
     - -6.7 to +3.7 %
   * - NMOS diode and followers 14 um
     - -6.9 to +4.7 %
   * - PMOS diode and followers 4.5 um
     - -6.7 to +4.7 %
   * - both of the above
     - -7.4 to +5.6 %
   * - PMOS bodies on VDDA
     - -10.5 to +7.8 %
   * - PMOS 18/0.3 um
     - -12.1 to +9.8 %
   * - NMOS 14/0.3 um and PMOS 18/0.3 um
     - -14.4 to +8.3 %
   * - 5.1 kOhm under the PMOS followers
     - -6.1 to +3.6 %

Tried and not kept: a servo on MID, a transconductor compares MID with a resistive VDDA/2 and sets
a PMOS current into MID against a fixed 1.8 uA NMOS sink, with the 11 kOhm drain
resistor under the PMOS followers. The first servo (0.5 uA tail, an 8/1 um injection
device, 50 fF of compensation) slewed its output 1 V in 340 ns after the wake and had
not settled by 450 ns (-2.5 % at tt). A 0.9 uA bias, a 1.8 uA tail and a 2/0.5 um
injection device settled it, but a 2.5x2.5 um compensation capacitor let CER overshoot
by 4 % at tt during the wake. With 5x5 um the hold level is -1.3 to +1.5 % at the
eight corners, and the hold current is 23.7 uA at tt (20.9 before) and 45 uA at ff_hot
(50 before) (``signoff sim bench/crossings.toml precharge --schematic``,
``/tmp/cross/after2``).

Switched at its bottom, the servo's reference divider charged to VDDA through 1 MOhm
at every power-down entry. The powerdown bench at ff_hot read 2.66 uA against 1.85 uA
before the servo, with VDDA drawing up to 0.95 uA in its window 20 to 30 ns after the
entry, while the settled figure moved only from 0.456 to 0.496 uA
(``/tmp/cross/pd_after``, ``/tmp/cross/pd_before``). Switched at its top by a
2/0.18 um PMOS, the divider falls to ground instead: 1.94 uA, settled 0.460 uA
(``/tmp/cross/pd_after2``). Not kept, because the servo's reference divider charges
from ground at each wake and CER then takes 113 to 271 ns to come within 0.5 % of its
hold level (45 to 104 ns before), past the wake row's 200 ns; the hold level stays open
(``precharge_corners``).

Handset release count at the cold corners at 1.89 V
----------------------------------------------------

At ss_cold_highv and ff_cold_rchigh, as at ss_cold and ff_hot, ``measure_release.py``
found 18 rising releases in 9 cycles and left release_rise_ps unmeasured. After each
rising release LX rings with up to 1.5 V of amplitude around CER, and as the falling
pulse lifts the gate the ring takes the gate drive over min(OUT, LX) under 0.45 V a
second time, about 640 ps after the real release. The real releases lie 13 ps before
and 12 ps after the current zero (the first release of each cycle, from the same
waves). The release measurement now counts a dip only if the switch stays open for
100 ps after it; the ring itself stays open.

Energy row out of reach with this timing
----------------------------------------

After the three levers at ss_hot (the plate follower taken off OUT, the gate charge, the
13x boot capacitor, above) the energy bench gave 1.38 at ss_hot on the schematic, and
1.86 once the switch and the clamps were drawn and the clamps widened to hold the slow
corners' tops (CI run on 308d64c, code 14). The ledger shows where it goes: the switch
needs 150 to 430 ps to lift its gate, so the closing clamp leads the release by 160 to
300 ps and the top-up through S1 is 0.72 at tt and 0.96 at ss_hot against 0.28 and
0.35; the timing block with the line takes 0.33 against 0.05, most of it in the pulse
path that drives S3ON, the freewheel inputs and the line's starved stages twice a cycle.
Both need the shorter path from REF to conduction named under the search clamps. The
row stays open with its best figure.

Notes for doc/failures.rst: the logic's reset test
==================================================

The RTL met the reset test at its first run (``reset_unknowns = 0``, run
``/tmp/logic/sim1``, RTL in Icarus, no analog corner), so we met no design failure. We
planted three bugs in copies of ``rtl/sadrim_cal.sv``, none committed; two of them
show where the figure alone is not the whole test.

CODE flop without its reset
---------------------------

With ``code <= '0`` taken out of the reset branch, CODE stays unknown through the
power-up reset and the wait: the command prints ``reset_unknowns = 15`` (five bits at
three checks). At the later resets CODE holds its known search value (11000, then
01110), which the figure does not count. The bench counts these as mismatches (6 of
the 9 checks) and the command exits non-zero, so the run gives no value and the row
``logic_reset`` fails as not measured (run ``/tmp/logic/sim_bug2``).

Clock divider without its reset
-------------------------------

The divided clock stays unknown and never ticks, so every output holds its reset
value and each check passes, but CMPEN never rises. The bench's watchdog ends the run
at 2000 ns before the figure line, and the command fails with "the simulation stopped
before the end of the test" (run ``/tmp/logic/bug_clock2``).

DEC synchroniser without its reset
----------------------------------

Not seen: ``reset_unknowns = 0`` and no mismatch (run ``/tmp/logic/bug_sync2``). The two
flops take a known DEC two logic clocks after the release, well inside the 12-clock
wait, so no unknown reaches an output. An internal flop whose state is flushed before
it is read stays outside a test of the outputs; the model bench (``logic.failures``)
or a look at the synthesised netlist's reset nets has to cover it.

Removal check against a logic edge that does not occur
------------------------------------------------------

The first routed run (run folder /tmp/flow/run2, RSTN constrained on CKCAL) met setup
but left a hold slack of -0.74 ns at the fast corner, on the removal check of
CODE[0] and the other logic registers. OpenSTA checks the release of RSTN against
the logic clock's edge at the same CKCAL edge, but RSTN holds the divider in reset
then, so that edge does not come; the first logic edge after the release comes one
CKCAL period later. Fixed in the SDC: set_max_delay 2.0 from RSTN to the logic clock
bounds that window (1.64 ns slack at the slow corner, /tmp/flow/run3), and
set_false_path -hold removes the removal check there. The divider's own removal
check against CKCAL stays, and the worst hold slack became 0.043 ns at the slow corner
(run3).

No corner on report_worst_slack
-------------------------------

report_worst_slack in the installed OpenROAD rejects -corner (STA-0562), so one
session with both corners gives only the worst over both. The flow script writes an
endpoint report for each corner and check with report_checks -corner -format end
and takes the least slack from each.

Delay-line bias that settles over hundreds of nanoseconds (tried, not kept)
---------------------------------------------------------------------------

The line's reference ran a few hundred nanoamperes through 261 kOhm units into a
stack of twelve 0.42 um diodes. In a code-step deck (delay line alone at tt, the search's
codes 16, 8, 12, 14, 15 every 20 ns after a wake) the delay at code 16 read 361 ps
against 826 ps on the block bench's operating point, and VBN was still drifting at
169 ns. Each search step therefore saw the bias of earlier codes. Fix: the whole
reference at twenty times the current (units of 17.5 um, the diode stack as 20 fingers,
the enable switch 20 um), so the string and VBN settle within a step: at ss_cold the
delay at code 15 moves 1.8 ps between 20 and 40 ns after its step.

Four tries on the way, each on the block bench at the four corners:

- The diode widened to 8.4 um in one finger: another model bin, so the mirror gain
  changed and codes above 20 lost their edges (no crossing within the period).
- One unit of 14 um and the longer segments drawn as single resistors of n units'
  length: the heads, a fixed part of each resistor, no longer scaled with the code
  (about 6 % of a unit), and at ff_hot code 16 gave 15 ps less than code 15.
- Unit resistors in series for every segment, but PMOS switches alone: the two lower
  segments sit about 0.8 V above VSS, where a PMOS with its body at VDD is barely on;
  the code-15 switch then added about a unit, and the step from code 15 to 16 was
  negative at ss_cold (-3 ps) and ff_hot. Longer switches against leakage made it
  worse (-44 ps at ss_cold). Fix: transmission gates on the two lower segments.
- Switches of 20 um: their capacitance on the string slowed the settling to 5 ps a
  step at ss_cold; 6 um (12 um on the MSB) keep it within 2 ps.

The 0.42 um fingers failed to bin under the sign-off's model files (w/nf at a bin's
edge), so the fingers are 0.45 um. The line now spans 499 to 1,056 ps at tt, 656 to
1,324 ps at ss_cold, 395 to 948 ps at ff_hot and 659 to 1,258 ps at ss_hot, monotonic
at all four, with a mean step of 17.7 to 21.2 ps; its reference costs 0.003 C_L Vdd^2
more at code 14 and 0.05 more at code 0.

The clock bench at ss_cold after the bias fix (``signoff sim`` of the clock bench on the
schematic with the drawn blocks extracted, run folder /tmp/lead/line/clock_ssc) still
calibrated to code 0 at both wakes (codes 10 and 20 before), so no run of good phases
followed: the search's own timing, with the release, holds and strobe after REF has
fallen, remains the cause there (search_timing in the open items).

Hand-set code after the line's new reference (not kept)
-------------------------------------------------------

With the new reference the handset bench at code 14 released the rising edge 55 ps
and the falling edge 30 ps late at code 13 (the block bench's equal-delay code), so the
whole driver's line is about three codes longer than the old figures: the old bias
had not settled within the handset bench's 30 ns. A sweep of the handset bench at tt
(codes 8 to 12, run folders /tmp/lead/hs/c8 to c12, drawn blocks extracted) gave
releases of -6.1 / 14.4, -1.9 / 13.3, 3.0 / 12.8, 9.1 / 14.3 and 30.6 / 19.9 ps
(rising / falling) and 1.74, 1.69, 1.64, 1.60 and 1.57 C_L Vdd^2. The hand-set code is
now 11, the last code whose releases stay within one LSB plus 10 ps; there the worst
device sees 1.970 V and LX stays within its window.

Why the faster reference was not kept
-------------------------------------

The energy bench at ss_hot at code 11 (run folder /tmp/lead/hs/en_ssh) showed no S3
pulse at all (S3 0.000 C_L Vdd^2, total 0.82): the new reference's delay grows by 18.9
to 21.2 ps a code at ss_hot and ss_cold against 12.9 before, so above about code 10
the line's delay in the whole driver passes the 1 ns half period and the pulse
selector loses its pulse. The search starts at code 16, where the slow corners then
have no pulse either. The old reference's spread over corners was the favourable
one (narrow at ss_cold, wide at ff_hot). A fast reference must keep that: VBN lower at
the slow corners (a wider diode stack at the same mirror gain) or a range scaled by
corner. We restored the old line and the hand-set code 14; line_bias_settling stays
open with this attempt recorded.

Calibration logic in the power-down bench
-----------------------------------------

The synthesised logic (104 cells of sky130_fd_sc_hd, 1,244 transistors, from the flow's
own synthesis step) now runs in the power-down bench on the kit's cell netlists. Its
registers are preset by ``.ic`` on each flip-flop's slave latch, since the logic needs
150 ns from reset to reach run; the preset follows the register names and the one-hot
state encoding that the synthesis chose, found by simulating the netlist alone from reset
with DEC high (DONE at 153.7 ns with code 27, as the RTL gives).

- Bench time: 2 min 22 s of CPU at tt without the logic, 12 min 31 s with it (the same
  4,326 steps a run, 28 ms a step against 5.5 ms), about 9 min on a quieter machine.
- Longer steps (100 ps maximum): 6 min 26 s, but the figures moved by about 5 %
  (1.372 against 1.290 uA with REF low). Not kept.
- KLU: 10 min 22 s against 12 min 31 s, the search entries 0.1 % apart. Not kept, since
  the other benches use the default solver; it is the cheapest saving found.
- bypass=1: no faster, and it moved the logic's current after reset from 44 to 62 nA.
  Not kept.
- A first netlist writer stripped the underscores of the synthesis's net names, so a net
  ``_0_`` would have become ground; names starting with a digit now get an ``n``.

The kit's cell netlists carry no junction areas, so the logic's settled leakage at
ff_hot is 0.011 uA against 0.69 uA that the Liberty gives for the same cells at ff,
1.95 V, 100 C; that gap is not measured (open item ``powerdown_bench_time``).

The model's block benches
-------------------------

Tries on the way to the model bench (``signoff sim signoff/sadrim.toml model``, drawn
blocks extracted):

- Comparator noise at a plain operating point: with the strobe high and A = B the DC
  solution latched (OA 0 V, OB 1.8 V), and the input-referred density read 112 nV/rtHz at
  1 GHz. Fix: OA and OB held at VDDA through 1 H chokes, which stands for the integration
  phase; 4.5 nV/rtHz at 1 GHz at tt. The noise stays an estimate (density at 1 GHz over an
  assumed 100 ps integration window, plus kT/C of both holds).
- Clamp lags measured from the S3 pulse: at ss_cold S1ON rises before S3ON, so the S1
  edge was taken in the next cycle and the lag read -1690 ps. Fix: each clamp lag from
  its own command edge in the last cycle (307 ps at ss_cold); the model refuses a lag
  that is not positive.
- The comparator's VDDA current over the whole record read -0.97 uA at tt, the
  displacement current of the hold switches' junctions while OUT ramps. Fix: averaged
  over the static end of the record.
- S3 counted as closed from the bench's half-peak current: the top-up at code 14 rose to
  0.80, but the model's optimum moved to code 25 against 14 on the transistors. Not kept;
  S3 closes at its drive threshold (0.45 V, as in the release measurement).
- S3 as its loss-equivalent resistance over the pulse (43 Ohm rising, 92 Ohm falling,
  against 56 and 46 Ohm at the peak) moved the top-up at code 14 from 0.648 to 0.661 only.
  Not kept.

The model's top-up stays about 0.1 C_L Vdd^2 low at tt (0.648 at code 14 against 0.745 on
the power-path bench and 0.717 on the energy bench), and its release lies about 2 to 3
LSB from its own current zero; neither is explained. LX still rings with about 2 mA when
S3 closes, and the power-path bench's edge starts about 150 ps after the model's.

The logic's self-checking bench
-------------------------------

- The first run counted 163 failures, one per full wake: the bench expected RESEN,
  CMPEN and DONE at 1, 0, 0 at the DONE edge, where the logic rightly gives 1, 0, 1.
  Fixed in the bench.
- Icarus refused the RTL's code offset in a localparam (a hierarchical reference in a
  constant expression); the bench reads it into a variable at time 0, so it still takes
  the RTL's own value.
- Icarus's ``$sscanf`` with ``%f`` took 12 from ``12,68`` and matched a format's literal
  text loosely (``code %d`` took ``codex 3``). The bench's reader now splits each line
  into tokens, compares the key as a string and checks every character of a number.
- Without the model in the tree the bench command stops, and signoff then voids the
  reset test's figure too, since both run in one command.

Slips of the RTL tried on the test curve (copies, not kept), failures of 1,961 checks:
decision sense inverted 817; one search step too few 401; the code offset without its
clip at 0, 7; the code offset taken before the last decision 84 (the planted fault,
``search_last_decision``; 78 on the model's curve); DEC retimed by one flip-flop 49; a
wait of 11 clocks 1,168; steps of 4 clocks 1,007; CMPEN left high after the search 163;
RESEN never raised 1,145; the clip written as ``decided <= CODE_OFFSET`` 0, an equivalent
slip (4 - 4 = 0).

Calibrated codes that fold the S3 pulse later in the burst
----------------------------------------------------------

A whole-driver run with the logic on 8e5ebef, filed with the fault (ss_cold ends at code 27 at
both wakes, ss_hot at 24 and 12) met the clock rows in the 32 ns after the first DONE
and failed them later in the burst, as the line's bias moved on to the new code: at
ss_hot the top sank from about 0.97 to 0.856 Vdd and the fall grew from 207 to 402 ps.
The handset bench on 8e5ebef with the bias settled at those codes (``signoff sim`` of
the handset bench, schematic with the drawn blocks extracted) gave 144 slicer errors at
ss_cold, code 27, 48 at ss_cold, code 24 (top 0.25 Vdd, fall 861 ps) and a top of
0.40 Vdd with an 878 ps fall at ss_hot, code 24. The clock bench had not seen it
because it judged only 182 to 214 ns, and the second wake not at all.

Three causes, each mended on its own:

- The line's bias, fed through 16 units of 261 kOhm with their substrate capacitance,
  settled over about 1 us, so each 20 ns trial saw the bias of earlier codes.
- The search's sensor did not tell early from late. At the search codes the rising
  release comes after REF has fallen, and the clamp latches, set by the hold chain and
  reset as RD3 or RD4 turned, never let S2 close and let S1 close 200 ps into the
  falling pulse at the upper codes. At tt, code 18 (old line) S2 never closed and OUT
  never swung. Where OUT stands below about 0.85 V at the release, which is every early
  release at ss_hot, the extracted StrongARM does not decide, its latch keeps its last
  state (low after power-down), and the search ran down to code 0 at the slow corners.
- The line spanned 473 to 1,012 ps at tt and more at ss, so from about code 20 up its
  delay neared half a REF period at the slow corners and the rising and falling S3
  pulses merged (S3 conducting from 1,058 to 2,660 ps at ss_hot, old code 24).

Fixes:

- Clock bench: from the power-down operating point, EN high from 5 to 605 ns and from
  625 to 1,225 ns, C_ER discharged in between, and every clock row judged per wake from
  EN + 200 ns to the end of that wake, the worse wake counting. ``make settled`` runs
  the handset bench at each wake's code with the bias settled.
- Clamp windows in the search: S1 closes from DA and opens from RD3, S2 closes from Q5
  and opens from RD4, through plain gates held still outside the search; the run path
  is unchanged (handset bench at tt, code 14 on the old line, equal to the baseline).
- Holds swapped and DEC taken from the inverted comparator output, so a trial without a
  decision reads as too short and the search moves up, never to code 0. The model takes
  the comparator's offset with its sign reversed.
- A coded reference at eight times the current into an eightfold diode stack, 31 equal
  units of 19.58 um and a fixed 44.69 um, so that code 31 lands near the old code 20;
  the switch gates are fed through 50 kOhm and the VBN decap is gone. The delay-line
  block bench on the schematic, in the sign-off run on 1a16355, gives 521.6 to 866.1 ps at tt, 680 to 984 ps at ss_cold, 674 to 982 ps at ss_hot and
  417 to 803 ps at ff_hot and steps of at most 19.6 ps. The first edge 5 ns after a code
  step is still 99 to 137 ps off (``settle_error_ps``, target 12 ps). On the same bench
  in run folders under /work/runs/line2 (schematic), the static current is 13.5 uA at tt
  and 17.6 uA at ff_hot at code 0, and at tt the edge is within 11.5 ps by 13 ns and
  2.9 ps by 17 ns, inside the 20 ns step.

Tried and not kept: a stack of starving devices, or of resistors, switched by the code
on a fixed bias. The long channel's own RC is comparable to the starved ramp, so the
delay hangs on where the length sits in the stack and the stack keeps memory of earlier
codes: ``settle_error_ps`` 380 to 696 ps and steps up to 37 ps over the corners and
crossings (block bench, run folders under /work/runs/line).

Code offset. With the clamp windows and the holds mended, the search bench on the old
line (run folders /work/runs/s6_* to s8_*, drawn blocks extracted) put the current zero
of the free resonance at the release at old codes 24 to 28 at tt and 19 to 21 at
ff_hot, near or past the new line's code 31, and beyond the pulse's valid range at the
slow corners, so the search ends at or near code 31 and the offset sets the run code.
The handset bench on the new line (drawn blocks extracted) gave LX 0.306 V beyond the
rails at tt, code 22 (junction_bias and lx_window at most 0.3 V; run folder
/work/runs/e2h_tt_22) and 0.265 V at code 23. At ff_hot, code 24 released the falling
edge 29 ps late (at most 24.5) and code 23 23.5 ps, fall 237 ps (run folders
/work/runs/hn_*). The offset is 8, so the run code is 23 when the search ends at 31.

The sign-off run on 1a16355 (``signoff run signoff/sadrim.toml``, schematic with the
drawn blocks extracted) ended the search at code 31 and set code 23 at both wakes at
every corner. Over both wakes the clock bench met function, flat_top, flat_bottom, rise
and fall at every corner (worst top 0.964 Vdd at tt, worst fall 238 ps at ff_hot), and
``make settled`` at code 23 gave the same rows with the bias settled ("Clock at the
calibrated codes").
C_ER stayed 16.8, 12.2 and 4.4 % off Vdd/2 at ss_cold, ss_hot and ff_hot, so the wake
row found no run of good phases there. The planted ``line_code_bits`` fault is no longer
caught: at the model's codes the swapped bits move the energy by less than the model
row's 10 % (listed in the open items). A second planted swap of CODE4 and CODE0 was
caught at ff_hot (23.2 %) but cost about 20 CPU-minutes of CI and was not kept.

Run code 23 late at 1.71 V and 85 C
-----------------------------------

- Cause: at 1.71 V and 85 C the release at the current zero needs about code 20 with ff
  and with tt transistors, against 23 at the four sign-off corners, and the search,
  whose sensor's null lies past code 31 at those corners, ends at 31 and leaves the
  offset to set 23. The handset bench at code 23 (``signoff sim bench/crossings.toml
  handset --at code=23`` on 0ba1361, drawn blocks extracted, run folders
  /work/runs/x23) released 39 and 38 ps after the current zeros with ff transistors (top
  0.947 Vdd, fall 263 ps) and 36 and 20 ps after with tt (top 0.946 Vdd, fall 254 ps).
  The same bench on cf1138f (drawn blocks extracted, run folders /work/runs/w1) met
  every clock row at codes 17 to 21 with ff transistors and 16 to 21 with tt, where 17
  and 16 were the lowest codes run; code 22 missed the fall (253 ps) with ff and the top
  (0.9497 Vdd) with tt.
  At tt, 1.8 V, 27 C the handset bench on 32b1c48 (``signoff sim signoff/sadrim.toml
  handset --corner tt --at code=N``, drawn blocks extracted, run folder /work/runs/w1/tt) met
  every clock row at codes 23 to 27, and the device row from code 26 (1.971 V, against
  2.062 V at code 23), with the energy falling from 1.669 to 1.605 C_L Vdd^2. A code
  that followed the corner would therefore also serve the device row at tt.
- Sensor as it stands. Search bench (``signoff sim signoff/sadrim.toml search``, one
  trial a REF period at a fixed code): on the schematic, B - A is +2.2 mV at code 23 and
  +42 mV at 31 at ff, 1.71 V, 85 C, so the free null lies near code 22 there, against
  about code 34 at tt (line lengthened in the search by 8 units of its reference: -12.7
  mV at 31, +18.0 mV at 31 + 8) and past 31 + 8 at ss_cold (-20 mV); at ss_hot the
  StrongARM did not decide (DEC 1 with +15 and +54 mV). The null on the schematic lies
  about 2.5 codes above the run code (from the handset bench, drawn blocks extracted) at
  ff, 1.71 V, 85 C and 11 at tt, so no constant offset serves both. With the drawn
  blocks extracted, at tt, 1.71 V, 85 C both holds came before the release (22 and 128
  ps at code 31) and every trial read as too short (-81, -55 and -26 mV at codes 23, 27
  and 31); at ff, 1.71 V, 85 C -87 and -58 mV at codes 20 and 23 (run folders
  /work/runs/s1 to s3).

Four attempts, none kept:

- Search range lengthened by a search-only part of the line's reference string, with
  the sensor as it stands (the runs above): the null came inside the range at tt but
  not at ss_cold, and its distance from the run code moved by about 8 codes over the
  corners.
- The comparator on LX in place of OUT, the clamps in their run timing through the
  search (schematic, tt): B - A +415, +537 and +592 mV at codes 19, 23 and 27, DEC 0
  throughout. Once S3 opens LX rings toward C_ER, which swamps the step of the residual
  current (run folder /work/runs/a1).
- The comparator's inputs split, hold A on LX and hold B on OUT, both opened by DA, so
  that B - A is the current through S3's resistance, with the clamps in their run
  timing (comparator layout redrawn for the split). On the schematic at tt B - A was
  -167, +73 and +267 mV at codes 17, 21 and 25, about 50 mV a code, with the null near
  code 20 and the current zero at the release near 22. Extracted, the holds came 82 to
  100 ps before the release and every trial read as too short (-236 to -544 mV). Two
  more stages in the hold chain put the holds 14 to 72 ps before the release, as the
  release moved against REFD with code and corner, and the nulls at about code 29 at
  tt, 25.5 at ff_hot, 21.4 at ff, 1.71 V, 85 C, 19.9 at tt, 1.71 V, 85 C, 22.9 at
  ss_hot and past 31 at ss_cold, against about 20 at the two 1.71 V, 85 C crossings and
  23 at the sign-off corners, where code 23 meets the clock rows (codes 15 and 31 at each, run folders /work/runs/a3, a3x, a4 and a5). A pair of
  2 um replica switches on S3's gate into the split comparator (schematic) put the
  nulls near code 32 at tt and 24 at ff, 1.71 V, 85 C: the replicas and the holds
  average LX - OUT over about 100 ps (run folder /work/runs/a6). Holds opened from
  S3ON's fall in place of DA (split comparator, extracted) came 30 to 112 ps after the
  release over tt, ss_hot and ff, 1.71 V, 85 C, where LX had begun to ring (run folder
  /work/runs/a7).
- Samplers tied to S3's own turn-off (schematic, search bench, one trial a REF period, on
  cf1138f with a scratch change kept outside the repository; run folders /work/runs/b1):
  the comparator's inputs split as in the third attempt, the clamps in their run timing,
  and two samplers in the switch in front of the comparator's holds, SA on LX and SB on
  OUT.

  - NMOS samplers of 3 um on S3's gate: B - A -90, -56 and -15 mV at codes 20, 24 and
    28 at tt, DEC 1 throughout. S3 opens as a source follower: at code 24 the gate
    stood 0.6 to 0.8 V above LX while LX fell after the release, so the sampler on LX
    conducted as S3 did, and SA fell 0.14 V in the 100 ps after the release.
  - PMOS samplers of 40 um on a node HS, a NAND of ON, X and the search enable beside the
    one that makes HOLD, so that HS rises with HOLD as the turn-off starts. With the
    comparator's holds bypassed, OUT - LX at HS's mid-rise was -33, +7, +51 and +89 mV
    at codes 18, 21, 24 and 27 at tt. At ff, 1.71 V, 85 C it was -27, +26, +67 and
    +89 mV at codes 14, 17, 20 and 23. The quantity's null moved from about code 20.5 to
    15.5, in the direction the run code needs. The held SB - SA, however, was -269 to
    -55 mV at tt and -218 to -24 mV at ff, 1.71 V, 85 C, with no null. A PMOS sampler
    conducts only once its input passes the level held from the falling edge, so SB
    took up OUT's 8 mV/ps ramp late and lagged it by 0.08 to 0.3 V at HS, while HS's
    rise through the samplers' gates lifted SA up to 50 mV above LX.
  - 16 um samplers on 40 fF alone, the comparator off them: SB - SA -400 to -196 mV
    against OUT - LX -115 to -27 mV at codes 18 to 27 at tt. The null of OUT - LX at HS
    moved to about code 29 with the samplers' and holds' load, as it did with a 12 um HS
    gate, whose load on ON and X slows the switch command. It was therefore not set
    against the run code on the same netlist.

- Left open: a sample of OUT - LX at the start of S3's turn-off, whose sign moved with
  the corner in the runs above, taken through a track-and-hold whose lag stays under
  about 10 ps on OUT's ramp and which stays off while LX rings. Neither the hold chain
  from REFD or S3ON, nor samplers on S3's gate or on HS, gives it. The run code stays 23
  at every corner (open items ``clock_low_supply_hot`` and ``search_timing``).
