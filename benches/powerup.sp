whole chain from all nodes at 0 V through a 1 ms supply ramp to WUP after a burst 6 dB above threshold

.param gcode = 8
.param rcode = 8
.param tmode = 0
.param asel = 0
.param tinj_amp = 0
.param tburst = 3m
.param overdrive_db = 6
.param amp = 1m

.include benches/chip.inc

.param supply_ramp = 1
.param tramp = 1m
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

save v(wup) v(x1.s1p) v(x1.s1n) v(x1.outp) v(x1.outn) v(vdd)
tran 2u 4m 0 2u uic
set wr_singlescale
set wr_vecnames
wrdata wup.dat v(wup)
wrdata powerup.dat v(vdd) v(x1.s1p) v(x1.s1n) v(x1.outp) v(x1.outn) v(wup)
.endc
.end
