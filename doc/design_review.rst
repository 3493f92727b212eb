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

A second reading of the plan found four more cases, numbered S1 to S4 here.
Each was simulated where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At slow_cold, from all nodes at 0 V and a 1 ms supply ramp, the
       followers rise and Cin1 lifts stage 1's virtual grounds until the
       thick-oxide input pair turns off. The pseudo-resistors then hold them
       there for seconds, so the PGA does not amplify.
     - serious
     - Thick-oxide reset switches across Cf1 and from each stage 2 virtual
       ground to its shifter output. The reset block holds them until a
       headroom replica reports ready, then about 1 ms for the supply to
       settle, then a timed interval. Stage 1 is released 17 to 22 us
       before stage 2.
     - powerup and powerup_fast benches (rows powerup_wake, powerup_quiet,
       powerup_wake_fast_ramp and powerup_quiet_fast_ramp).
   * - S2
     - Entering test mode steps the floating bottom plate of Cinj by its
       offset from TINJ's DC level. Through the divider and 100 of gain the
       step reaches the PGA output and decays over tens of milliseconds, so
       the controller's first decision can read a trip without a tone.
     - serious
     - A TM change starts the reset pulse, which clears both stages after the
       test switches settle. The injection PMOS well sits on TINJ, so the
       floating plate stays at TINJ's level.
     - tmstep bench (row tmstep_output, the PGA output 4.1 ms after a TM
       rise with TINJ 10 mV off, at GC = 15).
   * - S3
     - A gain change moves the charge that the output offset puts on the
       parked feedback increments, so the remaining Cf2 holds up to four
       times the output offset.
     - serious
     - A GC change starts the reset pulse, which returns stage 2 to unity
       gain and clears the stored charge.
     - threshold bench (rows gainstep_threshold at every corner and
       gainstep_mismatch over the 20 samples).
   * - S4
     - A dead or late comp_neg passes every bench, because every burst and
       tone is symmetric and comp_pos alone raises WUP.
     - minor
     - The wake and function benches run a burst of each polarity, the
       negative one starting on a falling half-period, and report the longer
       delay. The threshold bench drives comp_neg from its own sources, so
       both comparators trip at the same ramp, and prints the rising and
       falling trips of each.
     - wake_delay and function (delay_us_burst1 and delay_us_burst2 in the
       post logs); threshold bench (trip_neg_mv_rc0 to rc15).

3 Findings on the first cut and the revised plan
------------------------------------------------

