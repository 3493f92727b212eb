.. ----------------------------------------------------------------------------
.. failures.rst    design failures met on the way, cause and fix
.. ----------------------------------------------------------------------------

Design failures
===============

Each entry gives what failed, its cause and the fix now in the design. Every
figure is a schematic figure at the corner given. Figures in sections 1 to 3
come from block-level ngspice decks run while each block was designed (a
block with its bias and loads, outside signoff); those in section 4 and the
mismatch offsets come from `signoff sim` runs of the named bench and from the
CI run of commit c7b9d2b.

1 Front end and bias
--------------------

Series pseudo-resistor
   Two hv PMOS devices in series (gate to the shared node) conducted only
   0.5 to 1.5 pA at 0.3 V at fast_hot and about 10 fA at tt, because the
   model has no parasitic bipolar. A node pushed far from its level would
   not recover. Fixed with an anti-parallel pair of diode-connected devices,
   which conducts exponentially in both directions.

Short anti-parallel pair
   With l = 20 um the pair gave only 0.36 TOhm at zero bias at fast_hot. The
   drain-to-well junction adds about 0.17 pS whatever the length, so the
   resistance grows more slowly than L. Fixed with l = 60 um (0.98 TOhm).

Follower noise
   Plain six-unit current sources under a 20 um by 1 um follower gave
   17.4 uVrms at the gates at tt, mostly flicker of both devices. Fixed with
   a 48 um by 2 um follower and current sources three units long and
   eighteen wide (9.4 uVrms).

Follower DC window
   A 60 um wide follower put its output at 544 mV at fast_hot, below the
   550 mV that stage 1 allows for. Fixed by narrowing it to 48 um.

Floating node in a stand-in
   A top level with a capacitor-only node failed its operating point, which
   ngspice turned silently into a transient one, leaving the gates at 103 mV.
   The real top level drives every node, and the follower bench prints the
   gate DC level so that such a fall-back shows.

Start-up figure too small to read
   With only two unit loads on the bias lines the reference settled in
   0.08 us at fast_hot, which signoff refused as a figure that seems to lack
   its unit. The startup bench now carries the chip's gate load on vbp and
   vbn (150 PMOS and 50 NMOS units), which is also the real load.

2 PGA
-----

Latched operating point
   The first OTA settled with its outputs at VDD and the tail starved,
   because the feedback pseudo-resistors carry the output level back to the
   input pair. Fixed with loads that mirror a replica of the pair current and
   a bleed of half a unit that turns the outputs low when the pair starves.

Replica width
   A replica pair 12 um wide instead of a sixth of the main pair (16 um) put
   the pair in triode and held the outputs near 0.08 V. Fixed by sizing the
   replica at a sixth.

Low OTA gain
   The first OTA gave 58.7 dB, because an sg13_lv NMOS has an intrinsic gain
   of about 60 at L = 4 um. That alone cost 0.28 dB of gain error. Fixed
   with cascoded loads, a 1 um input pair and long output drivers (79 dB at
   tt).

Common-mode loop out of range
   Load mismatch in VDS put the output common mode at 0.07 to 0.14 V. Fixed
   with a replica cascode, a 1:2 trim ratio and the bleed current.

Pseudo-resistor capacitance
   One pseudo-resistor of l = 15 um adds 18.7 fF across a 150 fF feedback
   capacitor, about 1 dB of gain. Fixed with chains of short devices, whose
   capacitance the feedback capacitors now include.

Stage 2 distortion at slow_cold
   The thd bench gave -33.9 dBc at slow_cold. The output common mode fell
   from 0.33 V to 0.21 V at each peak, so the low side reached 22 mV and
   its driver went into triode while the high side stopped at 0.40 V. The
   shared OTA senses the common mode with one lv PMOS pair per output, which
   is linear only to about 50 mV per side, so at 0.2 V per side the
   common-mode loop lost its gain near every peak and could not hold the
   level. Stage 2 now has its own OTA (stage2_ota in design/pga_stage2.spice)
   that averages the outputs through 2 MOhm of rhigh per side into one sense
   pair, and the bench gives -80.3 dBc at slow_cold.

