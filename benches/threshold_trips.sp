rising and falling trips of both window comparators at every threshold code, referred to the follower gates with the chain's gain and output offset

* -----------------------------------------------------------------------------
* threshold_trips.sp    comparator DC trips over RC
* -----------------------------------------------------------------------------
* tools/threshold.py sets the chain figures below from threshold_chain.sp.

.param offset_0  = 0
.param offset_15 = 0
.param gain_0    = 100
.param gain_15   = 398.1
.param offset_step = 0
.param slot   = 1m
.param x_low  = 0.75
.param x_high = 1.3

* ---------------------------------------------------------------- comparator side
* The ladder, tap mux, comparators and decode logic, with the PGA outputs
* replaced by sources at VCMREF +- x VTH(code)/2 behind 10 kOhm, with the
* chain's wire loads. comp_neg gets its own pair of the opposite sign, so
* both comparators trip at x = +1.
* Each code has its own transient, in which x ramps from x_low to x_high and
* back. The code is set between transients, because a code step inside one
* stopped the run with a too small time step at the tap mux.
Vdd_t      vdd_t   0      {vdd}
Vref_t     vref    0      {vref}
Vrc0_t     rc0_t   0      0
Vrc1_t     rc1_t   0      0
Vrc2_t     rc2_t   0      0
Vrc3_t     rc3_t   0      0
Bcode_t    code_t  0      V = (v(rc0_t) + 2 * v(rc1_t) + 4 * v(rc2_t) + 8 * v(rc3_t)) / {vdd}
Vx_t       x_t     0      pwl(0 0 {0.05*slot} {x_low} {0.5*slot} {x_high} {0.95*slot} {x_low} {slot} 0)
Bp_t       srcp_t  0      V = {7*vref/18} + 0.5 * v(x_t) * 0.080 * pow(5, v(code_t)/15) * {vref/0.9}
Bn_t       srcn_t  0      V = {7*vref/18} - 0.5 * v(x_t) * 0.080 * pow(5, v(code_t)/15) * {vref/0.9}
Bnp_t      srcnp_t 0      V = {7*vref/18} - 0.5 * v(x_t) * 0.080 * pow(5, v(code_t)/15) * {vref/0.9}
Bnn_t      srcnn_t 0      V = {7*vref/18} + 0.5 * v(x_t) * 0.080 * pow(5, v(code_t)/15) * {vref/0.9}
Rp_t       srcp_t  outp_t 10k
Rnp_t      srcnp_t negp_t 10k
Rnn_t      srcnn_t negn_t 10k
Rn_t       srcn_t  outn_t 10k
XCwp_t     outp_t  0      cparasitic c=20f
XCwn_t     outn_t  0      cparasitic c=20f
XCwnp_t    negp_t  0      cparasitic c=20f
XCwnn_t    negn_t  0      cparasitic c=20f
XCwtp_t    vthp_t  0      cparasitic c=10f
XCwtn_t    vthn_t  0      cparasitic c=10f
Xbias_t    vdd_t 0 vbp_t vbn_t bias
Xladder_t  vref 0
+          tp_0 tp_1 tp_2 tp_3 tp_4 tp_5 tp_6 tp_7 tp_8 tp_9 tp_10 tp_11 tp_12 tp_13 tp_14 tp_15
+          tn_0 tn_1 tn_2 tn_3 tn_4 tn_5 tn_6 tn_7 tn_8 tn_9 tn_10 tn_11 tn_12 tn_13 tn_14 tn_15
+          vcmref_t vcm1_t ladder
Xtaps_t    vdd_t 0
+          tp_0 tp_1 tp_2 tp_3 tp_4 tp_5 tp_6 tp_7 tp_8 tp_9 tp_10 tp_11 tp_12 tp_13 tp_14 tp_15
+          tn_0 tn_1 tn_2 tn_3 tn_4 tn_5 tn_6 tn_7 tn_8 tn_9 tn_10 tn_11 tn_12 tn_13 tn_14 tn_15
+          tap_sel_0 tap_sel_1 tap_sel_2 tap_sel_3 tap_sel_4 tap_sel_5 tap_sel_6 tap_sel_7 tap_sel_8 tap_sel_9 tap_sel_10 tap_sel_11 tap_sel_12 tap_sel_13 tap_sel_14 tap_sel_15
+          tap_sel_b_0 tap_sel_b_1 tap_sel_b_2 tap_sel_b_3 tap_sel_b_4 tap_sel_b_5 tap_sel_b_6 tap_sel_b_7 tap_sel_b_8 tap_sel_b_9 tap_sel_b_10 tap_sel_b_11 tap_sel_b_12 tap_sel_b_13 tap_sel_b_14 tap_sel_b_15
+          vthp_t vthn_t tap_mux
Xpos_t     vdd_t 0 outp_t vthp_t vthn_t outn_t pos_t vbp_t vbn_t comparator
Xneg_t     vdd_t 0 negn_t vthp_t vthn_t negp_t neg_t vbp_t vbn_t comparator
Xdecode_t  0 0 0 0 rc0_t rc1_t rc2_t rc3_t 0 0 0 0 0 0 0 0 pos_t neg_t
+          en_t_0 en_t_1 en_t_2 en_t_3 en_t_4 en_t_5 en_t_6 en_t_7 en_t_8 en_t_9 en_t_10 en_t_11 en_t_12 en_t_13 en_t_14
+          enb_t_0 enb_t_1 enb_t_2 enb_t_3 enb_t_4 enb_t_5 enb_t_6 enb_t_7 enb_t_8 enb_t_9 enb_t_10 enb_t_11 enb_t_12 enb_t_13 enb_t_14
+          tap_sel_0 tap_sel_1 tap_sel_2 tap_sel_3 tap_sel_4 tap_sel_5 tap_sel_6 tap_sel_7 tap_sel_8 tap_sel_9 tap_sel_10 tap_sel_11 tap_sel_12 tap_sel_13 tap_sel_14 tap_sel_15
+          tap_sel_b_0 tap_sel_b_1 tap_sel_b_2 tap_sel_b_3 tap_sel_b_4 tap_sel_b_5 tap_sel_b_6 tap_sel_b_7 tap_sel_b_8 tap_sel_b_9 tap_sel_b_10 tap_sel_b_11 tap_sel_b_12 tap_sel_b_13 tap_sel_b_14 tap_sel_b_15
+          ms0_t ms1_t ms2_t ms3_t msb0_t msb1_t msb2_t msb3_t te_t teb_t wup_t
+          0 0 0 0 0 0 change_t vdd_t 0 decode

