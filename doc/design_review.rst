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
       the code offset is a parameter of the logic, to be set from the model (open)
   * - DR5
     - The energy budget had no margin, and the follower's VDDA current was left out.
     - serious
     - The energy figure adds VDD and VDDA; the follower takes 25 uA or less in hold.
     - energy row of the clock bench, with each supply's share printed
   * - DR6
     - Logic clocked from raw REF toggles in power-down, 8 to 12 uA.
     - serious
     - The timing block exports CKCAL, REF after its enable gate.
     - powerdown row; the logic's netlist in that bench is open (``powerdown_logic``)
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
     - rows ``clock_lx_window`` and ``clock_device_voltage`` of the clock bench at every
       corner, through the wait, the search, run and power-down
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
     - the clock bench wakes, calibrates through the logic in d_cosim, runs, powers
       down, has C_ER discharged and wakes again; the wake row takes the worse wake
   * - R2.2
     - The binding rows run on schematics while the specification asks for the drawn
       core extracted; 30 fF of layout on the S3 gate uses the whole energy margin.
     - serious
     - Extract the drawn blocks in the build phase and use them in the whole-driver
       benches.
     - the S3 switch, the clamps and the comparator are drawn, and their extraction
       runs in every whole-driver bench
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
     - powerdown bench, transient entries and settled operating points with EN low and
       REF held low and high

Review of the revised energy plan
---------------------------------

The energy part of the plan was rewritten as a ledger per block after the first cut
took 2.57 C_L Vdd^2 at tt. Its five findings and the runs that cover them:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - A 6x boot capacitor leaves 1.37 V of drive at 1.71 V, so 45 Ohm at ss_hot needs
       36 to 41 um and the S3 line alone exceeds its share.
     - serious
     - Boot capacitor 8x; NMOS at the energy optimum, carried with its resistance into
       the top-up line.
     - energy bench at tt and ss_hot, rows ``ledger_s3_*`` and ``ledger_topup_*``
   * - E2
     - With S3 at 45 to 57 Ohm the ss_hot edge is 258 to 293 ps with a 60 to 80 ps
       clamp lead.
     - serious
     - Clamp lead 100 to 120 ps at every corner, the tap placed for ff; S1 about 45 um.
     - rise and fall rows of the clock bench at every corner
   * - E3
     - At ss_hot the ledger's lines add to 0.82 to 1.05 against the budget.
     - serious
     - Budget per corner, the ledger measured at ss_hot beside tt from the start, and
       the levers named in order.
     - energy bench at tt and ss_hot, rows ``ledger_total_*``; energy row of the clock
       bench at every corner
   * - E4
     - A 1.8 V device rule fails every off device at ff_hot, its gate-body clause flags
       the boosted gate at every rising release, and T waiting above 3.3 V stresses
       the T-to-G switch.
     - serious
     - 1.98 V across gate-source, gate-drain and drain-source; gate-body only in
       accumulation; stacks where T or G can stand more than 1.98 V above the other
       end.
     - rows ``device_voltage`` and ``junction_bias`` over every MOSFET of the IP in the
       handset bench
   * - E5
     - The clamp lead moves the current zero 25 to 44 ps, falling edges are never
       searched, and a 20 ps release window is tighter than the search.
     - moderate
     - Code offset set for the lead used; S2 sized to S1's on-resistance; both releases
       within one LSB plus 10 ps.
     - rows ``release_rise`` and ``release_fall`` of the handset bench

Review of the first cut
-----------------------