Stage 2 common-mode phase margin
   The second stage's common-mode loop had 44.4 degrees at tt with 0.6 pF of
   compensation. Raised to 0.9 pF (51.2 degrees).

3 Thresholds, comparators and test path
---------------------------------------

Comparator output stage
   A small output NMOS (0.5 um by 3 um) let x leave balance before the output
   switched, which moved the trips by -1.2 mV at tt and -2.9 mV at fast_hot.
   Fixed by making the output device two copies of the mirror device.

Hysteresis by a switched sink
   A thin-oxide NMOS switch at VGS = 0 leaked nanoamperes at fast_hot and
   left only 0.1 to 0.3 mV of hysteresis. Replaced by current steering.

Hysteresis by current steering
   The first steering pair gave 1.7 mV of hysteresis at tt on its own, but
   every whole-chain transient stalled with "timestep too small" at the
   first comparator edge, with steps of 5 us and 0.5 us, other integration
   methods, tolerances and shunts. Its loop was closed from the output, so
   the output stage's gain sat inside it and the whole flip fell within one
   time step. The step control never shrank ahead of a nanoampere edge, and
   the device models retried from the failed iterate until a node read NaN.
   The pair now steers Ih = It / 22 between x and y alone, so the escape at
   a trip is set by their gate load against a few nanoamperes and spans
   several steps, and the output carries 1 pF, which holds its edge to
   about 5 us. The comparator bench reads 3.00, 2.40 and 2.85 mV of
   hysteresis at tt, slow_cold and fast_hot, and the chain transients run
   at 2 us steps.

Hysteresis current ratio over the corners
   Ih taken from devices 0.3 um wide drifted by 11 % against the tail over
   the corners. It now comes from a stack of five 0.5 um devices.

Device lengths beyond the model
   Load and hysteresis devices of L = 24 um and 50 um lay outside the kit's
   model range (10 um). They are now series stacks of devices within range.

Single ladder strip length
   One strip length gave 0.13 dB of rounding at a practical count. Strips of
   4, 5 and 20 units bring it to 0.03 dB.

Injection switch well
   With the injection PMOS well on VDD the floating plate charged to 1.18 V
   at fast_hot and would step the gate on entering test mode. The well is now
   on TINJ.

Thick-oxide switch length
   A 0.3 um by 10 um thick-oxide NMOS was only 0.44 TOhm off at fast_hot, and
   longer devices gave implausible on resistance. Each bottom-plate switch is
   three 0.15 um by 10 um devices in series (4.7 TOhm off at fast_hot).

Threshold bench by transient ramps
   A 49 ms transient of slow ramps took 7.6 minutes per run and stalled at
   comparator edges. The bench then found each trip by a DC sweep in steps
   of 1% of VTH, until the comparators had hysteresis.

Threshold bench at the hysteresis fold
   With hysteresis, the DC sweeps stopped at the trips. At a fold the
   solution must jump to the other branch, and Newton has no nearby
   solution to start from, so at tt the upward sweep of RC = 0 failed and
   that of RC = 1 fell back to a transient operating point. Each code now
   has a 1 ms transient of its own, in which x ramps from 0.75 to 1.3 and
   back in 450 us each way. One transient that stepped the code between
   ramps stopped with a too small time step at the tap mux at slow_cold and
   in a mismatch sample. The ramps read each trip late by the comparator's
   regeneration near the fold. The rising and falling trips lie 10 to 16 mV
   apart at tt against a DC hysteresis of 3 mV, and the rising trip at
   RC = 0 reads 0.64 dB above VTH.

Threshold bench steps and start at slow_cold
   At steps of at most 5 us the falling edges of RC = 12 to 15 stopped with
   a too small time step at slow_cold, and the deck now takes 2 us steps like
   the chain benches. Its operating point at slow_cold failed gmin and
   source stepping from zero, and in mismatch sample 9 the operating point
   of RC = 7 fell back. The self-biased reference now starts near its
   levels, and every code starts from the deck's own solution at RC = 0
   with the corner's nominal models.

