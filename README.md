# nutwake

nutwake is an always-on acoustic wake-up receiver for a low-power
microcontroller, on IHP SG13G2. It watches a differential MEMS microphone and
raises the interrupt WUP when sound crosses a programmable level. A thick-oxide
PMOS source-follower pair buffers the microphone, two capacitive-feedback
stages amplify by 40 to 52 dB in 16 steps of 0.8 dB (GC[3:0]), and two window
comparators compare the output with ±VTH from an rppd ladder on the reference
VREF (RC[3:0], 80 to 400 mV in 16 equal-dB steps). Gain is set by capacitor
ratios and thresholds by resistor ratios, so the input-referred threshold,
0.2 to 4 mV peak, depends on ratios only. A test mode injects a tester tone
through on-chip capacitors and buffers one internal node to ATEST.

```
            TINJ ── TG ── Cinj ─┐   Cts ── switch ── VSS
                                │
  MICP ─┬─ pseudo-R ─ VSS       │          GC[3:0]              RC[3:0]
        └───────────────── follower ─ Cin1 ─ OTA1 ─ Cin2 ─ OTA2 ──┬─ comp_pos ─┐
  MICN ─┬─ pseudo-R ─ VSS    (hv PMOS)      Cf1        Cf2 bank   ├─ comp_neg ─┴─ OR ─ WUP
        └───────────────── follower ─ Cin1 ─ OTA1 ─ Cin2 ─ OTA2 ──┘     ▲
                                                                        │
  VREF ── rppd ladder ── tap mux (VTHP, VTHN), VCMREF, VCM1 ─────────────┘
  bias (constant-gm, start-up) ── all blocks      TM, ASEL ── test mux ── buffer ── ATEST
```

## 1 Results

The table below gives every row of the specification at the three corners,
from RUNNAME. The first PGA stage is extracted from its layout and every other
block is schematic, with the kit's junction areas and estimated wire loads.
No figure comes from the model, which is not built yet. "none" means that
the run gave no figure. Every row with a miss or a "none" is in
signoff/pending with its reason.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| gain_error (worst of 16 codes) | at most 0.5 dB | GE_TT dB | GE_SC dB | GE_FH dB |
| gain_low_corner (GC = 15) | at most 20 Hz | GL_TT Hz | GL_SC Hz | GL_FH Hz |
| gain_high_corner (GC = 15) | at least 10 kHz | GH_TT kHz | GH_SC kHz | GH_FH kHz |
| thd (800 mVpp, GC = 15) | at most -40 dBc | TH_TT dBc | TH_SC dBc | TH_FH dBc |
| noise (.noise estimate) | at most 25 uVrms | NO_TT uVrms | NO_SC uVrms | NO_FH uVrms |
| threshold_error | at most 2 dB | TE_TT dB | TE_SC dB | TE_FH dB |
| threshold_mismatch (20 samples at tt) | at most 2 dB | TM_RANGE dB | | |
| threshold_bench_error (own row) | at most 0.05 dB | TB_TT dB | TB_SC dB | TB_FH dB |
| wake_delay (lowest, highest threshold) | at most 500 us | WD_TT us | WD_SC us | WD_FH us |
| wake_false (lowest, highest threshold) | 0 edges | 0, 0 | 0, 0 | 0, 0 |
| test_mode | at most 1 dB | TS_TT dB | TS_SC dB | TS_FH dB |
| supply_current | at most 18 uA | SC_TT uA | | |
| bias_corner | at most 1 Hz | BC_TT Hz | BC_SC Hz | BC_FH Hz |
| function_typical, function_quiet_typical | 500 us, 0 edges | FT_TT us, 0 | | |
| function, function_quiet | 500 us, 0 edges | FN_TT us, 0 | FN_SC us, 0 | FN_FH us, 0 |
| stability_stage1 | at least 45 deg | S1_TT deg | S1_SC deg | S1_FH deg |
| stability_stage2 | at least 45 deg | S2_TT deg | S2_SC deg | S2_FH deg |
| stability_cmfb | at least 45 deg | CM_TT deg | CM_SC deg | CM_FH deg |
| stability_buffer | at least 45 deg | BU_TT deg | BU_SC deg | BU_FH deg |
| bias_startup | at most 500 us | ST_TT us | ST_SC us | ST_FH us |
| feedback_resistance_min, _max (own rows) | 0.2 to 10 TOhm | FR_TT TOhm | FR_SC TOhm | FR_FH TOhm |
| plate_conductance_min, _max (own rows) | 0.1 to 1 pS | PC_TT pS | PC_SC pS | PC_FH pS |
| comparator_hysteresis (own row) | 2 to 4 mV | CH_TT mV | CH_SC mV | CH_FH mV |
| comparator_edges (own row) | 1 edge | 1 | 1 | 1 |
| reset_pulse_gc, _restart, _tm (own rows) | 20 to 150 us | RP_TT us | RP_SC us | RP_FH us |
| reset_pulse_late_10ns, _100ns, _1us (own rows) | 20 to 150 us | RL_TT us | RL_SC us | RL_FH us |
| reset_release_fast_ramp (own row) | at most 2000 us | RR_TT us | RR_SC us | RR_FH us |
| reset_stage1_lead (own row) | at least 10 us | RS_TT us | RS_SC us | RS_FH us |
| reset_wup_held (own row) | at most 100 mV | RW_TT mV | RW_SC mV | RW_FH mV |
| powerup_wake, powerup_quiet (own rows) | 500 us, 0 edges | PU_TT | PU_SC | PU_FH |
| powerup_wake_fast_ramp, powerup_quiet_fast_ramp (own rows) | 500 us, 0 edges | none | none | none |
| gainstep_threshold, gainstep_mismatch (own rows) | at most 2 dB | none | none | none |
| tmstep_output (own row) | at most 0.5 VTH | TP_TT | TP_SC | TP_FH |
| tmfall_output (own row) | at most 0.5 VTH | none | none | none |
| model_gain, controller and flow rows | | not built | | |

