WUP delay after 1 kHz bursts of both polarities 6 dB above the lowest or the highest threshold, from the microphone

* extreme 0 is GC = 15 with RC = 0, extreme 1 is GC = 0 with RC = 15
.param gcode = {15*(1 - extreme)}
.param rcode = {15*extreme}
.param tmode = 0
.param asel = 0
.param tinj_amp = 0
.param tburst = 1m
.param overdrive_db = 6
.param amp = 1m

.include benches/chip.inc

* one period of each polarity, the negative one after WUP has cleared
.param tburst_end = 2m
.param tburst_negative = 2.5m

* Backward Euler, as in the power-up and overload benches. With second-order
* Gear the run at the highest threshold stopped at 1.92 ms at slow_cold with
* a too small time step on micp.
.option maxord=1

.csparam gcode_v = {gcode}
.csparam rcode_v = {rcode}
.csparam vref_v = {vref}
.csparam overdrive_v = {overdrive_db}


.control
* burst level set at the gates, from the microphone's own divider
ac lin 1 1k 1k
let ratio = mag(v(micp) - v(micn)) / 2
let vth_gate = 0.080 * 5^(rcode_v/15) * vref_v/0.9 / 10^((40 + 0.8*gcode_v)/20)
let amp_src = 0.5 * vth_gate * 10^(overdrive_v/20) / ratio
alterparam amp = $&amp_src
reset

save v(wup)
tran 2u 3.5m 0 2u
set wr_singlescale
set wr_vecnames
wrdata wup.dat v(wup)
.endc
.end
