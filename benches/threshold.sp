rising trip of every threshold code referred to the follower gates at GC = 0 and GC = 15, from comparator DC trips, measured gain and output offset

* -----------------------------------------------------------------------------
* threshold.sp    input-referred window trips over RC and GC
* -----------------------------------------------------------------------------

.param gcode = 0
.param rcode = 0
.param tmode = 0
.param asel = 0
.param tinj_amp = 0
.param tburst = 0
.param amp = 0
.param vd = 0

* ---------------------------------------------------------------- whole chain
* Gain from the gates to the PGA output and the PGA output offset, per GC.
.include benches/chip.inc

* ---------------------------------------------------------------- comparator side
* A second copy of the ladder, tap mux, comparators and decode logic, with the
* PGA outputs replaced by sources at VCMREF +- vd/2 behind 10 kOhm. The codes
* come from the same RC pins as the chain.
Vcm_t      cm_t    0      {7*vref/18}
Vd_t       d_t     0      {vd}
Ep_t       srcp_t  cm_t   d_t 0  0.5
En_t       srcn_t  cm_t   d_t 0 -0.5
Rp_t       srcp_t  outp_t 10k
Rn_t       srcn_t  outn_t 10k
Xbias_t    vdd 0 vbp_t vbn_t bias
Xladder_t  vref 0
+          tp_0 tp_1 tp_2 tp_3 tp_4 tp_5 tp_6 tp_7 tp_8 tp_9 tp_10 tp_11 tp_12 tp_13 tp_14 tp_15
+          tn_0 tn_1 tn_2 tn_3 tn_4 tn_5 tn_6 tn_7 tn_8 tn_9 tn_10 tn_11 tn_12 tn_13 tn_14 tn_15
+          vcmref_t vcm1_t ladder
Xtaps_t    vdd 0
+          tp_0 tp_1 tp_2 tp_3 tp_4 tp_5 tp_6 tp_7 tp_8 tp_9 tp_10 tp_11 tp_12 tp_13 tp_14 tp_15
+          tn_0 tn_1 tn_2 tn_3 tn_4 tn_5 tn_6 tn_7 tn_8 tn_9 tn_10 tn_11 tn_12 tn_13 tn_14 tn_15
+          tap_sel_0 tap_sel_1 tap_sel_2 tap_sel_3 tap_sel_4 tap_sel_5 tap_sel_6 tap_sel_7 tap_sel_8 tap_sel_9 tap_sel_10 tap_sel_11 tap_sel_12 tap_sel_13 tap_sel_14 tap_sel_15
+          tap_sel_b_0 tap_sel_b_1 tap_sel_b_2 tap_sel_b_3 tap_sel_b_4 tap_sel_b_5 tap_sel_b_6 tap_sel_b_7 tap_sel_b_8 tap_sel_b_9 tap_sel_b_10 tap_sel_b_11 tap_sel_b_12 tap_sel_b_13 tap_sel_b_14 tap_sel_b_15
+          vthp_t vthn_t tap_mux
Xpos_t     vdd 0 outp_t vthp_t vthn_t outn_t pos_t vbp_t vbn_t comparator
Xneg_t     vdd 0 outn_t vthp_t vthn_t outp_t neg_t vbp_t vbn_t comparator
Xdecode_t  gc_0 gc_1 gc_2 gc_3 rc_0 rc_1 rc_2 rc_3 0 0 0 0 0 0 0 0 pos_t neg_t
+          en_t_0 en_t_1 en_t_2 en_t_3 en_t_4 en_t_5 en_t_6 en_t_7 en_t_8 en_t_9 en_t_10 en_t_11 en_t_12 en_t_13 en_t_14
+          enb_t_0 enb_t_1 enb_t_2 enb_t_3 enb_t_4 enb_t_5 enb_t_6 enb_t_7 enb_t_8 enb_t_9 enb_t_10 enb_t_11 enb_t_12 enb_t_13 enb_t_14
+          tap_sel_0 tap_sel_1 tap_sel_2 tap_sel_3 tap_sel_4 tap_sel_5 tap_sel_6 tap_sel_7 tap_sel_8 tap_sel_9 tap_sel_10 tap_sel_11 tap_sel_12 tap_sel_13 tap_sel_14 tap_sel_15
+          tap_sel_b_0 tap_sel_b_1 tap_sel_b_2 tap_sel_b_3 tap_sel_b_4 tap_sel_b_5 tap_sel_b_6 tap_sel_b_7 tap_sel_b_8 tap_sel_b_9 tap_sel_b_10 tap_sel_b_11 tap_sel_b_12 tap_sel_b_13 tap_sel_b_14 tap_sel_b_15
+          ms0_t ms1_t ms2_t ms3_t msb0_t msb1_t msb2_t msb3_t te_t teb_t wup_t vdd 0 decode