The stretch rows are printed and gate nothing. THD meets -50 dBc at every
corner, and the noise stays above 15 uVrms at every corner. The threshold
trips are read on ramps at four rates and extrapolated to zero rate, so the
threshold figures no longer carry the comparator's regeneration delay, and
the bench error row bounds what the ramps still add. Both planted faults are
caught.

The reset block (design/reset.spice) meets its own rows in the reset_pulse
and reset_late benches at every corner, but it is not in the chain yet. With
it in the chain the chain's operating point fell back at fast_hot, after
four attempts at a cure (doc/failures.rst, section 6). The chain therefore
runs with both stages unreset, and the rows that need the reset block in the
chain are open: WUP is high after the 1 ms ramp, a TM rise leaves about four
times VTH at the PGA output, and the gain-step and TM-fall benches see no
pulse.

The drawn first stage has a configuration of its own, signoff/pga_stage1.toml,
which ends SIGNOFF PASS in RUNNAME2 (DRC, LVS, extraction, the planted layout
fault).

Two longer runs are make targets outside the sign-off, and their results are
recorded here. `make overload` applies a burst 20 dB above the highest
threshold at GC = 15 for 3 ms and reads the chain at RC = 0 for 10 ms after
it. OVERLOADTEXT The specification has no row for recovery from overload, so
this is stated as a characteristic. `make crossings` runs the startup,
follower, stage1 and stability benches at slow_cold with 1.32 V, fast_hot
with 1.08 V, and each transistor corner against the opposite passive corner.
CROSSINGSTEXT

The main function at tt is shown below: silence, then a burst 6 dB above
the threshold at GC = RC = 8, with WUP rising within the first half period.
The plot is written by `make demo` (tools/plot_function.py) from that bench.

![Whole chain at tt](doc/function_tt.png)

The drawn first stage is shown below (`make layout`).

![First PGA stage](doc/pga_stage1_layout.png)

## 2 Use

The required tools are `signoff` (the project's sign-off command), ngspice 45,
Yosys with read_slang, Icarus Verilog, Python 3 with NumPy (and Matplotlib for
the plot), and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every
failure is on the list in signoff/pending.

The main job simulates the whole chain at typical with GC = RC = 8: silence,
then a 1 kHz burst 6 dB above threshold. It prints WUP's response (wake_us,
quiet_wakes) and writes doc/function_tt.png.

    make demo

The tests build the decode logic from source, run the unit tests and the
decode testbench on the RTL and on the mapped netlist, then run `signoff run`
on every configuration in signoff/ and print signoff/pending.

    make test

`.ci/run` installs what these need and runs `make test` from a clean clone,
printing its wall time and the CPU minutes of each sign-off run. The drawn
first stage is written by `make layout` (build/layout/pga_stage1.gds and
doc/pga_stage1_layout.png); `make test` builds the GDS itself.

## 3 Files

| Path | Contents |
|---|---|
| design/ | one SPICE subcircuit per block, nutwake.spice as the top level |
| rtl/decode.sv | decode logic: GC thermometer, RC one-hot, ASEL decode, RC source select, WUP gate, code-change flag |
| layout/ | gdstk script of the drawn first stage and its PNG snapshot |
| benches/ | ngspice testbenches, one per figure group; chip.inc is the whole-chain fixture |
| signoff/ | sign-off configurations (nutwake, pga_stage1), the locked limits and the list of open items |
| tools/ | gm/ID tables (gmid.py), decode synthesis and netlist writer, threshold bench runner, operating-point check, WUP measurement, plot |
| tests/ | unit tests of the measurement code, the decode testbench, planted faults |
| doc/ | design review table, design failures, plots |

The decode logic is mapped to the kit's sg13g2 cells by Yosys
(tools/synth_decode.ys) and written as build/rtl/decode.spice, which every
whole-chain bench simulates as transistors. The controller is not built yet.
The analog benches tie its outputs to their reset values with tie cells.

Devices are sized from gm/ID tables that `make gmid` builds in ngspice at tt,
slow_cold and fast_hot (build/gmid/summary.md). The kit's MOS wrappers derive
junction areas and perimeters from W and the finger count. Every schematic
block carries estimated wire loads as the kit's cparasitic, except the drawn
first stage, whose extracted netlist replaces its schematic in every
whole-chain bench.

Each feedback capacitor is shunted by a balanced thick-oxide NMOS
pseudo-resistor (design/feedback_resistor.spice) whose gate rides one replica
VGS above its middle node (design/resistor_drive.spice, with the shared
reference in design/resistor_bias.spice). It holds 1.2 to 2.1 TOhm at tt and
slow_cold, so every virtual ground has a DC level set by the circuit, with
gmin at 1e-15 and no shunt. Stage 2 has its own drive with half the replica
width (0.6 to 0.9 TOhm), because at fast_hot the stacks' junction leakage
otherwise matches their channel current. The chain fixture (benches/chip.inc)
starts Newton from the levels of the gates, the test path's plates, the bias
lines and both stages, which are released before the operating point is
solved. Every chain operating point of the sign-off converges at every corner
and in every mismatch sample, and tools/op_check.py refuses any run whose
operating point fell back to a transient one. One crossing still falls back
(signoff/pending).

The test path keeps every MIM top plate on a driven node. In test mode a
stack of four thick-oxide switches joins each follower gate to the bottom
plates of its injection and shunt capacitors. Otherwise the stack is open
and each plate node rests on four feedback pseudo-resistors in series to VSS
(0.16 to 0.95 pS over the corners).
