* -----------------------------------------------------------------------------
* powerup.inc    supply ramp from 0 V, then silence and a burst
* -----------------------------------------------------------------------------
* The including deck sets ramp_time. The burst starts 2 ms after the ramp's end
* and lasts 1 ms.

.param gcode = 8
.param rcode = 8
.param tmode = 0
.param asel = 0
.param tinj_amp = 0
.param tburst = {ramp_time + 2m}
.param overdrive_db = 6
.param amp = 1m

.include benches/chip.inc

.param supply_ramp = 1
.param tramp = {ramp_time}

* Backward Euler. With second-order Gear a Newton iterate at the release of
* stage 1, while stage 2 is still in reset, put NaN on the follower gates and
* every shorter step failed after it. At reltol = 1e-4 first-order steps stay
* so short that the 1 ms ramp ran over 20 minutes at slow_cold, so these
* runs keep the simulator's default reltol of 1e-3.
.option maxord=1 reltol=1e-3

.csparam gcode_v = {gcode}
.csparam rcode_v = {rcode}
.csparam vref_v = {vref}
.csparam overdrive_v = {overdrive_db}
.csparam tramp_s = {ramp_time}
.csparam tstop_s = {ramp_time + 3m}
.csparam vdd_v = {vdd}

.control
* burst level set at the gates, from the microphone's own divider
ac lin 1 1k 1k
let ratio = mag(v(micp) - v(micn)) / 2
let vth_gate = 0.080 * 5^(rcode_v/15) * vref_v/0.9 / 10^((40 + 0.8*gcode_v)/20)
let amp_src = 0.5 * vth_gate * 10^(overdrive_v/20) / ratio
alterparam amp = $&amp_src
reset

save v(wup) v(x1.s1p) v(x1.s1n) v(x1.outp) v(x1.outn) v(vdd) v(x1.rst1) v(x1.rst2)
tran 2u $&tstop_s 0 2u uic
set wr_singlescale
set wr_vecnames
wrdata wup.dat v(wup)
wrdata powerup.dat v(vdd) v(x1.s1p) v(x1.s1n) v(x1.outp) v(x1.outn) v(wup) v(x1.rst1) v(x1.rst2)

* release of stage 2 and of WUP, after the end of the ramp or at the supply
* it reached
let half_rst = v(x1.rst2) - v(vdd) / 2
meas tran release when half_rst=0 fall=last
meas tran release_vdd find v(vdd) at=release
let release_us = (release - tramp_s) * 1e6
echo "release_us = $&release_us"
let release_supply = release_vdd / vdd_v
echo "release_vdd = $&release_vdd"
echo "release_supply = $&release_supply"
.endc
.end
