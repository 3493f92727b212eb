# nutwake

nutwake is an always-on acoustic wake-up receiver for a low-power
microcontroller, on IHP SG13G2. It watches a differential MEMS microphone and
raises the interrupt WUP when sound crosses a programmable level. A thick-oxide
PMOS source-follower pair buffers the microphone, two capacitive-feedback
stages amplify by 40 to 52 dB in 16 steps of 0.8 dB (GC[3:0]), and two window
comparators compare the output with ±VTH from an rppd ladder on the reference
VREF. VREF is 0.9 V nominal and draws 0.5 uA, and every figure in this
document is taken at VREF = 0.9 V. There RC[3:0] sets VTH from 80 to 400 mV
in 16 equal-dB steps, an input-referred threshold of 0.2 to 4 mV peak. Gain
is set by capacitor ratios. The thresholds scale with VREF and otherwise
depend on resistor ratios only. VREF also sets the common-mode levels of
both stages, VCM1 at 2/9 and VCMREF at 7/18 of VREF.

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

In test mode (TM = 1) a tester tone on TINJ is injected through on-chip
capacitors, and ASEL[1:0] selects one internal node for the buffer to ATEST.
ATEST is specified for a load of 20 pF in parallel with 1 MOhm. At GC = 0 and
ASEL = 0 (OUTP alone) the design value on ATEST is

    TINJ × Cinj/(Cinj + Cts + 1 pF) × 0.98 × 100 / 2

with Cinj = 300 fF, Cts = 2 pF and the 1 pF of the benches' microphone on
each follower gate. The factors are the divider at the gate, the follower's
designed gain, the PGA gain at GC = 0 and the half of the differential
output that OUTP carries. The test_mode row holds ATEST within 1 dB of this
value under these conditions.

## 1 Results

The table below gives every row of the specification at the three corners,
from run J, the `.ci/run` of a clean clone of commit 9e53eb2 with an empty
HOME. It ended SIGNOFF OPEN for nutwake and SIGNOFF PASS for pga_stage1 in
34.7 minutes of wall time on eight cores, with 241 CPU minutes for the
nutwake sign-off against a budget of 180 (signoff/pending). Run K, the
same on commit aa0f572, which changes only comments, tests and documents,
gave the same figures in 31.9 minutes and 220.5 CPU minutes. The first PGA
stage is extracted from its layout and every other block is schematic, with
the kit's junction areas and estimated wire loads.
No figure comes from the model, which is not built yet. "none" means that
the run gave no figure. Every row with a miss or a "none" is in
signoff/pending with its reason.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| gain_error (worst of 16 codes) | at most 0.5 dB | 0.134 dB | 0.084 dB | 0.291 dB |
| gain_low_corner (GC = 15) | at most 20 Hz | 2.29 Hz | 1.38 Hz | 3.31 Hz |
| gain_high_corner (GC = 15) | at least 10 kHz | 45.7 kHz | 34.7 kHz | 60.3 kHz |
| thd (800 mVpp, GC = 15) | at most -40 dBc | -59.8 dBc | -75.4 dBc | -55.9 dBc |
| noise (.noise estimate) | at most 25 uVrms | 18.9 uVrms | 17.3 uVrms | 21.5 uVrms |
| threshold_error | at most 2 dB | 0.305 dB | 0.216 dB | 0.483 dB |
| threshold_mismatch (20 samples at tt) | at most 2 dB | 0.347 to 1.363 dB | | |
| threshold_bench_error (own row) | at most 0.05 dB | 0.029 dB | 0.039 dB | 0.034 dB |
| wake_delay (lowest, highest threshold) | at most 500 us | 112.0, 95.1 us | 119.7, 98.8 us | 110.4, 94.0 us |
| wake_false (lowest, highest threshold) | 0 edges | 0, 0 | 0, 0 | 0, 0 |
| test_mode (GC = 0, ASEL = 0, against TINJ × Cinj/(Cinj + Cts + 1 pF) × 0.98 × 100 / 2) | at most 1 dB | 0.328 dB | 0.020 dB | 0.752 dB |
| supply_current | at most 18 uA | 12.2 uA | | |
| bias_corner | at most 1 Hz | 0.00209 Hz | 0.001 Hz | 0.263 Hz |
| function_typical, function_quiet_typical | 500 us, 0 edges | 101.8 us, 0 | | |
| function, function_quiet | 500 us, 0 edges | 101.8 us, 0 | 107.1 us, 0 | 100.5 us, 0 |
| stability_stage1 | at least 45 deg | 74.6 deg | 76.0 deg | 73.5 deg |
| stability_stage2 | at least 45 deg | 67.2 deg | 69.3 deg | 64.9 deg |
| stability_cmfb | at least 45 deg | 64.0 deg | 67.9 deg | 62.3 deg |
| stability_buffer (ATEST loaded by 20 pF in parallel with 1 MOhm) | at least 45 deg | 63.2 deg | 64.3 deg | 61.1 deg |
| bias_startup | at most 500 us | 18.0 us | 21.9 us | 14.1 us |
| feedback_resistance_min, _max (own rows) | 0.2 to 10 TOhm | 0.62 to 1.24 TOhm | 0.86 to 2.13 TOhm | 0.86 to 2.11 TOhm |
| plate_conductance_min, _max (own rows) | 0.1 to 1 pS | 0.254 pS | 0.162 pS | 0.948 pS |
| comparator_hysteresis (own row) | 2 to 4 mV | 3.00 mV | 2.40 mV | 2.85 mV |
| comparator_edges (own row) | 1 edge | 1 | 1 | 1 |
| reset_pulse_gc, _restart, _tm (own rows) | 20 to 150 us | 66.8, 67.3, 67.1 us | 108.6, 109.1, 109.1 us | 45.0, 45.3, 45.0 us |
| reset_pulse_late_10ns, _100ns, _1us (own rows) | 20 to 150 us | 67.3, 67.3, 66.8 us | 109.1, 109.1, 108.5 us | 45.3, 45.3, 45.0 us |
| reset_release_fast_ramp (own row) | at most 2000 us | 723 us | 1312 us | 462 us |
| reset_stage1_lead (own row) | at least 10 us | 19.2 us | 21.7 us | 16.8 us |
| reset_wup_held (own row) | at most 100 mV | 0.62 mV | 3.03 mV | 1.20 mV |
| powerup_wake, powerup_quiet (own rows) | 500 us, 0 edges | 1.0 us, 1 | 1.0 us, 1 | none |
| powerup_wake_fast_ramp, powerup_quiet_fast_ramp (own rows) | 500 us, 0 edges | none | none | none |
| gainstep_threshold, gainstep_mismatch (own rows) | at most 2 dB | none | none | none |
| tmstep_output (own row) | at most 0.5 VTH | 4.07 VTH | 4.30 VTH | 3.72 VTH |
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
which ends SIGNOFF PASS in run J (DRC, LVS, extraction, the planted layout
fault).

