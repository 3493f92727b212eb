test mode, 1 kHz tone on TINJ through the injection capacitors, read on ATEST at GC = 0 against the design value

.param gcode = 0
.param rcode = 8
.param tmode = 1
.param asel = 0
.param tinj_amp = 20m
.param tburst = 0
.param amp = 0

* design value: divider Cinj / (Cinj + Cts + 1 pF), follower, PGA at GC = 0, one side
.param cinj = 300f
.param cts = 2p
.param fol_gain_design = 0.98
.param atest_design = {tinj_amp * cinj/(cinj + cts + 1p) * fol_gain_design * 100 * 0.5}

.include benches/chip.inc

.csparam atest_design_v = {atest_design}


.control
save v(atest)
tran 2u 4m 2m 5u
meas tran atest_pp pp v(atest) from=2m to=4m
let atest_mv = atest_pp / 2 * 1000
let design_mv = atest_design_v * 1000
let error_db = abs(20 * log10(atest_pp / 2 / atest_design_v))
echo "atest_mv = $&atest_mv"
echo "design_mv = $&design_mv"
echo "error_db = $&error_db"
.endc
.end
