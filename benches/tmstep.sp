test-mode entry with TINJ 10 mV off its DC level and no tone, PGA output 4.1 ms after the TM rise at GC = 15 against VTH at RC = 0

.param gcode = 15
.param rcode = 0
.param tmode = 0
.param asel = 0
.param tinj_amp = 0
.param tburst = 0
.param amp = 0

.include benches/chip.inc

.param tmode_step = 1
.param tstep = 20u
.param tinj_offset = 10m

* Backward Euler, as in the power-up benches, for the releases. With no tone
* the step may reach 10 us.
.option maxord=1 trtol=30

.csparam vref_v = {vref}
.csparam tread_s = {20u + 4.1m}

.control
save v(x1.outp) v(x1.outn) v(x1.rst2) v(vdd)
tran 5u $&tread_s 0 10u

let half_rst = v(x1.rst2) - v(vdd) / 2
meas tran release when half_rst=0 fall=1 td=21u
let diff = v(x1.outp) - v(x1.outn)
meas tran output_end find diff at=$&tread_s
let vth = 0.080 * vref_v / 0.9
let output_mv = abs(output_end) * 1000
let output_to_vth = abs(output_end) / vth
let pulse_us = (release - 20u) * 1e6
echo "output_mv = $&output_mv"
echo "output_to_vth = $&output_to_vth"
echo "pulse_us = $&pulse_us"
.endc
.end
