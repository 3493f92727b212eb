reset pulse restarted by a GC change 10 ns, 100 ns and 1 us before it would end

* -----------------------------------------------------------------------------
* reset_late.sp    late code changes inside a running reset pulse
* -----------------------------------------------------------------------------

.include benches/reset.inc

* ---------------------------------------------------------------- late changes
* Three times GC steps from 8 to 9, and a second bit changes 10 ns, 100 ns or
* 1 us before that pulse would end. GC then returns to 8, and that pulse ends
* before the next case. A first run with the step alone gives the pulse
* length, and the sources are rewritten from it for the second run. Every
* step meets a cleared timer and settled late copies, so its pulse matches
* the first run's. Points past the end of the runs only reserve the count
* that alter rewrites.
Vdd   vdd  0 {vdd}
Vref  vref 0 {vref}
Vgc0  gc0  0 pwl(0 0 10u 0 10.005u {vdd} 1.3 {vdd} 1.4 {vdd} 1.5 {vdd} 1.6 {vdd} 1.7 {vdd} 1.8 {vdd} 1.9 {vdd} 2.0 {vdd})
Vgc1  gc1  0 pwl(0 0 1.1 0 1.2 0 1.3 0 1.4 0)
Vgc2  gc2  0 pwl(0 0 1.1 0 1.2 0 1.3 0 1.4 0)
Vgc3  gc3  0 pwl(0 {vdd} 1.1 {vdd} 1.2 {vdd})
Xlate vdd 0 vref gc0 gc1 gc2 gc3 0 vdd rst1 rst wup fixture

.csparam vdd_v = {vdd}

* Backward Euler at the default truncation tolerance, as in reset.sp. At 30
* this run too stopped with too small a step at slow_cold and fast_hot.
.option maxord=1

.control
save v(rst) v(wup)
let half = vdd_v / 2

* ---------------------------------------------------------------- first run
stop when time > 11u when v(rst) < $&half
tran 0.2u 300u 0 1u
meas tran first_release when v(rst)=half fall=1 td=11u
let pulse = first_release - 10u
let pulse_us = pulse * 1e6
echo "pulse_us = $&pulse_us"
delete all

* ---------------------------------------------------------------- schedule
let start_10n        = 10u
let change_10n       = start_10n + pulse - 10n
let back_10n         = start_10n + 2 * pulse + 30u
let start_100n       = back_10n + pulse + 30u
let change_100n      = start_100n + pulse - 100n
let back_100n        = start_100n + 2 * pulse + 30u
let start_1u         = back_100n + pulse + 30u
let change_1u        = start_1u + pulse - 1u
let stop_time        = start_1u + 2 * pulse + 30u
let start_10n_edge   = start_10n + 5n
let change_10n_edge  = change_10n + 5n
let back_10n_edge    = back_10n + 5n
let start_100n_edge  = start_100n + 5n
let change_100n_edge = change_100n + 5n
let back_100n_edge   = back_100n + 5n
let start_1u_edge    = start_1u + 5n
let change_1u_edge   = change_1u + 5n
alter @vgc0[pwl] = [ 0 0 $&start_10n 0 $&start_10n_edge $&vdd_v
+                    $&back_10n $&vdd_v $&back_10n_edge 0
+                    $&start_100n 0 $&start_100n_edge $&vdd_v
+                    $&back_100n $&vdd_v $&back_100n_edge 0
+                    $&start_1u 0 $&start_1u_edge $&vdd_v ]
alter @vgc1[pwl] = [ 0 0 $&change_10n 0 $&change_10n_edge $&vdd_v
+                    $&back_10n $&vdd_v $&back_10n_edge 0 ]
alter @vgc2[pwl] = [ 0 0 $&change_100n 0 $&change_100n_edge $&vdd_v
+                    $&back_100n $&vdd_v $&back_100n_edge 0 ]
alter @vgc3[pwl] = [ 0 $&vdd_v $&change_1u $&vdd_v $&change_1u_edge 0 ]
set start_10n   = "$&start_10n"
set start_100n  = "$&start_100n"
set start_1u    = "$&start_1u"
set change_10n  = "$&change_10n"
set change_100n = "$&change_100n"
set change_1u   = "$&change_1u"

* ---------------------------------------------------------------- second run
tran 0.2u $&stop_time 0 1u

* Each pulse runs from the late change to the release. WUP is read from 1 us
* after the step to 1 us before the release, with a comparator held high.
meas tran release_10n  when v(rst)=half fall=1 td=$start_10n
meas tran release_100n when v(rst)=half fall=1 td=$start_100n
meas tran release_1u   when v(rst)=half fall=1 td=$start_1u
let pulse_late_10n_us  = (release_10n - $change_10n) * 1e6
let pulse_late_100n_us = (release_100n - $change_100n) * 1e6
let pulse_late_1u_us   = (release_1u - $change_1u) * 1e6
let held_from_10n  = $start_10n + 1u
let held_from_100n = $start_100n + 1u
let held_from_1u   = $start_1u + 1u
let held_to_10n    = release_10n - 1u
let held_to_100n   = release_100n - 1u
let held_to_1u     = release_1u - 1u
meas tran wup_10n  max v(wup) from=$&held_from_10n  to=$&held_to_10n
meas tran wup_100n max v(wup) from=$&held_from_100n to=$&held_to_100n
meas tran wup_1u   max v(wup) from=$&held_from_1u   to=$&held_to_1u
let wup_held_mv = wup_10n * 1e3
if wup_100n * 1e3 > wup_held_mv
  let wup_held_mv = wup_100n * 1e3
end
if wup_1u * 1e3 > wup_held_mv
  let wup_held_mv = wup_1u * 1e3
end
echo "pulse_late_10n_us = $&pulse_late_10n_us"
echo "pulse_late_100n_us = $&pulse_late_100n_us"
echo "pulse_late_1u_us = $&pulse_late_1u_us"
echo "wup_held_mv = $&wup_held_mv"
.endc
.end
