rising and falling trips of both window comparators at every threshold code, read on ramps at four rates

* -----------------------------------------------------------------------------
* threshold_trips.sp    comparator DC trips over RC
* -----------------------------------------------------------------------------
* tools/threshold.py extrapolates the readings to zero ramp rate and refers
* them to the follower gates with the chain's gain and output offset.

* x moves at rate * m VTH per second (m = 8, 4, 2, 1), and at m = 1 a trip
* reads about 0.06 VTH late at RC = 0. The wide window runs from x_low to
* x_high. A window set from readings reaches margin or guard beyond them.
.param rate   = 1.2222e3
.param x_low  = 0.7
.param x_high = 1.45
.param margin = 0.01
.param guard  = 0.03
.param lead   = 20u
.param move   = 5u

* ---------------------------------------------------------------- comparator side
* The ladder, tap mux, comparators and decode logic, with the PGA outputs
* replaced by sources at VCMREF +- x VTH(code)/2 behind 10 kOhm, with the
* chain's wire loads. comp_neg gets its own pair of the opposite sign, so
* both comparators trip at x = +1.
* Each code has its own transients, in which x ramps up and down at each
* rate. The code is set between transients, because a code step inside one
* stopped the run with a too small time step at the tap mux.
Vdd_t      vdd_t   0      {vdd}
Vref_t     vref    0      {vref}
Vrc0_t     rc0_t   0      0
Vrc1_t     rc1_t   0      0
Vrc2_t     rc2_t   0      0
Vrc3_t     rc3_t   0      0
Bcode_t    code_t  0      V = (v(rc0_t) + 2 * v(rc1_t) + 4 * v(rc2_t) + 8 * v(rc3_t)) / {vdd}
Vx_t       x_t     0      pwl(0 0 1u 0)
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

* A looser truncation limit than the default of 7 takes fewer steps at the
* comparator edges. At tt it moves the extrapolated rising trips by less
* than 0.002 dB and the falling ones by less than 0.01 dB.
.option trtol=10

.csparam vref_v = {vref}
.csparam vdd_v = {vdd}
.csparam rate_v = {rate}
.csparam x_low_v = {x_low}
.csparam x_high_v = {x_high}
.csparam margin_v = {margin}
.csparam guard_v = {guard}
.csparam lead_s = {lead}
.csparam move_s = {move}

.control
let half = vdd_v / 2
echo "vref_v = $&vref_v"

* ---------------------------------------------------------------- triangles
* Triangle k (0 to 3) runs at m = 8, 4, 2, 1 from lo_w[k] up to hi_w[k] and
* back. Its readings are kept for the next code, whose windows they set.
let m_k = vector(4)
let m_k = 2 ^ (3 - m_k)
let lo_w = vector(4) * 0 + x_low_v
let hi_w = vector(4) * 0 + x_high_v
let t_up = vector(4)
let t_top = vector(4)
let t_end = vector(4)
let rise_pos = vector(4) * 0 + 10
let rise_neg = vector(4) * 0 + 10
let fall_pos = vector(4) * 0 + 10
let fall_neg = vector(4) * 0 + 10
set predicted = 0

* ---------------------------------------------------------------- readings per code
* Each reading is x where a comparator output crosses VDD/2 on the way up
* (rise) or down (fall) of one triangle. Steps are at most 2 us as in the
* chain benches, since at 5 us the falling edges of RC = 12 to 15 stopped
* with a too small time step at slow_cold. A missing edge reads x = 10.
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

