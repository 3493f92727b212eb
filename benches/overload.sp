WUP release and PGA output offset after a loud 1 kHz burst, from the microphone

* -----------------------------------------------------------------------------
* overload.sp    recovery of the whole chain from a loud burst
* -----------------------------------------------------------------------------

* The specification names no largest input, so the burst stands 20 dB above
* the highest threshold at GC = 15 (RC = 15). The run itself is at RC = 0,
* where an output offset moves the threshold most.
.param gcode        = 15
.param rcode        = 0
.param level_code   = 15
.param overdrive_db = 20
.param tmode        = 0
.param asel         = 0
.param tinj_amp     = 0
.param tburst       = 1m
.param amp          = 1m

.include benches/chip.inc

* three whole periods, then silence
.param tburst_end      = 4m
.param tburst_negative = 1

* Integration is held to first order (backward Euler), because at 2 us steps
* second-order Gear stops with a too small time step at a comparator release,
* where the clipped PGA output crosses the window at about 25 mV/us. The two
* comparators alone, on a like waveform, stop the same way and run through at
* 0.5 us or 5 us.
.option maxord=1

.csparam level_v     = {level_code}
.csparam gcode_v     = {gcode}
.csparam vref_v      = {vref}
.csparam overdrive_v = {overdrive_db}
.csparam end_v       = {tburst_end}


.control
* ---------------------------------------------------------------- source level
* burst level set at the gates, from the microphone's own divider
ac lin 1 1k 1k
let ratio = mag(v(micp) - v(micn)) / 2
let vth_gate = 0.080 * 5^(level_v/15) * vref_v/0.9 / 10^((40 + 0.8*gcode_v)/20)
let amp_src = 0.5 * vth_gate * 10^(overdrive_v/20) / ratio
alterparam amp = $&amp_src
let amp_gate_mv = 2000 * amp_src * ratio
echo "burst_gate_mv = $&amp_gate_mv"
reset

* ---------------------------------------------------------------- transient
save v(wup) v(micp) v(micn) v(x1.outp) v(x1.outn) v(x1.s1p) v(x1.s1n) v(x1.xstage2.vgp) v(x1.xstage2.vgn) v(x1.xstage1.midp) v(x1.xstage1.midn) v(x1.xstage2.midp) v(x1.xstage2.midn)
tran 2u 14m 0 2u
set wr_singlescale
set wr_vecnames
wrdata wup.dat v(wup)
wrdata chain.dat v(x1.outp) v(x1.outn) v(x1.s1p) v(x1.s1n) v(x1.xstage2.vgp) v(x1.xstage2.vgn) v(wup)

* ---------------------------------------------------------------- virtual ground during the burst
let out_diff = v(x1.outp) - v(x1.outn)
let vg2_cm = (v(x1.xstage2.vgp) + v(x1.xstage2.vgn)) / 2
meas tran vg2_low min vg2_cm from=1m to=$&end_v
meas tran vg2_high max vg2_cm from=1m to=$&end_v

* ---------------------------------------------------------------- pseudo-resistor middle nodes
* Each balanced pseudo-resistor's middle node follows the lower of its two
* ends during a large swing and returns slowly afterwards.
let mid1_cm = (v(x1.xstage1.midp) + v(x1.xstage1.midn)) / 2
let mid2_cm = (v(x1.xstage2.midp) + v(x1.xstage2.midn)) / 2
let mid1_diff = v(x1.xstage1.midp) - v(x1.xstage1.midn)
let mid2_diff = v(x1.xstage2.midp) - v(x1.xstage2.midn)
meas tran mid1_low min mid1_cm from=1m to=$&end_v
meas tran mid2_low min mid2_cm from=1m to=$&end_v

* ---------------------------------------------------------------- offsets
* Each level is the mean over the 100 us before its time. The chain is
* silent there, so the mean is its DC level.
let s1_diff = v(x1.s1p) - v(x1.s1n)
let gate_diff = v(micp) - v(micn)
meas tran out_before avg out_diff from=0.8m to=0.9m
meas tran s1_before avg s1_diff from=0.8m to=0.9m
meas tran vg2_before avg vg2_cm from=0.8m to=0.9m
meas tran gate_before avg gate_diff from=0.8m to=0.9m
meas tran mid1_before avg mid1_cm from=0.8m to=0.9m
meas tran mid2_before avg mid2_cm from=0.8m to=0.9m
meas tran mid1_diff_before avg mid1_diff from=0.8m to=0.9m
meas tran mid2_diff_before avg mid2_diff from=0.8m to=0.9m

let offset_before_mv = 1000 * out_before
echo "offset_before_mv = $&offset_before_mv"
let vg2_low_mv = 1000 * (vg2_low - vg2_before)
let vg2_high_mv = 1000 * (vg2_high - vg2_before)
echo "vg2_shift_low_mv = $&vg2_low_mv"
echo "vg2_shift_high_mv = $&vg2_high_mv"
let mid1_drop_mv = 1000 * (mid1_low - mid1_before)
let mid2_drop_mv = 1000 * (mid2_low - mid2_before)
echo "mid1_drop_mv = $&mid1_drop_mv"
echo "mid2_drop_mv = $&mid2_drop_mv"

* ---------------------------------------------------------------- recovery
* From the end of the burst until the output offset stays within 3 mV of its
* level before the burst. No figure means it never got there in the run.
let shift_abs = abs(out_diff - out_before)
let shift_end = shift_abs[length(shift_abs) - 1]
if shift_end < 3m
  meas tran recover_at when shift_abs=3m fall=last td=$&end_v
  let recover_ms = (recover_at - end_v) * 1000
  echo "recover_ms = $&recover_ms"
else
  echo "recover: the offset is still above 3 mV at the end of the run"
end

foreach delay 500 1000 2000 5000 10000
  let stop = end_v + $delay * 1e-6
  let start = stop - 0.1e-3
  meas tran out_after avg out_diff from=$&start to=$&stop
  meas tran s1_after avg s1_diff from=$&start to=$&stop
  meas tran vg2_after avg vg2_cm from=$&start to=$&stop
  meas tran gate_after avg gate_diff from=$&start to=$&stop
  meas tran mid1_after avg mid1_diff from=$&start to=$&stop
  meas tran mid2_after avg mid2_diff from=$&start to=$&stop
  let out_shift = 1000 * (out_after - out_before)
  let s1_shift = 1000 * (s1_after - s1_before)
  let vg2_shift = 1000 * (vg2_after - vg2_before)
  let gate_shift = 1e6 * (gate_after - gate_before)
  let mid1_shift = 1000 * (mid1_after - mid1_diff_before)
  let mid2_shift = 1000 * (mid2_after - mid2_diff_before)
  echo "offset_shift_{$delay}us_mv = $&out_shift"
  echo "stage1_shift_{$delay}us_mv = $&s1_shift"
  echo "vg2_shift_{$delay}us_mv = $&vg2_shift"
  echo "gate_shift_{$delay}us_uv = $&gate_shift"
  echo "mid1_diff_shift_{$delay}us_mv = $&mid1_shift"
  echo "mid2_diff_shift_{$delay}us_mv = $&mid2_shift"
end
.endc
.end