The first cut was read against its own benches, and each fault below was shown by a
run or a planted fault.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - With the clamp_polarity patch the clock sat between 0.64 and 0.86 Vdd with
       420 ps edges, and every slicer still decided its +-50 mV input.
     - serious
     - Slicer data cut to +-5 mV; a phase counts as an error unless the lowest of each
       slicer's four precharged nodes reaches 0.9 of its supply in the low phase before it.
     - planted fault ``clamp_polarity`` on ``function_typical``, caught in CI (80 errors
       at tt on the first-cut clamps, 64 on the drawn ones with the slip drawn too, 0
       without the patch);
       tests of the precharge count
   * - C2
     - The offset bench's ramp spanned +-24 mV, and a sample beyond it still printed a
       figure.
     - serious
     - Ramp widened to +-50 mV (about 5 sigma); no figure is printed when every decision
       agrees, so such a run fails.
     - offset row, 30 samples
   * - C3
     - The EN retiming flip-flop powers up in either state, and one state holds the
       internal enable high with EN low: 21.9 uA at tt.
     - serious
     - The flip-flop is cleared asynchronously while EN is low.
     - powerdown bench, power-up with EN low and REF stopped
   * - C4
     - The main NMOS gate reached 2.80 V above its body, LX rose 0.61 V above VDD and
       fell to -0.33 V, and the freewheel NMOS saw 2.40 V from drain to gate, where the
       check looked only at some pairs of the S3 block.
     - serious
     - Every MOSFET of every block is checked by the device rule in the whole-driver
       benches, and LX has a row of its own.
     - rows ``device_voltage``, ``junction_bias`` and ``lx_window``; tests of the check on
       known voltages
   * - C5
     - The rising release came 42 ps early with 2.5 mA left and the falling one 65 ps
       late with 2.85 mA, and LX still rang when S3 next closed.
     - serious
     - The switch and the clamp lead are redesigned to the ledger; both releases are
       measured against the current zero.
     - rows ``release_rise`` and ``release_fall`` of the handset bench
   * - C6
     - The energy figure left out the change of C_ER's stored energy, and the clock
       window started while CER still climbed.
     - moderate
     - The energy bench takes the stored energy off; the handset and clock windows
       start in steady state.
     - energy bench (``cer_stored_cv2``); clock bench window after calibration
   * - C7
     - The powerdown row was met at 4.76 of 5 uA at ff_hot, leaving 0.24 uA for the
       logic netlist that must join it.
     - moderate
     - The logic's leakage is listed until its netlist is simulated in the bench.
     - open item ``powerdown_logic``
   * - C8
     - The README misreported the wake figure and a rounding, named no run, and the
       main job rewrote a tracked plot; the netlist step and the decks named the kit's
       install path.
     - minor
     - Figures name their run; ``make handset`` writes under ``build/``; the kit's path
       comes from ``PDK_ROOT``.
     - README; ``make build``
   * - C9
     - The clock bench's fixed mode sequence stepped through codes without reading DEC,
       yet the function row was reported as met after the wake.
     - minor
     - The calibration logic runs in the clock bench in d_cosim.
     - clock bench at every corner

Review of the search timing
---------------------------

The search was worked through again once the switch conducted about 700 ps after its
REF edge rather than the 150 ps of the plan. Each case below was shown by a run of the
search or the clock bench (``doc/failures.rst`` names the runs).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - At the search codes the rising release comes 1.1 to 1.3 ns after its REF edge,
       after REF has fallen, so the run path's window (REF high, delayed) never lets S1
       close after the strobe, while the previous edge's strobe tap closed it before S3.
     - serious
     - In the search S1 closes from DA and opens from RD3, and S2 closes from Q5 and
       opens from RD4, through plain gates held still outside the search.
     - search bench at tt over the codes; ``search_timing`` stays open
   * - S2
     - Single-PMOS holds do not conduct while OUT is under about 0.8 V, so hold A keeps
       the last cycle's level at the low codes and DEC is not monotonic in the code.
     - serious
     - Transmission-gate holds with NMOS dummies on the complement gate.
     - offset row on the extraction; search bench at tt
   * - S3
     - The delay line's bias node is fed through the coded resistor string (megohms)
       and settles over hundreds of nanoseconds, so each 20 ns search step sees the bias
       of earlier codes.
     - serious
     - The coded reference runs eight times the current through equal units into an
       eightfold diode stack, so the bias settles within a search step.
     - settle_error_ps of the delay-line bench; ``line_bias_settling`` open
   * - S4
     - The search ended on codes at which the S3 pulse folds at the slow corners, and
       the clock failed later in the burst.
     - serious
     - Code 31 near the old code 20, undecided trials read as too short, code offset 8.
     - clock bench per wake; ``make settled``
   * - S5
     - At 1.71 V and 85 C, code 23 releases S3 20 to 39 ps late with ff and tt
       transistors; fall and flat top fail.
     - serious
     - Not mended: four sensor attempts missed (Design failures).
     - ``make crossings_clock``; open item ``clock_low_supply_hot``