4 Whole chain
-------------

Decode ports merged into one net
   Yosys wired test_en straight to tm, so the SPICE subcircuit had two ports
   on one net, and the test path's enable floated at 0.76 V with 16.7 uA of
   crowbar current in the decode logic. The synthesis script now buffers
   every port-to-port wire, and the netlist writer refuses two ports on one
   net.

Operating point of the whole chain
   Newton iteration does not converge on the whole chain at gmin = 1e-15,
   because the gates and virtual grounds hang on pseudo-resistors of 1e14 to
   1e15 Ohm, 12 orders below the other conductances. ngspice then falls back
   to a transient operating point, which leaves the virtual grounds wherever
   the supply ramp put them. The chain benches set rshunt = 1e14, which
   converges at tt and slow_cold but pulls the virtual grounds to 13 mV
   (stage 1) and 27 mV (stage 2) instead of about 0.19 V at tt. The chain
   still amplifies from that point, and the error is listed as open.

Minimum-length tap switches
   With the 64 tap switches at L = 0.13 um the whole chain's operating point
   did not converge at fast_hot, even with gmin at 1e-12 and node sets on the
   bias lines. Blocks were added one by one until the tap mux was found to
   break it. At L = 0.5 um it converges by dynamic gmin stepping.

Thick-oxide switches below the model's width
   The test-path switches were 0.15 um wide, below the least width for which
   the thick-oxide model holds (0.3 um). They are now 0.3 um wide, and each
   bottom-plate stack has four devices instead of three, so that the stack
   stays above 1 TOhm off at fast_hot.

Operating point at fast_hot
   With the tap switches fixed, the whole chain still does not converge at
   fast_hot. Removing the test path and buffer makes it converge; the test
   path's four-way ATEST mux alone, all switches off, is enough to break it.
   This is open, and every row at fast_hot is listed until it is mended.

Output offset in mismatch samples
   The threshold bench's mismatch samples gave PGA output offsets from
   -80 mV to +44 mV against a 2.5 mV budget (eight samples of the CI run). The virtual grounds' DC levels
   rest on femtoampere leakage through pseudo-resistors of 1e15 Ohm at tt,
   and in simulation also on the rshunt convergence aid, so a mismatch of
   the pseudo-resistors moves them by tens of millivolts. Open.

5 Feedback pseudo-resistors and the operating point
---------------------------------------------------

Figures in this section come from block-level ngspice decks of the
pseudo-resistor and its drive, and from `signoff sim` runs of the follower
and gain benches on this revision.

Gate drive below VSS
   The planned hv PMOS pair with its gates one replica VSG below the middle
   node needs the gates at -0.05 to -0.25 V, because a 100 um by 0.5 um
   thick-oxide PMOS carries only 0.42 nA at VSG = 0.2 V at tt. A drive built
   that way sat at 1 to 20 mV and gave 5 to 6000 TOhm over the corners.
   Fixed with an hv NMOS pair whose gates sit one replica VGS above the
   middle node (design review, finding 22).

Thin-oxide mirror at fast_hot
   The drive's nanoampere mirrors were first thin-oxide NMOS at 5 nA/um.
   At fast_hot the diode sat at 36 mV, so its VDS and the outputs' VDS set
   the ratio, the copy sink ran 1.4 times high and the copy node fell 120 mV
   below the middle node. The mirrors are now thick-oxide devices with
   VGS near 0.4 V, and the copy tracks the middle node within 10 mV at
   every corner.

Operating point without a shunt
   With the new pair stage 1 converged alone, but stage 2 failed gmin and
   source stepping at every gmin from 1e-12 to 1e-15. Removing one
   feedback-bank capacitor moved the solved virtual ground by 50 mV, which
   pointed at ill-conditioning rather than at the circuit. The kit's
   cap_cmim puts 55 mOhm in series with its top plate, and the bank's top
   plates sat on the virtual grounds. The bank capacitors now have their
   bottom plates on the virtual grounds, like Cin2 and Cf2, and stage 2
   solves in 1.4 s.