The first transistor-level cut and the revised plan were reviewed once more.
Findings 13 to 21 come from that review. Findings 22 and 23 were met while
the revised plan was built, and are kept here because they change the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The chain's operating point converged only with a shunt of 1e-14 S
       on every node, which put the virtual grounds at 13 and 27 mV instead
       of about 0.19 V and multiplied the OTA offsets by 13.
     - serious
     - Balanced gate-biased feedback pseudo-resistors of 1.2 to 2.1 TOhm at
       tt and slow_cold (finding 22), with stage 2 on a drive of its own at
       0.6 to 0.9 TOhm over the corners, and no shunt in any bench. Every
       chain bench's operating point converges at gmin = 1e-15 at every
       corner, with node sets that start the follower gates at VSS and
       stage 2's OTA near its levels. Each mismatch sample starts from the
       nominal chain's solution at the same gain code.
     - follower bench (vg1p_mv to vg2n_mv, r1p_tohm to r2n_tohm), rows
       feedback_resistance_min and feedback_resistance_max, and
       threshold_mismatch.
   * - 14
     - The comparators had no hysteresis, and whole-chain transients were
       held to 0.5 us steps.
     - serious
     - A cross-coupled pair steers It / 22 between the comparator's x and y
       nodes, so the loop closes on their real gate load and the flip spans
       several time steps. The output carries 1 pF. The chain transients
       take 2 us steps.
     - rows comparator_hysteresis (2.40 to 3.00 mV) and comparator_edges;
       the threshold bench prints rising and falling trips at every code.
   * - 15
     - The first cut's chain transients cost 1.3 CPU minutes per simulated
       millisecond, and the bench table priced at that rate needs 356 to
       510 CPU minutes.
     - serious
     - Partly fixed. The chain transients take 2 us steps. The threshold
       bench solves the chain once per gain code and ramps the comparators
       alone in another deck. With all 20 mismatch samples solving, run F
       (the CI run of commit 264d783) took 26.3 minutes on eight cores and
       194 CPU minutes beside another simulation, and run G of the same
       circuits 23.0 minutes and 167 CPU minutes, against 180. The longest
       single runs were a mismatch sample (9.6 to 9.8 minutes) and the gain
       bench at slow_cold (7.4 to 9.5 minutes).
     - the CPU time that .ci/run prints; listed in signoff/pending (ci_time).
   * - 16
     - Shorting Cf2 puts stage 2's thick-oxide pair at VCMREF = 0.35 V,
       where it starves at slow_cold.
     - serious
     - Stage 2's reset switches go from each virtual ground to its level
       shifter's output.
     - powerup, powerup_fast and the gain-step rows at slow_cold.
   * - 17
     - A single-device pseudo-resistor carries +-170 to +-200 mV at full
       swing, and its exponential current through Cf2 gives -28 to
       -35 dBc of third harmonic.
     - serious
     - Balanced pair whose current is set by the side whose source is the
       middle node, so it stays near its saturation current either way.
       Stage 2 also has an OTA of its own with a linear common-mode sense.
     - thd at every corner (-61.9, -80.3 and -53.3 dBc at tt, slow_cold
       and fast_hot in run F, the CI run of commit 264d783).
   * - 18
     - A single device or diode pair rectifies a large swing and shifts the
       virtual ground by tens to 159 mV, with recovery of 3 to 160 ms.
     - serious
     - The balanced pair of finding 17. Its middle node still follows the
       lower end during a loud swing, so after a burst 20 dB above the
       highest threshold the PGA output carries 4.2 to 13.8 mV against
       3.0 mV of budget at RC = 0. Open.
     - make overload (WUP released 3.0 to 6.6 us after the burst), listed
       in signoff/pending (overload_run).
   * - 19
     - On a 1 ms ramp at slow_cold a timer started with the bias releases
       stage 1 at 0.92 to 0.97 V with its pair off.
     - serious
     - The power-up release waits for a headroom replica of stage 1's tail
       and input device at VCM1, then about 1 ms more, because at fast_hot
       the replica is ready at 0.56 V and the supply still rises by 0.7 V.
     - powerup bench at slow_cold and fast_hot.
   * - 20
     - About 7 mVrms of chain noise at the comparators can give several
       edges per crossing with 2 to 4 mV of hysteresis.
     - minor
     - None in the analog path. The datasheet states it.
     - the model's long noise records, once the model exists.
   * - 21
     - A GC change late in a reset pulse gets no pulse of its own.
     - minor
     - Every edge of a GC or TM bit flags a change for about 1 us against
       its late copy, and a flag clears the timer, so a change during a
       pulse restarts it.
     - the decode testbench (change flag per bit) and the reset bench (row
       reset_pulse_restart).
   * - 22
     - The plan's gate-biased pseudo-resistor is hv PMOS with its gate one
       replica VSG below the middle node. The replica (100 um by 0.5 um at
       1 nA) needs more than 0.2 V of VSG at tt (0.42 nA at 0.2 V), so the
       gates would sit below VSS wherever the middle node is at 0.1 to
       0.2 V. A PMOS drive built anyway put the gates at 1 to 20 mV and the
       resistance at 5 to 6000 TOhm.
     - serious
     - The pair is hv NMOS, sources on the middle node, gate one replica VGS
       above it. resistor_drive copies the middle node with a thick-oxide
       follower and a matched diode, so the middle node carries no current.
       The resistance is 1.2 to 2.1 TOhm at tt and slow_cold. At fast_hot
       Stage 2 has a drive of its own with half the replica width, so its
       stacks' channel current stays well above their junction leakage at
       fast_hot (0.83 TOhm there, 16.9 TOhm with the shared drive).
     - rows feedback_resistance_min and feedback_resistance_max; planted
       fault drive_replica_one_finger, which narrows stage 2's drive replica
       to one finger.
   * - 23
     - The kit's cap_cmim has a 55 mOhm resistor in series with its top
       plate. On a node whose only DC path is a TOhm device, or fA of switch
       leakage, that 18 S entry leaves the node unsolvable in double
       precision, and the default pivot threshold of 1e-13 S treats such
       nodes as singular. Stage 2 alone failed gmin and source stepping.
     - serious
     - Every capacitor plate on a virtual ground is the bottom plate, the
       test path's floating plates are bottom plates, and the signoff
       options set pivtol = 1e-20.
     - every chain bench's operating point (no 'Transient op started').
   * - 24
     - Without a reset, a 1 ms supply ramp at tt and fast_hot leaves stage 2's
       outputs 0.26 V apart and WUP high from the end of the ramp until a
       burst clears it. In silence the TOhm time constants would hold it for
       seconds.
     - serious
     - The reset block (design/reset.spice). Its power-up release waits for
       the headroom replica and about 1 ms more, and releases stage 1 ahead
       of stage 2. It is not in the chain yet, because with it the chain's
       operating point fell back at fast_hot (design failures, section 6).
     - reset_pulse bench (row reset_release_fast_ramp). Rows powerup_wake
       and powerup_quiet (1 ms ramp) and powerup_wake_fast_ramp and
       powerup_quiet_fast_ramp (1 us ramp) stay open until the block is in
       the chain.
   * - 25
     - With the test capacitors' top plates on the follower gates, the
       kit's 18 S top-plate stamp sits on a node group of fS, and the
       follower bench at ss, 1.32 V, -40 C falls back to a transient
       operating point.
     - serious
     - Every top plate is on a driven node (TINJ's switch or VSS). A stack
       of four thick-oxide switches, closed in test mode, joins each gate to
       its bottom plates, and each plate has four feedback pseudo-resistors
       in series to VSS. The chain fixture starts Newton from the bias,
       stage 1 and plate levels (design failures, section 6). The follower
       bench at ss, 1.32 V, -40 C still falls back, which is open.
     - every chain bench's operating point at every corner and sample
       (tools/op_check.py), and the follower bench in make crossings.
   * - 26
     - stability_cmfb is 47.3 deg at fast_hot and 48.0 deg at a crossing,
       the thinnest margin in the design.
     - minor
     - Stage 2's common-mode sense pair runs at gm/ID 15 instead of 25,
       which halves the common-mode loop gain and moves its crossover from
       245 to 165 kHz.
     - stability bench (pm_cmfb1_deg and pm_cmfb2_deg) at every corner and
       in make crossings, at least 55 deg.
   * - 27
     - Trips read on 450 us ramps carry about 0.6 dB of regeneration delay
       at RC = 0, so part of the threshold figure is the bench's.
     - minor
     - Each trip is read on ramps at one, two, four and eight times the old
       rate and extrapolated to zero rate. The gap between the fits on the
       three slower and the three faster rates is printed as the bench
       error.
     - threshold bench (bench_error_db), rows threshold_error and
       threshold_mismatch.
   * - 28
     - A PMOS gate-biased pseudo-resistor would need its gate 0.25 to
       0.48 V below VSS at slow_cold.
     - serious
     - Met by finding 22: hv NMOS pairs with the gate one replica VGS above
       the middle node.
     - feedback_resistance_min and feedback_resistance_max.
   * - 29
     - When TM falls during a tone, the MICP injection plate is left up to
       the tone's peak off its level and relaxes over seconds, which the
       stages' high-pass filters turn into tens of mV at the PGA output.
     - serious
     - The injection plate returns to VSS through its hold switch as TM
       falls, and the gate links open only on TM's late copy, about 1 us
       later and inside the reset pulse. Each plate's DC path goes to VSS,
       the level it holds in test mode.
     - tmfall bench (row tmfall_output) and tmstep bench (row
       tmstep_output), both open: the reset block is not in the chain yet,
       and in the chain with it stage 1 rang in reset after the exit
       (design failures, section 6).
   * - 30
     - A plate path of 1 pS per plate raises the gate corner from 0.2 to
       0.55 Hz and the noise by about 2.7 uVrms; above about 2.5 pS the
       corner passes 1 Hz.
     - minor
     - Each plate sees 0.16 pS at slow_cold to 0.95 pS at fast_hot, stack
       leakage included,
       and the gate sees the path only through the off stack.
     - follower bench (rows plate_conductance_min and
       plate_conductance_max, bias_corner), noise bench.
   * - 31
     - A change late in a pulse is absorbed by a copy taken at the end of
       that pulse.
     - minor
     - The change flag compares every bit with its late copy and holds the
       timer at its start, and it also holds rst1 and rst2 directly, because
       at fast_hot a change 4 ns before a release let rst fall 3.2 ns after
       the change.
     - decode testbench and reset_late bench (rows reset_pulse_late_10ns,
       reset_pulse_late_100ns and reset_pulse_late_1us).
   * - 32
     - The README gave no VREF, ATEST load or test-mode design value, so a
       good part could be rejected at test.
     - minor
     - The README states all three.
     - testmode and stability benches.

In rows 24 to 31 the failing cases' figures are those of the review, from
the CI run of commit 15b5242 and from its reading of the plan. The figures
of the fixes are schematic figures with the first stage extracted, from
run J, the `.ci/run` of a clean clone of commit 9e53eb2, except the 4 ns
case of row 31 and the 245 and 165 kHz crossovers of row 26, which come
from a `signoff sim` run of the reset_late bench and ngspice decks of stage
2's loop at fast_hot.