* One transient holds all four triangles in windows around the previous
* code's readings. The first code, and any code with an edge outside its
* window, takes two: m = 8 and 4 over the wide window, then m = 2 and 1 in
* the window those readings bound.
  set done = 0
  foreach stage 1 2 3
    set run = 0
    if $stage eq 1
      if $predicted eq 1
        set run = 1
        set triangles = ( 0 1 2 3 )
        let falls = (fall_pos + fall_neg - abs(fall_pos - fall_neg)) / 2
        let rises = (rise_pos + rise_neg + abs(rise_pos - rise_neg)) / 2
        let const.lo_w = falls - guard_v
        let const.hi_w = rises + guard_v
      end
    end
    if $stage eq 2
      if $done eq 0
        set run = 1
        set triangles = ( 0 1 )
        let const.lo_w = vector(4) * 0 + x_low_v
        let const.hi_w = vector(4) * 0 + x_high_v
      end
    end

* The slow pair starts below every falling reading at m = 2 and turns above
* every rising one. Each is estimated from the readings at m = 8 and 4 as if
* the delay grew in proportion to the rate, which puts it on the safe side
* for the slower growth seen in the comparator.
    if $stage eq 3
      if $done eq 0
        set run = 1
        set triangles = ( 2 3 )
        let fall_pos_next = fall_pos[1] - (fall_pos[0] - fall_pos[1]) / 2
        let fall_neg_next = fall_neg[1] - (fall_neg[0] - fall_neg[1]) / 2
        let rise_pos_next = rise_pos[1] - (rise_pos[0] - rise_pos[1]) / 2
        let rise_neg_next = rise_neg[1] - (rise_neg[0] - rise_neg[1]) / 2
        let lo_next = min(fall_pos_next, fall_neg_next) - margin_v
        let hi_next = max(rise_pos_next, rise_neg_next) + margin_v
        let lo_next = max(lo_next, x_low_v)
        let hi_next = min(hi_next, x_high_v)
        if lo_next < hi_next
          let const.lo_w = vector(4) * 0 + lo_next
          let const.hi_w = vector(4) * 0 + hi_next
        end
      end
    end

    if $run eq 1
* the clamp keeps a predicted window inside the wide one
      let const.lo_w = (lo_w + x_low_v + abs(lo_w - x_low_v)) / 2
      let const.hi_w = (hi_w + x_high_v - abs(hi_w - x_high_v)) / 2
      let t = lead_s
      set points = ( 0 0 )
      foreach k $triangles
        if t > lead_s
          let t = t + move_s
        end
        let lo = lo_w[$k]
        let hi = hi_w[$k]
        let const.t_up[$k] = t
        set points = ( $points "$&t" "$&lo" )
        let t = t + (hi - lo) / (rate_v * m_k[$k])
        let const.t_top[$k] = t
        set points = ( $points "$&t" "$&hi" )
        let t = t + (hi - lo) / (rate_v * m_k[$k])
        let const.t_end[$k] = t
        set points = ( $points "$&t" "$&lo" )
      end
      compose ramp values $points
      alter @vx_t[pwl] = ramp
      tran 1u $&t 0 2u

      foreach k $triangles
        let up_from = t_up[$k]
        let down_from = t_top[$k]
        let down_to = t_end[$k]
        foreach side pos neg
          let x_rise = 10
          let x_fall = 10
          meas tran x_rise find v(x_t) when v({$side}_t)=$&half rise=1 from=$&up_from to=$&down_from
          meas tran x_fall find v(x_t) when v({$side}_t)=$&half fall=1 from=$&down_from to=$&down_to
          let const.rise_{$side}[$k] = x_rise
          let const.fall_{$side}[$k] = x_fall
        end
      end
      let worst = vecmax(rise_pos + rise_neg + fall_pos + fall_neg)
      if worst < 4 * x_high_v
        set done = 1
      end
    end
  end

  foreach k 0 1 2 3
    let m = m_k[$k]
    foreach side pos neg
      let x_rise = rise_{$side}[$k]
      let x_fall = fall_{$side}[$k]
      echo "x_rise_{$side}_rc{$code}_m$&m = $&x_rise"
      echo "x_fall_{$side}_rc{$code}_m$&m = $&x_fall"
    end
  end
  set predicted = $done
end
.endc
.end