Floating test-path plates
   The whole chain then still failed, with the gate node going to NaN.
   With TM = 0 the test path's bottom plates hang on fA of switch leakage,
   below the solver's default pivot threshold of 1e-13 S. Keeping the
   top plates on the gates and setting pivtol = 1e-20 in the sign-off
   options converges the chain at every corner without a shunt. The
   follower bench now takes about 30 s for the operating point at tt.

Ideal elements in a drawn block
   With the first stage drawn, LVS refused the estimated wire loads that
   its schematic and the pseudo-resistor drive still carried. They were
   removed, and stage 2 carries the drive's wire loads at its own level.
   The unit capacitor of 9.947 um was off the 5 nm grid and is now 9.945 um.

Operating point at slow_cold
   At slow_cold the chain's operating point still falls back to a transient
   one for some gain codes and in some benches. ngspice's diagnostics show
   dynamic gmin stepping stalling near 1e-13 S, where the gmin current on a
   virtual ground at 0.12 to 0.19 V reaches the feedback pseudo-resistor's
   bounded current of about 20 fA, and the follower gate going to NaN in the
   later attempts (the diode pseudo-resistors there exceed 1e15 Ohm at
   -40 C). Wider stage 2 shifters (24 um instead of 6 um) raised stage 2's
   virtual grounds from 0.09 to 0.12 V at slow_cold and cured one failing
   code, and node sets for Newton on stage 2 cured others, but not all.
   Every bench run now passes its log through tools/op_check.py, so a run
   whose operating point fell back gives no figure instead of a false one.

   Two changes then made every chain bench converge at slow_cold. The
   follower gates start at VSS (node sets on micp and micn), because from
   their default start the first iterations threw them far outside their
   pseudo-resistors' femtoampere range. The last Newton solve after gmin
   stepping, with the stepping conductance removed, needed more than the
   default 100 iterations and converged within 300 (itl1). With stage 2's
   own OTA, GC = 2 and GC = 7 of the gain bench fell back again at
   slow_cold, and node sets near that OTA's slow_cold levels mended both
   (gain_error 0.088 dB at slow_cold).

Test capacitors with their bottom plates on the gates
   Turning Cinj and Cts round, so that no top-plate resistor sits on the
   gates, let the test-mode run converge at slow_cold (0.18 dB), but the
   follower bench's operating point then failed at tt. The plates were left
   as they are.

Threshold bench solving the chain at every sweep point
   With the chain powered during the trip sweeps, each of the 1312 sweep
   points re-solved the chain, and the first mismatch runs had no figure
   after 20 minutes. The bench is now two decks run by tools/threshold.py:
   the chain deck gives the gain and output offset at GC = 0 and 15 in about
   50 s at tt, and the trips deck sweeps the comparators alone with those
   figures as parameters.

Stage 2 pseudo-resistor at fast_hot
   Widening the stage 2 shifters raised stage 2's virtual grounds at every
   corner. At fast_hot its feedback pseudo-resistors then read 16.9 TOhm
   in run C, against 4.5 TOhm before and a bound of 10 TOhm. The drive
   tracked the middle node within 4 mV, and the channel resistance was
   only 0.8 TOhm. Each side of a stack leaks about 10 fA into the substrate
   at 0.33 V and 85 C, as much as its channel current at the probe's 10 mV,
   so the probe current at the driven end nearly cancelled. Stage 2 now has
   a drive of its own (stage2_drive in design/pga_stage2.spice) whose
   replica is half as wide, which doubles the channel current. The follower
   bench reads 0.83, 0.63 and 0.88 TOhm for stage 2 at fast_hot, tt and
   slow_cold, with its virtual grounds unchanged at 0.33, 0.22 and 0.12 V.

Planted fault with no figure at slow_cold
   The first planted drive fault (a copy sink of one unit) and the second
   (a replica of one finger) both move the in-place resistance far out of
   its row at tt and fast_hot, but at slow_cold the faulty chain's
   operating point fell back, so signoff read an error there, not a caught
   fault.

