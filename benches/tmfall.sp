test-mode exit at a peak of the TINJ tone, largest PGA output over 0.3 s after the reset pulse at GC = 15 against VTH at RC = 0

* -----------------------------------------------------------------------------
* tmfall.sp    TM fall at a tone peak, drift after the reset pulse
* -----------------------------------------------------------------------------

.param gcode = 15
.param rcode = 0
.param tmode = 1
* ATEST reads VTHP. With ASEL = 0 the clipped PGA output on the ATEST buffer
* stopped the transient at 0.48 ms at tt, with too small a step on micp.
.param asel = 3
.param tinj_amp = 20m
.param tburst = 0
.param amp = 0

.include benches/chip.inc

* TM falls at the first positive peak of the tone
.param tmode_step = 0
.param tstep = 0.25m

* Backward Euler, as in the other mode-change benches, for the releases. The
* tone keeps running on TINJ after TM falls, because chip.inc has no way to
* stop it. It sits behind the open injection switch, so it no longer bounds
* the step, and the drift after the release is slow enough for steps of up
* to 1 ms.
.option maxord=1 trtol=30

* step pacing
* The breakpoints of this source hold the step to 10 us through the tone, the
* reset pulse and the release. At longer steps a comparator edge on the
* clipped tone stopped the run with too small a step on micp.
Vpace  pace  0  pwl(0 0 10u 0 20u 0 30u 0 40u 0 50u 0 60u 0 70u 0 80u 0 90u 0 100u 0 110u 0 120u 0
+      130u 0 140u 0 150u 0 160u 0 170u 0 180u 0 190u 0 200u 0 210u 0 220u 0 230u 0 240u 0 250u 0
+      260u 0 270u 0 280u 0 290u 0 300u 0 310u 0 320u 0 330u 0 340u 0 350u 0 360u 0 370u 0 380u 0
+      390u 0 400u 0 410u 0 420u 0 430u 0 440u 0 450u 0 460u 0 470u 0 480u 0 490u 0 500u 0 510u 0
+      520u 0 530u 0 540u 0 550u 0 560u 0 570u 0 580u 0 590u 0 600u 0 610u 0 620u 0 630u 0 640u 0
+      650u 0)
Rpace  pace  0  1k

* output watch
* From 0.3 ms after TM falls, the run stops once the output comes within 10%
* of VTH, where the row has failed already. The comparator edge that would
* follow stopped the run with too small a step on micp at steps of 1 ms.
.param vth = {0.080 * vref / 0.9}
Bwatch watch 0 v = abs(v(x1.outp) - v(x1.outn)) / {vth}

.csparam vth_v    = {vth}
.csparam tstep_s  = {tstep}
.csparam twatch_s = {tstep + 0.3m}
.csparam tstop_s  = {tstep + 0.31}

.control
save v(x1.outp) v(x1.outn) v(x1.rst2) v(vdd) v(micp) v(micn) v(watch)
stop when time > $&twatch_s when v(watch) > 0.9
tran 5u $&tstop_s 0 1m

* ---------------------------------------------------------------- reset pulse
let half_rst = v(x1.rst2) - v(vdd) / 2
let after_step = tstep_s + 1u
meas tran release when half_rst=0 fall=1 td=$&after_step
let pulse_us = (release - tstep_s) * 1e6

* ---------------------------------------------------------------- drift after the release
let last = time[length(time) - 1]
let window_end = release + 0.3
* A stopped run's window ends 1 us before its last point, which printed with
* six digits can lie past the data.
if last < window_end
  let window_end = last - 1u
end
let window_ms = (window_end - release) * 1e3
let diff = v(x1.outp) - v(x1.outn)
let diff_abs = abs(diff)
meas tran output_max max diff_abs from=$&release to=$&window_end
let gate_diff = v(micp) - v(micn)
meas tran gate_release find gate_diff at=$&release
meas tran gate_end find gate_diff at=$&window_end

let output_mv = output_max * 1000
let output_to_vth = output_max / vth_v
let gate_release_mv = gate_release * 1000
let gate_end_mv = gate_end * 1000
echo "pulse_us = $&pulse_us"
echo "window_ms = $&window_ms"
echo "output_mv = $&output_mv"
echo "output_to_vth = $&output_to_vth"
echo "gate_release_mv = $&gate_release_mv"
echo "gate_end_mv = $&gate_end_mv"
.endc
.end
