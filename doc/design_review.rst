Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a
second set of cases came later from a reading of the plan and the specification. Each
finding below is a failing case worked through by hand or with ideal elements. The fix
is in the architecture, and the last column names the bench or run that covers it in
this project. Where that bench does not yet show the case, the item stands in the open
list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A free half-cycle through 42.7 Ohm peaks at 0.80 Vdd, so the 20-80 % edge takes
       about 290 ps at tt and up to 355 ps at ss, 85 C.
     - serious
     - In run mode the closing clamp closes ahead of the S3 release; boot capacitor 8x
       the S3 NMOS gate. The clamp takes REFD, not the tap, because the switch needs
       about 300 ps from REFD to its release.
     - rise and fall rows of the clock bench at every corner; rise_ps and fall_ps of
       the handset bench
   * - DR2
     - Clamps of 30 um and 15 um leave OUT at 0.86 to 0.92 Vdd, or 0.064 Vdd, at the
       start of the flat-top window.
     - serious
     - S1 45 um and S2 20 um with tapered pre-drivers, plus the early clamp of DR1.
     - flat_top and flat_bottom rows of the clock bench
   * - DR3
     - The boosted node's own capacitance charged from a floating OUT takes unequal
       charge on the two edges, and C_ER settles 2.4 to 5 % low.
     - serious
     - The boot capacitor's bottom plate is held at OUT's rail (lifted to VDD from the
       supply for a falling edge) until S3 conducts, and only then follows OUT.
     - reservoir row of the clock bench; cer_error_pct of the handset bench
   * - DR4
     - One comparator input on OUT and one on a hold capacitor: kickback and the clamp
       closing during integration bias DEC by 3 to 5 LSB.
     - serious
     - Two matched PMOS holds with equal capacitors, A 50 ps before the release and B
       just after it; strobe after both; clamps after the strobe; a fixed code offset
       in the logic.
     - offset row (mean printed beside sigma); the search timing in the clock bench;
       the code offset itself comes with the calibration logic and the model (open)
   * - DR5
     - The energy budget had no margin, and the follower's VDDA current was left out.
     - serious
     - The energy figure adds VDD and VDDA; the follower takes 25 uA or less in hold.
     - energy row of the clock bench, with each supply's share printed
   * - DR6
     - Logic clocked from raw REF toggles in power-down, 8 to 12 uA.
     - serious
     - The timing block exports CKCAL, REF after its enable gate.
     - powerdown row; the logic netlist in that bench comes with the logic (open)
   * - DR7
     - Waking with C_ER empty swings OUT to about -0.8 V through S3.
     - serious
     - A wait phase with S3 open, the clamps driving OUT, the follower in its fast
       mode.
     - clock bench from C_ER at 0 V, printing the lowest OUT after EN
   * - DR8
     - EN falling inside an S3 pulse opens S3 at 5 mA, or leaves OUT floating.
     - serious
     - EN is retimed to a rising edge of REFD; power-down forces S3 and S1 open and
       S2 closed before the line bias goes.
     - powerdown bench, entering at three phases of REF, printing the LX and OUT
       excursions and the final OUT
   * - DR9
     - Faults aimed at the clock bench would take CI to 50 to 75 minutes.
     - serious
     - Circuit faults aim at the handset bench (and later the model).
     - CI prints the wall time of each phase
   * - DR10
     - A mistimed search trial leaves 4 mA in the inductor and lifts LX 1.8 V.
     - minor
     - Freewheel switch from LX to CER whenever S3 is open in the wait and the search.
     - lx_max_v, lx_min_v and s3_device_max_v of the clock bench
   * - DR11
     - The driver's own capacitance on OUT adds 0.10 to 0.15 pF to the 1 pF.
     - minor
     - The bank alone measures 1.00 pF; the edge budget leaves room for the rest.
     - load_pf of the handset bench
   * - R2.1
     - The logic has no reset tied to EN: after a burst it keeps RESEN high, and at the
       next wake S3 pulses onto an empty C_ER with no search; a reset from raw EN
       could drop RESEN in mid-edge.
     - serious
     - The timing block exports RSTN, its retimed enable, as the logic's asynchronous
       reset, so every wake starts in the wait state.
     - RSTN exists; the logic and a clock-bench sequence that wakes twice are open
   * - R2.2
     - The binding rows run on schematics while the specification asks for the drawn
       core extracted; 30 fF of layout on the S3 gate uses the whole energy margin.
     - serious
     - Extract the drawn blocks in the build phase and use them in the whole-driver
       benches.
     - open: no block is drawn yet
   * - R2.3
     - CKCAL keeps the logic clocked in run mode, about 0.1 C_L Vdd^2 that no row
       counts.
     - serious
     - CKCAL is gated by a latch while REF is low and stops in run mode
       (RESEN high, CMPEN low) and in power-down.
     - timing block; the handset bench runs in run mode with CKCAL stopped
   * - R2.4
     - EN falling during a mistimed search trial opens the freewheel with about 4 mA
       in the inductor, and LX flies beyond the rails.
     - serious
     - The freewheel stays closed in power-down as well.
     - powerdown bench, with entries from an early and a late search trial
   * - R2.5
     - With the line bias removed, starved nodes feeding ordinary gates drift to
       mid-rail and draw more than the limit, over times no transient covers.
     - serious
     - The line pulls REFD, the tap and its starved nodes to a rail in power-down.
     - powerdown bench (transient); the settled DC check is open