Planted fault in a block no bench simulates
   Once stage 1 was simulated from its extracted layout and stage 2 had a
   drive of its own, the replica fault still patched design/resistor_drive.spice,
   which no chain bench then simulated from the schematic, and the sign-off
   reported that no row went from pass to fail. The patch now narrows the
   replica of stage2_drive to one 10 um finger. On a patched copy the
   follower bench reads 0.061, 0.087 and 0.046 TOhm at tt, slow_cold and
   fast_hot against the 0.2 TOhm row.

Mismatch samples from the nominal solution
   The mismatch samples' chain operating points failed gmin and source
   stepping from the bench's node sets, with the follower gate at NaN. From
   the nominal chain's own solution a sample's operating point converges,
   but the AC analysis that follows starts again from the node sets and fell
   back, and GC = 15 started from the GC = 0 solution fell back as well. For
   each sample tools/threshold.py now solves the nominal chain at each gain
   code, then the sample's own operating point from it, and runs the chain
   deck from the sample's own solution. Sample 1 at tt then gives 1.38 dB
   of threshold error, with a PGA output offset of 4.46 mV.

Rectification in the pseudo-resistors' middle nodes
   In the overload run (20 dB above the highest threshold at GC = 15, read
   at RC = 0) each balanced pseudo-resistor's middle node follows the lower
   of its two ends during the swing. The middle nodes' common mode falls by
   49 to 71 mV in stage 1 and 98 to 311 mV in stage 2, and the two sides of
   stage 2 end up to 51 mV apart. While they relax over about 5 ms they
   push unequal currents into the virtual grounds, so the PGA output carries
   7.6, 13.8 and 4.2 mV 0.5 ms after the burst at tt, slow_cold and
   fast_hot, against 3.0 mV of budget at RC = 0. The gates and the virtual
   grounds' common mode stay clean. Open.

Middle nodes coupled against the overload offset
   As an attempt on the overload offset, a 378 fF metal capacitor between
   stage 1's two middle nodes (400 fF in stage 2) made both nodes fall and
   recover together during the burst, so their 25 mV of mismatch in stage 2
   fell to 2.5 mV. The PGA output 0.5 ms after the burst still read 8.5 mV
   at tt and 12.1 mV at slow_cold, because most of it is an offset of
   stage 1 (0.45 mV at its output) that builds during the burst and decays
   over about 5 ms, and that is not from the middle nodes. The capacitor
   also lowered the low corner to 0.79 Hz at tt, and the change is kept
   on branch helper/overload2. Holding each middle node at the mean of its
   two ends was rejected, because the node's own level, the soft minimum
   of the ends, is what keeps the pair's current odd and bounded.

Comparator release at second-order integration
   In the overload run the chain transient stopped with a too small time
   step at the first comparator release, where the clipped PGA output
   crosses the window at about 25 mV/us. The two comparators alone on a like
   waveform stop the same way, and run through with backward Euler, at
   0.5 us or 5 us steps, or with one comparator. The overload run holds
   integration to first order, and the circuit cause is open.

Follower operating point at slow_cold with fast passives
   In make crossings the follower bench at ss, 1.08 V, -40 C with bcs
   passives failed gmin and source stepping and fell back, so the run gives
   no figure. Open.

Crossing logs overwritten
   The first crossings target gave every run the same output folder, which
   signoff empties before each run, so a failed run's log was lost. Each run
   now has its own folder.

6 Reset block
-------------

The reset block was first built on a branch, outside the chain, and its
first cut kept latched copies of GC and TM, taken at the end of each pulse.
Figures of this section are schematic figures with the first stage
extracted. They come from `signoff sim` runs at the corner named, or from
operating-point copies of those runs' decks in ngspice, unless a run is
named. Run H is the `.ci/run` of the branch described below, run I a whole
`signoff run` of commit a5e58da, and the crossings are those of
`make crossings` on the same circuits.

