one window comparator at the lowest threshold, rising and falling DC trips, hysteresis and edges on a slow ramp

* -----------------------------------------------------------------------------
* comparator.sp    one window comparator, trips, hysteresis, ramp edges
* -----------------------------------------------------------------------------

.include design/bias.spice

* ---------------------------------------------------------------- levels
* The PGA outputs sit at VCMREF +- (VTH + x) / 2 at RC = 0, so x is the
* input referred to the window edge.
.param vcm  = {7*vref/18}
.param vth  = {0.080*vref/0.9}
.param tramp = 2m

* ---------------------------------------------------------------- supplies and bias
Vdd    vdd    0      {vdd}
Vddc   vddc   0      {vdd}
Xbias  vdd    0      vbp    vbn    bias

* ---------------------------------------------------------------- inputs
* PGA outputs and ladder taps through about 10 kOhm of rppd each, with the
* chain's wire loads and the tap mux's 1 pF bus capacitors.
Vx     x      0      dc 0   pwl(0 -6m {tramp/2} 6m {tramp} -6m)
Bp     srcp   0      V = {vcm} + 0.5 * ({vth} + v(x))
Bn     srcn   0      V = {vcm} - 0.5 * ({vth} + v(x))
Vtp    srctp  0      {vcm + vth/2}
Vtn    srctn  0      {vcm - vth/2}
XRp    srcp   outp   0      rppd  w=0.5u  l=20u
XRn    srcn   outn   0      rppd  w=0.5u  l=20u
XRtp   srctp  vthp   0      rppd  w=0.5u  l=20u
XRtn   srctn  vthn   0      rppd  w=0.5u  l=20u
XCwp   outp   0      cparasitic c=20f
XCwn   outn   0      cparasitic c=20f
XCtp   vthp   0      cap_cmim w=25.8u l=25.8u
XCtn   vthn   0      cap_cmim w=25.8u l=25.8u

* ---------------------------------------------------------------- device under test
* own supply, loaded by the WUP gate of the decode logic
X1     vddc   0      outp   vthp   vthn   outn   out    vbp    vbn    comparator
Xor    wup    out    0      vdd    0      sg13g2_or2_1

.csparam vdd_v = {vdd}

.control
let half = vdd_v / 2

* ---------------------------------------------------------------- DC trips
* Each point starts from the one before, so a sweep up finds the rising
* trip and a sweep down the falling one. The input, read at the pins, is
* referred to the window edge.
dc Vx -6m 6m 0.05m
let vin = v(outp) - v(vthp) + v(vthn) - v(outn)
meas dc rise_v find vin when v(out)=$&half rise=1
let trip_rise_mv = rise_v * 1000
echo "trip_rise_mv = $&trip_rise_mv"
set rise_mv = $&trip_rise_mv

dc Vx 6m -6m -0.05m
let vin = v(outp) - v(vthp) + v(vthn) - v(outn)
meas dc fall_v find vin when v(out)=$&half fall=1
let trip_fall_mv = fall_v * 1000
echo "trip_fall_mv = $&trip_fall_mv"

let hysteresis_mv = $rise_mv - trip_fall_mv
echo "hysteresis_mv = $&hysteresis_mv"

* ---------------------------------------------------------------- slow ramp
* 12 mV up and down in 2 ms, steps of at most 5 us as in the chain benches
save v(out) v(x) i(Vddc)
tran 1u 2m 0 5u
let high = v(out) gt half
let points = length(high)
let step = high[1,points-1] - high[0,points-2]
let edges_rise = mean(step gt 0.5) * (points - 1)
let edges_fall = mean(step lt -0.5) * (points - 1)
echo "edges_rise = $&edges_rise"
echo "edges_fall = $&edges_fall"
meas tran ramp_rise_v find v(x) when v(out)=$&half rise=1
meas tran ramp_fall_v find v(x) when v(out)=$&half fall=1
let ramp_rise_mv = ramp_rise_v * 1000
let ramp_fall_mv = ramp_fall_v * 1000
echo "ramp_rise_mv = $&ramp_rise_mv"
echo "ramp_fall_mv = $&ramp_fall_mv"

* ---------------------------------------------------------------- current
* in each state, away from the edges
meas tran idd_low avg i(Vddc) from=0.1m to=0.3m
meas tran idd_high avg i(Vddc) from=0.9m to=1.1m
let idd_low_ua = -idd_low * 1e6
let idd_high_ua = -idd_high * 1e6
echo "idd_low_ua = $&idd_low_ua"
echo "idd_high_ua = $&idd_high_ua"
.endc
.end
