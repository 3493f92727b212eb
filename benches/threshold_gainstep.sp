PGA output offset just after the reset pulse of a gain change from GC = 0 to GC = 15

* -----------------------------------------------------------------------------
* threshold_gainstep.sp    output offset after a GC step
* -----------------------------------------------------------------------------

.param gcode = 0
.param rcode = 0
.param tmode = 0
.param asel = 0
.param tinj_amp = 0
.param tburst = 0
.param amp = 0

.include benches/chip.inc

.param gcode_step = 15
.param tstep = 10u

* Backward Euler, as in the power-up benches, for the releases.
.option maxord=1 trtol=30

.control
save v(x1.outp) v(x1.outn) v(x1.rst2) v(vdd)
tran 1u 220u 0 2u

* The offset is read from 10 to 30 us after stage 2's release.
let half_rst = v(x1.rst2) - v(vdd) / 2
meas tran release when half_rst=0 fall=1 td=11u
let read_from = release + 10u
let read_to = release + 30u
let diff = v(x1.outp) - v(x1.outn)
meas tran offset_step avg diff from=$&read_from to=$&read_to
let offset_step_mv = offset_step * 1000
let pulse_step_us = (release - 10u) * 1e6
echo "offset_step_mv = $&offset_step_mv"
echo "pulse_step_us = $&pulse_step_us"
.endc
.end