Latched copies metastable at DC
   With reload low the copies were closed latches, so the DC problem had a
   metastable solution besides the intended one, and at tt gmin stepping
   left a copy of GC[0] at 0.96 V. The loop from the latches through the
   change flag, the timer and reload also sent the operating point to NaN
   without node sets. The copies are now late copies: each code bit passes
   a current-starved inverter into 100 fF, and the decode logic flags a
   change while a bit and its late copy differ. The block has one DC state
   and needs no node sets.

Late copy edges stopped the solver
   A stdcell inverter on the late copy's slow ramp gave a 50 ns edge into
   two decode gates at once, and the transient stopped with a too small
   time step at tt at 300.9 us. With two more inverters it still stopped at
   slow_cold at 101.4 us, where the ramp crossed the first stdcell
   inverter's threshold. The first stage is now a long-device inverter.

Timer pull-up stopped the chain at the release
   A weak pull-up, gated by rst, snapped the timer to VDD once the pulse
   ended. In the whole chain on a 1 ms ramp this positive feedback stopped
   the transient at the release (641.8 us at tt), and the run passed with
   the pull-up removed. The timer's own source holds it at VDD between
   pulses.

Gear at the release of stage 1
   With stage 1 released ahead of stage 2, second-order Gear put NaN on the
   follower gates at the step of stage 1's release (630.5 us at tt on the
   1 ms ramp), and every shorter step failed after it. Trapezoidal
   integration, more Newton iterations, a 0.5 us step limit, other pivot
   thresholds, a slower rst1 edge and ideal test-path capacitors all
   failed the same way. Backward Euler runs through, so the power-up,
   gain-step, test-mode and reset benches hold integration to first order,
   as the overload run does. The cause inside the solver is not found.
   At reltol = 1e-4 first-order steps stay short, and the 1 us ramp at tt
   had run over 10 minutes without an end. With the truncation tolerance at
   30 (7 by default) it took 2.5 minutes, but the 1 ms ramp then stopped
   with a too small time step at 380 us at slow_cold, and at 15 it ran over
   20 minutes at slow_cold. The power-up benches therefore keep the
   simulator's default reltol of 1e-3 (96 s for the 1 ms ramp at
   slow_cold), and the gain-step, test-mode and reset benches run at
   reltol = 1e-4 with the truncation tolerance at 30.

Offset left by the release of stage 1
   On the 1 ms ramp at tt the stage 1 outputs stepped 43 mV apart within
   8 us of the release, which stage 2 raised to 340 mV at GC = 8, and WUP
   stayed high. The schematic stage gave 0.4 mV. In the extracted stage the
   rst track ran beside the long vgn track, so rst coupled 11.7 fF into vgn
   and 2.5 fF into vgp. The reset switches now sit together at one end of
   their row, which leaves 3.43 and 3.09 fF. The residue is still 2 to 3 mV
   at stage 1's output, so stage 1 is released 17 to 22 us before stage 2,
   and Cin2 stores its step while stage 2 is still in reset. The switches
   that join each pseudo-resistor's middle node to its virtual ground were
   added first and changed the step by 2 mV only.

Early power-up release at fast_hot
   At fast_hot the headroom replica reports ready at VDD = 0.56 V and the
   first pulse released the stages at 0.59 V on the 1 ms ramp. The supply
   then rose by 0.73 V, and every node that it dragged coupled charge into
   the virtual grounds through the extracted stage's unequal capacitances,
   so stage 1's outputs drifted 16 mV apart. WUP rose 19 us after the burst
   began, with 174 mV of offset at the PGA output. The first pulse now
   waits about 1 ms more after the replica reports ready, and the release
   comes at 0.87 of the final supply at fast_hot.

