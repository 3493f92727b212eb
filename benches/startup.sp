bias start-up from 0 V on 1 us and 1 ms supply ramps, settling of the unit mirror currents

* -----------------------------------------------------------------------------
* startup.sp    bias start-up time on two supply ramps
* -----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
* Each copy has its own supply, ramping from 0 V at 10 us.
Vdd_fast   vdd_fast  0         pwl(0 0 10u 0 11u {vdd})
Vdd_slow   vdd_slow  0         pwl(0 0 10u 0 1.01m {vdd})

* ---------------------------------------------------------------- references
Xbias_fast vdd_fast  0         vbp_fast vbn_fast bias
Xbias_slow vdd_slow  0         vbp_slow vbn_slow bias

* ---------------------------------------------------------------- unit loads
XMp_fast   dp_fast   vbp_fast  vdd_fast vdd_fast sg13_lv_pmos w=2u l=4u ng=1
Vp_fast    dp_fast   0         0
XMn_fast   dn_fast   vbn_fast  0        0        sg13_lv_nmos w=1u l=4u ng=1
Vn_fast    vdd_fast  dn_fast   0
XMp_slow   dp_slow   vbp_slow  vdd_slow vdd_slow sg13_lv_pmos w=2u l=4u ng=1
Vp_slow    dp_slow   0         0
XMn_slow   dn_slow   vbn_slow  0        0        sg13_lv_nmos w=1u l=4u ng=1
Vn_slow    vdd_slow  dn_slow   0

* ---------------------------------------------------------------- chip gate loads
* The rest of the chip hangs about 150 PMOS and 50 NMOS units on the bias
* lines (108 PMOS in the follower alone). Idle devices of that size stand in
* for their gate capacitance.
XMp_fast_chip vdd_fast vbp_fast vdd_fast vdd_fast sg13_lv_pmos w=300u l=4u ng=150
XMn_fast_chip 0        vbn_fast 0        0        sg13_lv_nmos w=50u  l=4u ng=50
XMp_slow_chip vdd_slow vbp_slow vdd_slow vdd_slow sg13_lv_pmos w=300u l=4u ng=150
XMn_slow_chip 0        vbn_slow 0        0        sg13_lv_nmos w=50u  l=4u ng=50

.save i(Vp_fast) i(Vn_fast) i(Vp_slow) i(Vn_slow)

.control
tran 0.5u 4m 0 2u uic

* ---------------------------------------------------------------- settling
* The settle time is the last sample outside 5% of the current at 4 ms, less
* the end of the ramp, and 0 when the current tracks the ramp. A load below
* 50 nA at 4 ms reads as 1e6 us, so a reference that never starts cannot pass.
let settle_us = 0

let current = abs(i(Vp_fast))
let final   = current[length(current) - 1]
let outside = abs(current - final) gt 0.05 * final
let settle  = (vecmax(time * outside) - 11u) * 1e6
if settle < 0
  let settle = 0
end
if final < 50n
  let settle = 1e6
end
let final_na = final * 1e9
echo "pmos load, fast ramp: $&final_na nA, settled $&settle us after the ramp"
if settle > settle_us
  let settle_us = settle
end

let current = abs(i(Vn_fast))
let final   = current[length(current) - 1]
let outside = abs(current - final) gt 0.05 * final
let settle  = (vecmax(time * outside) - 11u) * 1e6
if settle < 0
  let settle = 0
end
if final < 50n
  let settle = 1e6
end
let final_na = final * 1e9
echo "nmos load, fast ramp: $&final_na nA, settled $&settle us after the ramp"
if settle > settle_us
  let settle_us = settle
end

let current = abs(i(Vp_slow))
let final   = current[length(current) - 1]
let outside = abs(current - final) gt 0.05 * final
let settle  = (vecmax(time * outside) - 1.01m) * 1e6
if settle < 0
  let settle = 0
end
if final < 50n
  let settle = 1e6
end
let final_na = final * 1e9
echo "pmos load, slow ramp: $&final_na nA, settled $&settle us after the ramp"
if settle > settle_us
  let settle_us = settle
end

let current = abs(i(Vn_slow))
let final   = current[length(current) - 1]
let outside = abs(current - final) gt 0.05 * final
let settle  = (vecmax(time * outside) - 1.01m) * 1e6
if settle < 0
  let settle = 0
end
if final < 50n
  let settle = 1e6
end
let final_na = final * 1e9
echo "nmos load, slow ramp: $&final_na nA, settled $&settle us after the ramp"
if settle > settle_us
  let settle_us = settle
end

echo "settle_us = $&settle_us"
.endc
.end
