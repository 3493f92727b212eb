.. ----------------------------------------------------------------------------
.. design_review.rst    faults found in the plan and what covers them
.. ----------------------------------------------------------------------------

Design review
=============

1 Findings
----------

The plan was reviewed before design work by reading and calculation, with
single-device operating points in ngspice for the gate current. Each fault
below was shown with a concrete failing case. The table gives the case, its
severity, the fix now in the design, and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Gate tunnelling of thin-oxide devices (26 to 38 pA for a 20 um by
       4 um PMOS) flows into the diode pseudo-resistors, which then sit near
       35 GOhm. The gate corner lands near 150 Hz and the shot noise alone
       exceeds 25 uVrms.
     - serious
     - The followers and both OTA input pairs are sg13_hv_pmos, which has no
       gate current. The levels were redone for thick-oxide devices at
       slow_cold.
     - bias_corner, gain_low_corner and noise at fast_hot; the follower
       bench prints the gate DC level (gate_dc_mv) at each corner.
   * - 2
     - Junction-diode pseudo-resistors carry no current, so the gate has no
       DC level, and ngspice's gmin across each diode element fixes the
       measured resistance at every corner, so bias_corner could not fail.
     - serious
     - Diode-connected MOS pseudo-resistors. Benches that rest on them set
       gmin to 1e-15.
     - follower and gain benches. The planted fault that shortens the
       pseudo-resistor, to show that f_bias_hz moves with its size, is not
       built yet and is listed in signoff/pending.
   * - 3
     - With Cinj = 100 fF against the fixed 1 pF microphone, the test-mode
       reading is 1.1 to 1.5 dB low at fast_hot.
     - serious
     - A 2 pF MIM shunt on each gate in test mode and Cinj = 300 fF, so the
       divider is mostly MIM over MIM. The test runs at GC = 0 against a
       fixed design value. The switches are thick oxide and float their
       capacitors in normal mode.
     - test_mode at every corner.
   * - 4
     - With a tone just above VTH(8), WUP is still high when the search steps
       to RC = 12, and the search ends 3.7 dB high.
     - serious
     - WUP is ignored for 512 cycles after each code change, and the first
       trial waits 4096 cycles after TM rises. NOTRIP marks a tone that never
       trips.
     - controller bench (not built yet, listed in signoff/pending).
   * - 5
     - A 4 ms test-mode transient with the synthesised controller at 1 MHz
       takes over 40 minutes per corner.
     - serious
     - The analog benches hold the controller in reset by tie cells and
       simulate only the decode logic as transistors.
     - CI wall time of each bench (report.json of the signoff run).
   * - 6
     - The noise budget counted one gate at 27 C and left out stage 1's
       feedback pseudo-resistors.
     - minor
     - Budget recomputed to 18.7 uVrms, gate corner 0.2 Hz, stage 1 corner
       below 5 Hz.
     - noise bench, which prints the pseudo-resistors' share.
   * - 7
     - Stage 2 has a DC gain of 1, so OTA2 and shifter offsets move the
       window, which comparator DC trips alone cannot see.
     - minor
     - A 0.27 dB budget line. The threshold bench folds each sample's PGA
       output offset into the trip.
     - threshold_mismatch.
   * - 8
     - The parked increments put 300 fF on stage 2's virtual ground, so its
       feedback factor at GC = 15 is 1/26.
     - minor
     - OTA2 sized for 700 kHz unity-gain bandwidth at slow_cold.
     - gain_high_corner and stability_stage2.
   * - 9
     - 80 GOhm feedback pseudo-resistors give a 26 Hz cascade corner.
     - minor
     - Stage 1 corner below 5 Hz and stage 2 below 12 Hz at fast_hot.
     - gain_low_corner.
   * - 10
     - Tap 0 sees about 0.9 MOhm, so each nA of off-switch leakage moves it
       by 0.9 mV (0.19 dB at RC = 0).
     - minor
     - A budget line and a tap-switch length chosen for leakage at fast_hot.
     - threshold_error at fast_hot.
   * - 11
     - A controller in every whole-chain bench doubles the device count, and
       one wake bench with four long transients runs serially.
     - minor
     - Controller out of the analog benches; wake and quiet benches split,
       one run per threshold extreme.
     - CI wall time of each bench.
   * - 12
     - With a 1 ms ramp VDD reaches 0.7 V only after 650 us, so a settle time
       counted from the ramp's start fails by construction.
     - minor
     - bias_startup is timed from the end of each ramp.
     - startup bench.

2 Cases from the second review
------------------------------

A second reading of the plan found two more cases. Each was simulated where
the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - At slow_cold, from all nodes at 0 V and a 1 ms supply ramp, the
       followers rise and Cin1 lifts stage 1's virtual grounds until the
       thick-oxide input pair turns off. The pseudo-resistors then hold them
       there for seconds, so the PGA does not amplify. The powerup bench
       shows it: no WUP after a burst 6 dB above threshold, 2 ms after the
       ramp, at slow_cold.
     - serious
     - Not fixed yet. Thick-oxide reset switches across each feedback
       capacitor, held closed by a power-on reset until the followers have
       settled, are the planned fix.
     - powerup bench, rows powerup_wake and powerup_quiet (listed in
       signoff/pending).
   * - 14
     - Entering test mode steps the floating bottom plate of Cinj by its
       offset from TINJ's DC level. Through the divider and 100 of gain the
       step reaches the PGA output and decays with time constants of tens of
       milliseconds, so the controller's first decision after its 4096-cycle
       wait can read a trip without a tone.
     - serious
     - The controller is not built yet. Its rule: after each TM edge, once
       the test switches have settled, reset both PGA stages and release
       them before the search starts. The injection PMOS well now sits on
       TINJ, so the floating plate stays at TINJ's level (0.29 V at tt).
     - a transistor-level run of a TM rise with an offset TINJ through the
       first decision, listed in signoff/pending until the controller
       exists.