Operating points lost at the corners with the reset block (run H)
   Run H, the `.ci/run` of a clean clone of the branch at df04f56 with an
   empty HOME, ended SIGNOFF FAIL after 52.8 minutes and 306.6 CPU minutes.
   The whole-chain operating point fell back to a transient one in the gain
   bench at slow_cold and fast_hot, thd and function at fast_hot, and
   stability at slow_cold, and in the follower bench at fast_hot inside the
   planted-fault copy, so that fault was not judged. Every one of these
   passed at tt, and the corners had not been run on the branch before CI.
   The wake run at slow_cold at the highest threshold stopped at 1.42 ms
   with NaN on the follower gates, and the reset bench at slow_cold stopped
   at 341.9 us once its truncation tolerance was raised. Met in the same
   run: powerup_wake and powerup_quiet at every corner (95.9 to 105.8 us,
   no edge), the gain-step rows (0.815, 0.820 and 0.909 dB at tt,
   slow_cold and fast_hot, 0.781 to 1.588 dB over the 20 samples), the
   test-mode entry row (0.011 to 0.025 of VTH) and threshold_mismatch
   (0.797 to 1.742 dB). The branch was therefore not merged, and main keeps
   the chain of run G.

Decode port count
   Joining the gate links to the decode logic needed a 101st port on the
   decode subcircuit. ngspice then left the decode's VDD and VSS unconnected
   in the chain without an error, every logic output sat near 20 mV, the
   bias took a wrong state and the feedback pseudo-resistors read 13 to
   47 TOhm at tt. The decode keeps its 100 ports, and the link is an OR gate
   of TM and its late copy inside the test path.

Test capacitors between the gates and their plates
   With the top plates moved off the gates onto driven nodes (TINJ's switch
   and VSS) and a four-device stack joining each gate to its bottom plates,
   the follower bench still fell back at ss, 1.32 V, -40 C. The plate nodes
   held only junction leakage there. With all four test capacitors ideal, or
   the injection capacitor alone ideal, the same operating point solved.
   Each plate now has a DC path to VSS, the level it holds in test mode.

Plate path drive
   Two feedback pseudo-resistors in series driven by a resistor_drive with
   its middle input on VSS gave 2.1 pS at tt and 3.4 pS at fast_hot, because
   the drive's copy node cannot follow VSS and sits about 0.1 V above it.
   The replica now stands on VSS itself. Three resistors in series then gave
   0.21 pS at slow_cold and 1.002 pS at fast_hot, stack leakage included, so
   there are four.

Single gate switch
   One switch per gate in place of the stack removed the stack's middle
   nodes, but let the plate path raise the gate corner at fast_hot with
   1.08 V from 0.26 to 0.66 Hz and the plate conductance to 1.3 pS. The
   stack stays.

Operating points that moved between corners
   With the plate paths in, the follower bench fell back at fast_hot in one
   netlist, at 1.32 V and -40 C in the next, and at fast_hot with 1.08 V in a
   third, each change of the netlist moving the failure. At fast_hot the
   chain without the reset block solved, and so did the chain with any one
   test capacitor made ideal, so no one element was the cause. Newton
   started from zero on the bias lines, and its iterates drove the rppd
   ladder past the model's voltage range. KLU, a fixed gmin ladder, 1000
   Newton iterations and skipping the first Newton solve (noopiter) each
   left at least one corner falling back. Starting levels for the bias
   lines, stage 1's virtual grounds and middle nodes, the followers' outputs,
   the test path's plates and stacks and the reset block's timer (released
   before the operating point is solved, as for the gates) solved the
   follower bench at all three corners and the four crossings in that
   netlist, with three plate resistors and the reset block in the chain.

Reset block in the chain at fast_hot
   With the starting levels above, the follower bench solved at every corner
   and crossing, but in a whole `signoff run` of commit 526808a, stopped
   after its first benches, the gain bench fell back at fast_hot (GC = 0 and 2 of the 16 codes) and slow_cold,
   and noise and thd at fast_hot. The same benches at fast_hot with the reset
   block replaced by ties solved. In an operating-point copy of the failing
   gain run, replacing the five late copies by wires solved it, while ideal
   capacitors in the reset block, a 40 um wait device split into four 10 um
   devices, and starting levels on the timer, the wait node and the reset
   outputs did not. After these attempts the reset block stays outside the
   chain, with its own reset_pulse and reset_late benches, and the rows that
   need it in the chain are open.