.csparam vref_v = {vref}
.csparam vdd_v = {vdd}

.control
* Scalars cross from one analysis's plot to the next as shell variables.
set error_db = 0
set cmp_error_db = 0

* ---------------------------------------------------------------- gain and offset
foreach code 0 15
  alterparam gcode = $code
  reset
  op
  let offset = v(x1.outp) - v(x1.outn)
  set offset_$code = $&offset
  let offset_mv = offset * 1000
  echo "offset_mv_gc$code = $&offset_mv"
  ac lin 1 1k 1k
  let gain = mag((v(x1.outp) - v(x1.outn)) / (v(micp) - v(micn)))
  set gain_$code = $&gain
  let gain_db = db(gain)
  echo "gain_db_gc$code = $&gain_db"
end

* ---------------------------------------------------------------- trips per code
* The differential input is swept in steps of 1% of VTH (0.09 dB), upward through
* +VTH for comp_pos and downward through -VTH for comp_neg. The first rise of
* each output is its trip, and a comparator that never rises reads 10 V, far
* outside the row.
alterparam gcode = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam rcode = $code
  reset
  let vth = 0.080 * 5^($code/15) * vref_v / 0.9
  set vth_v = $&vth
  let lo = 0.8 * vth
  let hi = 1.2 * vth
  let step = vth / 100
  dc Vd_t $&lo $&hi $&step
  let up = v(pos_t) gt vdd_v / 2
  let trip = vecmin(real(v(d_t)) + 10 * (1 - up))
  set trip_p = $&trip
  let lo = -0.8 * $vth_v
  let hi = -1.2 * $vth_v
  let step = -$vth_v / 100
  dc Vd_t $&lo $&hi $&step
  let up = v(neg_t) gt vdd_v / 2
  let trip = vecmax(real(v(d_t)) - 10 * (1 - up))
  set trip_n = $&trip

  let vth = $vth_v
  let trip_p = $trip_p
  let trip_n = $trip_n
  let trip_p_mv = trip_p * 1000
  let trip_n_mv = trip_n * 1000
  echo "trip_mv_rc$code = $&trip_p_mv"
  echo "trip_neg_mv_rc$code = $&trip_n_mv"

  * comparator side alone
  let e_cmp = abs(db(trip_p / vth))
  let e_neg = abs(db(-trip_n / vth))
  if e_neg > e_cmp
    let e_cmp = e_neg
  end
  if e_cmp > $cmp_error_db
    set cmp_error_db = $&e_cmp
  end

  * referred to the gates at GC = 0 and GC = 15
  let in_p0 = (trip_p - ($offset_0)) / $gain_0
  let in_n0 = (-trip_n + ($offset_0)) / $gain_0
  let in_p15 = (trip_p - ($offset_15)) / $gain_15
  let in_n15 = (-trip_n + ($offset_15)) / $gain_15
  let errors = abs(db(vector(4)*0 + 1))
  let errors[0] = abs(db(in_p0 / (vth / 10^(40/20))))
  let errors[1] = abs(db(in_n0 / (vth / 10^(40/20))))
  let errors[2] = abs(db(in_p15 / (vth / 10^(52/20))))
  let errors[3] = abs(db(in_n15 / (vth / 10^(52/20))))
  let e = vecmax(errors)
  echo "error_db_rc$code = $&e"
  if e > $error_db
    set error_db = $&e
  end
end

echo "cmp_error_db = $cmp_error_db"
echo "error_db = $error_db"
.endc
.end
