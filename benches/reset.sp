reset pulse: power-up release on a 1 us supply ramp, pulse on a GC change, restart by a second change

* -----------------------------------------------------------------------------
* reset.sp    power-up release and code-change pulses of the reset block
* -----------------------------------------------------------------------------

.include benches/reset.inc

* ---------------------------------------------------------------- power-up copy
* VDD and VREF ramp from 0 V at 10 us. The 1 ms ramp runs in the whole chain
* (powerup bench).
Vdd_fast   vdd_fast   0 pwl(0 0 10u 0 11u {vdd})
Vref_fast  vref_fast  0 pwl(0 0 10u 0 11u {vref})
Xfast      vdd_fast 0 vref_fast vdd_fast 0 0 0 0 0 rst1_fast rst_fast wup_fast fixture

* ---------------------------------------------------------------- code-change copy
* Powered from the operating point with GC = 8 and a comparator held high, so
* WUP shows the hold. GC steps to 9 at 100 us, to 10 at 300 us and to 11 at
* 340 us inside that pulse, and TM rises at 500 us.
Vdd_code   vdd_code   0 {vdd}
Vref_code  vref_code  0 {vref}
Vgc0       gc0_code   0 pwl(0 0    100u 0     100.005u {vdd} 300u {vdd} 300.005u 0     340u 0     340.005u {vdd})
Vgc1       gc1_code   0 pwl(0 0    300u 0     300.005u {vdd})
Vgc3       gc3_code   0 {vdd}
Vtm        tm_code    0 pwl(0 0    500u 0     500.005u {vdd})
Xcode      vdd_code 0 vref_code gc0_code gc1_code 0 gc3_code tm_code vdd_code rst1_code rst_code wup_code fixture

.csparam vdd_v = {vdd}

* Backward Euler. With second-order Gear the steps where a late code copy
* or the timer crosses an inverter's threshold failed Newton down to the
* least step, at slow_cold and at fast_hot. The truncation tolerance stays
* at its default, because at 30 the run stopped with too small a step at
* 342 us at slow_cold.
.option maxord=1

.control
save v(rst_fast) v(rst_code) v(rst1_code) v(wup_code) i(v.xcode.vsense)
tran 0.2u 1.5m 0 1u

* ---------------------------------------------------------------- power-up release
let half = vdd_v / 2
meas tran fall_fast when v(rst_fast)=half fall=last
let release_fast_us = (fall_fast - 11u) * 1e6
echo "release_fast_us = $&release_fast_us"

* ---------------------------------------------------------------- code-change pulses
meas tran rise_gc  when v(rst_code)=half rise=1 td=99u
meas tran fall_gc  when v(rst_code)=half fall=1 td=99u
meas tran fall1_gc when v(rst1_code)=half fall=1 td=99u
meas tran fall_two when v(rst_code)=half fall=1 td=299u
meas tran fall_tm  when v(rst_code)=half fall=1 td=499u
* WUP is read inside the first pulse only, up to 1 us before its release.
let held_end = fall_gc - 1u
meas tran wup_held max v(wup_code) from=101u to=$&held_end
* and after it, from 1 us past the release to just before the next change
let after_start = fall_gc + 1u
meas tran wup_after min v(wup_code) from=$&after_start to=290u
meas tran supply_current avg i(v.xcode.vsense) from=700u to=1.4m
let delay_ns         = (rise_gc - 100u) * 1e9
let pulse_gc_us      = (fall_gc - 100u) * 1e6
let pulse_restart_us = (fall_two - 340u) * 1e6
let pulse_total_us   = (fall_two - 300u) * 1e6
let pulse_tm_us      = (fall_tm - 500u) * 1e6
let wup_held_mv      = wup_held * 1e3
let current_na       = supply_current * 1e9
echo "rst_delay_ns = $&delay_ns"
let stage1_lead_us = (fall_gc - fall1_gc) * 1e6
echo "stage1_lead_us = $&stage1_lead_us"
echo "pulse_gc_us = $&pulse_gc_us"
echo "pulse_restart_us = $&pulse_restart_us"
echo "pulse_total_us = $&pulse_total_us"
echo "pulse_tm_us = $&pulse_tm_us"
echo "wup_held_mv = $&wup_held_mv"
echo "wup_after_v = $&wup_after"
echo "current_na = $&current_na"
.endc
.end
