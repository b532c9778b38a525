Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures are
from schematic simulation at tt unless a corner is named.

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