* The self-biased reference starts near its levels. From zero the first
* operating point at slow_cold failed gmin and source stepping.
.nodeset v(vbp_t)={vdd - 0.43}
.nodeset v(vbn_t)=0.27

.csparam vref_v = {vref}
.csparam vdd_v = {vdd}
.csparam offset_0 = {offset_0}
.csparam offset_15 = {offset_15}
.csparam gain_0 = {gain_0}
.csparam gain_15 = {gain_15}
.csparam offset_step = {offset_step}
.csparam slot_s = {slot}

.control
set error_db = 0
set gainstep_error_db = 0
set cmp_error_db = 0
set hysteresis_max_mv = 0

* ---------------------------------------------------------------- trips per code
* The ramps take 450 us each way, at steps of at most 2 us as in the chain
* benches, since at 5 us the falling edges of RC = 12 to 15 stopped with a
* too small time step at slow_cold. The rising trip is the lowest x with the
* output high on the way up, the falling trip the lowest x still high on the
* way down, and a comparator that never rises reads x = 10.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit3 = floor($code / 8)
  let level0 = bit0 * vdd_v
  let level1 = bit1 * vdd_v
  let level2 = bit2 * vdd_v
  let level3 = bit3 * vdd_v
  alter Vrc0_t dc = $&level0
  alter Vrc1_t dc = $&level1
  alter Vrc2_t dc = $&level2
  alter Vrc3_t dc = $&level3
  tran 1u $&slot_s 0 2u

  let half = vdd_v / 2
  let pos_high = v(pos_t) gt half
  let neg_high = v(neg_t) gt half
  let up = (time ge 0.05 * slot_s) * (time le 0.5 * slot_s)
  let down = (time gt 0.5 * slot_s) * (time le 0.95 * slot_s)
  let vth = 0.080 * 5^($code/15) * vref_v / 0.9

  let x_pos = vecmin(v(x_t) + 10 * (1 - pos_high * up))
  let x_neg = vecmin(v(x_t) + 10 * (1 - neg_high * up))
  let x_pos_fall = vecmin(v(x_t) + 10 * (1 - pos_high * down))
  let x_neg_fall = vecmin(v(x_t) + 10 * (1 - neg_high * down))
  let trip = x_pos * vth
  let trip_neg = -x_neg * vth
  let trip_mv = trip * 1000
  let trip_neg_mv = trip_neg * 1000
  let trip_fall_mv = x_pos_fall * vth * 1000
  let trip_neg_fall_mv = -x_neg_fall * vth * 1000
  echo "trip_mv_rc$code = $&trip_mv"
  echo "trip_neg_mv_rc$code = $&trip_neg_mv"
  echo "trip_fall_mv_rc$code = $&trip_fall_mv"
  echo "trip_neg_fall_mv_rc$code = $&trip_neg_fall_mv"

  let hysteresis_pos = (x_pos - x_pos_fall) * vth * 1000
  let hysteresis_neg = (x_neg - x_neg_fall) * vth * 1000
  if hysteresis_pos > $hysteresis_max_mv
    set hysteresis_max_mv = $&hysteresis_pos
  end
  if hysteresis_neg > $hysteresis_max_mv
    set hysteresis_max_mv = $&hysteresis_neg
  end

  let e_cmp = max(abs(db(x_pos)), abs(db(x_neg)))
  if e_cmp > $cmp_error_db
    set cmp_error_db = $&e_cmp
  end
  let e_0 = max(abs(db((trip - (offset_0)) / gain_0 / (vth / 10^(40/20)))), abs(db((-trip_neg + (offset_0)) / gain_0 / (vth / 10^(40/20)))))
  let e_15 = max(abs(db((trip - (offset_15)) / gain_15 / (vth / 10^(52/20)))), abs(db((-trip_neg + (offset_15)) / gain_15 / (vth / 10^(52/20)))))
  if e_0 > $error_db
    set error_db = $&e_0
  end
  if e_15 > $error_db
    set error_db = $&e_15
  end

* GC = 15 with the output offset left by a gain step's reset pulse
  let e_step = max(abs(db((trip - (offset_step)) / gain_15 / (vth / 10^(52/20)))), abs(db((-trip_neg + (offset_step)) / gain_15 / (vth / 10^(52/20)))))
  if e_step > $gainstep_error_db
    set gainstep_error_db = $&e_step
  end
end

echo "hysteresis_max_mv = $hysteresis_max_mv"
echo "cmp_error_db = $cmp_error_db"
echo "error_db = $error_db"
echo "gainstep_error_db = $gainstep_error_db"
.endc
.end
