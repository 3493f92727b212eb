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
from run F, the `.ci/run` of a clean clone of commit 264d783 with an empty
HOME. It ended SIGNOFF OPEN for nutwake and SIGNOFF PASS for pga_stage1, and
took 26.3 minutes of wall time on eight cores, with 194 CPU minutes for the
nutwake sign-off while another simulation ran beside it. Run G, the same on
commit 4d0288e, which changes only documents, gave the same figures in 23.0
minutes and 167 CPU minutes. The first PGA stage is extracted
from its layout and every other block is schematic, with the kit's junction
areas and estimated wire loads. No figure comes from the model, which is not
built yet. "none" means that the run gave no figure, because its transient
stopped. Every row with a miss or a "none" is in signoff/pending with its
reason.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| gain_error (worst of 16 codes) | at most 0.5 dB | 0.137 dB | 0.088 dB | 0.292 dB |
| gain_low_corner (GC = 15) | at most 20 Hz | 2.40 Hz | 1.45 Hz | 3.63 Hz |
| gain_high_corner (GC = 15) | at least 10 kHz | 45.7 kHz | 34.7 kHz | 63.1 kHz |
| thd (800 mVpp, GC = 15) | at most -40 dBc | -62.0 dBc | -80.3 dBc | -53.3 dBc |
| noise (.noise estimate) | at most 25 uVrms | 18.9 uVrms | 17.3 uVrms | 21.8 uVrms |
| threshold_error | at most 2 dB | 0.783 dB | 0.804 dB | 0.856 dB |
| threshold_mismatch (20 samples at tt) | at most 2 dB | 0.776 to 1.380 dB | | |
| wake_delay (lowest, highest threshold) | at most 500 us | 111.8, 95.3 us | 118.0, 98.7 us | 109.5, 93.8 us |
| wake_false (lowest, highest threshold) | 0 edges | 0, 0 | 0, 0 | 0, 0 |
| test_mode | at most 1 dB | 0.134 dB | 0.157 dB | 0.537 dB |
| supply_current | at most 18 uA | 12.2 uA | | |
| bias_corner | at most 1 Hz | 0.0044 Hz | 0.0013 Hz | 0.331 Hz |
| function_typical, function_quiet_typical | 500 us, 0 edges | 101.7 us, 0 | | |
| function, function_quiet | 500 us, 0 edges | 101.7 us, 0 | 106.1 us, 0 | 99.9 us, 0 |
| stability_stage1 | at least 45 deg | 74.5 deg | 75.9 deg | 73.5 deg |
| stability_stage2 | at least 45 deg | 67.2 deg | 69.3 deg | 64.8 deg |
| stability_cmfb | at least 45 deg | 50.2 deg | 54.6 deg | 47.3 deg |
| stability_buffer | at least 45 deg | 63.2 deg | 64.3 deg | 61.1 deg |
| bias_startup | at most 500 us | 18.0 us | 21.9 us | 14.1 us |
| powerup_wake, powerup_quiet (own rows) | 500 us, 0 edges | 1.6 us, 1 | none | 1.0 us, 1 |
| feedback_resistance_min, _max (own rows) | 0.2 to 10 TOhm | 0.63 to 1.24 TOhm | 0.88 to 2.13 TOhm | 0.83 to 2.12 TOhm |
| comparator_hysteresis (own row) | 2 to 4 mV | 3.00 mV | 2.40 mV | 2.85 mV |
| comparator_edges (own row) | 1 edge | 1 | 1 | 1 |
| model_gain, controller and flow rows | | not built | | |

The stretch rows are printed and gate nothing. THD meets -50 dBc at every
corner, and the noise stays above 15 uVrms at every corner. The power-up rows
are missed because the reset block is not yet in the chain, so WUP rises once
during the supply ramp. The threshold bench takes its trips on ramps of
450 us, which read each trip late by the comparator's regeneration time, so
the threshold figures include about 0.6 dB of that delay at RC = 0. The
mismatch samples' PGA output offsets lie between -6.9 and +4.5 mV. Both
planted faults are caught, the one in stage 2's pseudo-resistor drive at
every corner.

The drawn first stage has a configuration of its own, signoff/pga_stage1.toml,
which ends SIGNOFF PASS in run F (DRC, LVS, extraction, the planted layout
fault). Its gain against 26.02 dB misses by 0.051, 0.037 and 0.114 dB
extracted at tt, slow_cold and fast_hot, within 0.2 dB.

Two longer runs are make targets outside the sign-off, and their results are
recorded here. `make overload` applies a burst 20 dB above the highest
threshold at GC = 15 for 3 ms and reads the chain at RC = 0 for 10 ms after
it. WUP is released 4.6, 6.6 and 3.0 us after the burst at tt, slow_cold and
fast_hot, with no later edge. The PGA output then carries 7.6, 13.8 and
4.2 mV of offset 0.5 ms after the burst against a budget of 3.0 mV, because
the pseudo-resistors' middle nodes rectify the swing, which is open. The run
holds integration to first order. `make crossings` runs the startup,
follower, stage1 and stability benches at slow_cold with 1.32 V, fast_hot
with 1.08 V, and each transistor corner against the opposite passive corner.
Fifteen of the sixteen runs meet their rows (lowest phase margin 48.0 deg,
stage 1 gain within 0.106 dB, pseudo-resistors 0.74 to 4.75 TOhm). The
follower bench at slow_cold with fast passives gives no figure, because its
operating point falls back, which is open.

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
otherwise matches their channel current. Every chain operating point
converges at every corner and in every mismatch sample, and
tools/op_check.py refuses any run whose operating point fell back to a
transient one.
