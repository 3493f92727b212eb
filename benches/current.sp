supply current from VDD and VREF at GC = RC = 8 in silence, TM = 0, from a transient

.param gcode = 8
.param rcode = 8
.param tmode = 0
.param asel = 0
.param tinj_amp = 0
.param tburst = 0
.param amp = 0

.include benches/chip.inc


.control
save i(Vdd) i(Vref)
tran 5u 1m 0 5u
meas tran idd avg i(Vdd) from=0.5m to=1m
meas tran iref avg i(Vref) from=0.5m to=1m
let idd_ua = -(idd + iref) * 1e6
let iref_ua = -iref * 1e6
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
