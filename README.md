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

The table below gives every row of the specification at the three corners.
Every figure comes from run C, the `.ci/run` of a clean clone of commit
ebf5f45, whose circuits are those of this revision (21.6 minutes of wall
time). That run ended SIGNOFF FAIL, because the function rows at slow_cold
and the planted pseudo-resistor fault were not yet on the pending list.
Run D, the `.ci/run` of a clean clone of commit 1ddf742 with an empty HOME,
which adds those rows and replaces the fault, ended SIGNOFF OPEN for
nutwake and SIGNOFF PASS for pga_stage1 in 27.5 minutes of wall time and
164 CPU minutes, with the same figures. The first
PGA stage is extracted from its layout and every other block is schematic,
with the kit's junction areas and estimated wire loads. No figure comes from
the model, which is not built yet. "none" means that the run gave no figure,
because its operating point fell back to a transient one (tools/op_check.py
refuses such a run) or its transient stopped. Every row with a miss or a
"none" is in signoff/pending with its reason.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| gain_error (worst of 16 codes) | at most 0.5 dB | 0.052 dB | none | 0.128 dB |
| gain_low_corner (GC = 15) | at most 20 Hz | 1.51 Hz | none | 2.29 Hz |
| gain_high_corner (GC = 15) | at least 10 kHz | 50.1 kHz | none | 66.1 kHz |
| thd (800 mVpp, GC = 15) | at most -40 dBc | -42.0 dBc | -33.9 dBc | -86.4 dBc |
| noise (.noise estimate) | at most 25 uVrms | 18.9 uVrms | none | 21.8 uVrms |
| threshold_error | at most 2 dB | none | none | 0.223 dB |
| threshold_mismatch (20 samples at tt) | at most 2 dB | none in 19 of 20 samples | | |
| wake_delay (lowest, highest threshold) | at most 500 us | 104.7, 94.3 us | none | 101.3, 94.1 us |
| wake_false (lowest, highest threshold) | 0 edges | 0, 0 | none | 0, 0 |
| test_mode | at most 1 dB | 0.109 dB | 0.175 dB | 0.490 dB |
| supply_current | at most 18 uA | 12.2 uA | | |
| bias_corner | at most 1 Hz | 0.0046 Hz | below 0.001 Hz | 0.316 Hz |
| function_typical, function_quiet_typical | 500 us, 0 edges | 97.4 us, 0 | | |
| function, function_quiet | 500 us, 0 edges | 97.4 us, 0 | none | 95.6 us, 0 |
| stability_stage1 | at least 45 deg | 74.3 deg | 75.7 deg | 73.1 deg |
| stability_stage2 | at least 45 deg | 64.8 deg | 67.7 deg | 60.9 deg |
| stability_cmfb | at least 45 deg | 58.6 deg | 62.6 deg | 55.6 deg |
| stability_buffer | at least 45 deg | 63.2 deg | 64.3 deg | 61.1 deg |
| bias_startup | at most 500 us | 18.0 us | 21.9 us | 14.1 us |
| powerup_wake, powerup_quiet (own rows) | 500 us, 0 edges | 0.25 us, 1 | none | 0.25 us, 1 |
| feedback_resistance_min, _max (own rows) | 0.2 to 10 TOhm | 1.24 to 1.32 TOhm | 1.78 to 2.13 TOhm | 2.12 to 16.9 TOhm |
| model_gain, controller and flow rows | | not built | | |

The stretch rows are printed and gate nothing. THD meets -50 dBc only at
fast_hot, and the noise stays above 15 uVrms at every corner where it was
measured. The drawn first stage has a configuration of its own,
signoff/pga_stage1.toml, which ends SIGNOFF PASS in run C (DRC, LVS,
extraction, the planted layout fault). Its gain against 26.02 dB misses by
0.051, 0.037 and 0.114 dB extracted at tt, slow_cold and fast_hot, within
0.2 dB.

The main function at tt is shown below: silence, then a burst 6 dB above
the threshold at GC = RC = 8, with WUP rising within the first half period.
The plot is written by `make demo` (tools/plot_function.py) from that bench
and is from an earlier revision.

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
| rtl/decode.sv | decode logic: GC thermometer, RC one-hot, ASEL decode, RC source select, WUP OR |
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
otherwise matches their channel current. At slow_cold several chain
operating points still fall back, which is listed as open.