Release a few nanoseconds after a change
   At fast_hot a GC change about 4 ns before the end of a pulse let rst fall
   3.2 ns after the change, because the cleared timer had already passed the
   output inverter's trip. The change flag now holds rst1 and rst2 directly
   through a NOR in each output.

Reset bench truncation tolerance
   With the truncation tolerance at 30 the reset bench stopped with a too
   small time step at 341.9 us at slow_cold, on the bias line of the code
   fixture, and the late-change deck at 11.9 us (slow_cold) and 325.3 us
   (fast_hot). Both run through at the default tolerance, still at first
   order.

Stage 1 ringing in reset after a test-mode exit
   In the tmfall bench at tt (GC = 15, 20 mV tone on TINJ, TM falling at a
   tone peak), stage 1 rang with about 10 mV and a 1.5 us period at its
   virtual grounds through the whole reset pulse, and the gate links stepped
   the gates by 9.5 mV common mode as they opened. Its release caught
   5.7 mV between the virtual grounds, and stage 1 left reset with 135 mV
   between its outputs, which stage 2 then carried. The run read 0.86 of VTH
   against 0.5. In reset the stage's loop closes at unity feedback through
   the 0.3 um reset switch, and that loop is not covered by the stability
   bench. Open.

Clipped output on ATEST
   In test mode at GC = 15 with the 20 mV tone, the run stopped at 0.48 ms
   with a too small time step on micp while ATEST buffered the clipped PGA
   output (ASEL = 0). The tmfall bench reads VTHP on ATEST instead. Open.

Common-mode loop margin
   Stage 2's common-mode loop had 47.3 deg at fast_hot and GC = 0. Its sense
   pair at gm/ID 25 put the crossover at 245 kHz, where the sense divider,
   the mirror and the cascode node added their lag to the output stage's.
   The pair now runs at gm/ID 15 (1 um by 4 um), which halves the loop gain
   and moves the crossover to 165 kHz, for 62.3 deg at fast_hot. THD at tt
   moved from -62.0 to -59.9 dBc.

Threshold trips at four ramp rates
   Reading each trip at one ramp rate left about 0.5 dB of regeneration
   delay at RC = 0. The trips are now read at four rates and extrapolated to
   zero rate, and the distance between two fits is printed as the bench
   error. A truncation tolerance of 15 stopped a falling edge at RC = 14 at
   slow_cold on the fastest ramp. The deck runs at 10.

Gain bench at GC = 15 at slow_cold
   In run I, without the reset block, the gain bench at slow_cold fell back
   to a transient operating point at GC = 15 alone, with every other code
   solved. Starting levels for stage 2's outputs and virtual grounds, skipping the
   first Newton solve, or starting levels for the bank's switched plates each
   solved it in an operating-point copy. The gain bench starts the bank's
   plates at the outputs' level.

Wake run at the highest threshold at slow_cold
   In run I the wake run at GC = 0, RC = 15 at slow_cold stopped at 1.92 ms
   with a too small time step on micp under second-order Gear. At first
   order it runs through at every corner (run J).

Follower bench at 1.32 V and -40 C
   With the reset block outside the chain and stage 2's new sense pair, the
   follower bench at ss, 1.32 V, -40 C falls back again, and gmin and source
   stepping fail at their first step. In the netlists before, it solved with
   three plate resistors and failed with four. Open, listed in
   signoff/pending.

Trip windows and shared starting levels
   The trips deck's ramp windows, cut from 0.03 to 0.015 VTH beyond the
   readings, stopped four transients at RC = 14 at slow_cold with a too
   small time step on the comparator output and lost a rising edge, and the
   bench error of a mismatch sample rose to 0.0485 dB. The windows stay at
   0.03 VTH. What a sample costs was cut instead by solving the nominal
   starting levels once per corner, from about 6.5 to 5.5 CPU minutes, short
   of the 4 minutes that the CPU budget needs.

Falling trips beside the other comparator's edge
   Both comparators share the threshold lines, so a falling trip moved by up
   to about 0.02 dB with whether the other comparator switched at the same
   moment, which the bench error does not show. In the chip the two never
   trip together.