Two longer runs are make targets outside the sign-off, and their results are
recorded here. `make overload` applies a burst 20 dB above the highest
threshold at GC = 15 for 3 ms and reads the chain at RC = 0 for 10 ms after
it. WUP is released 4.8, 7.7 and 2.9 us after the burst at tt, slow_cold
and fast_hot, with no later edge. The PGA output offset does not return
below 3 mV within the 10 ms of the run at any corner: it is 5.3, 3.3 and
11.0 mV 0.5 ms after the burst and 15.1, 5.4 and 25.7 mV 10 ms after it.
The specification has no row for recovery from overload, so this is stated
as a characteristic. `make crossings` runs the startup,
follower, stage1 and stability benches at slow_cold with 1.32 V, fast_hot
with 1.08 V, and each transistor corner against the opposite passive corner.
Fifteen of the sixteen runs give their figures and meet their rows (lowest
phase margin 60.4 deg for the test buffer and 62.7 deg for a common-mode
loop, stage 1 gain within 0.102 dB, plate conductance 0.21 to 0.93 pS). The
follower bench at slow_cold with 1.32 V falls back to a transient operating
point, which is open. Both make targets ran on the circuits of run J, whose
design files are unchanged since commit a5e58da.

The main function at tt is shown below: silence, then a burst 6 dB above
the threshold at GC = RC = 8, with WUP rising within the first half period.
The plot is written by `make demo` (tools/plot_function.py) from that bench,
here in run J.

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
otherwise matches their channel current (figures of run J). The chain
fixture (benches/chip.inc) starts Newton from the levels of the gates, the
test path's plates, the bias lines and both stages, which are released
before the operating point is solved. Every chain operating point of the
sign-off converges at every corner
and in every mismatch sample, and tools/op_check.py refuses any run whose
operating point fell back to a transient one. One crossing still falls back
(signoff/pending).

The test path keeps every MIM top plate on a driven node. In test mode a
stack of four thick-oxide switches joins each follower gate to the bottom
plates of its injection and shunt capacitors. Otherwise the stack is open
and each plate node rests on four feedback pseudo-resistors in series to VSS
(0.16 to 0.95 pS over the corners in run J).
