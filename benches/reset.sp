reset pulse: power-up release on a 1 us supply ramp, pulse on a GC change, restart by a second change

* -----------------------------------------------------------------------------
* reset.sp    power-up release and code-change pulses of the reset block
* -----------------------------------------------------------------------------

* ---------------------------------------------------------------- fixture
* One reset block with its bias, the ladder that gives VCM1, the decode logic
* that flags a change and gates WUP, and the stage reset switches as its load.
.subckt fixture vdd vss vref gc_0 gc_1 gc_2 gc_3 tm cmp rst1 rst wup
Xbias    vdd vss vbp vbn bias
Xladder  vref vss
+        tp_0 tp_1 tp_2 tp_3 tp_4 tp_5 tp_6 tp_7 tp_8 tp_9 tp_10 tp_11 tp_12 tp_13 tp_14 tp_15
+        tn_0 tn_1 tn_2 tn_3 tn_4 tn_5 tn_6 tn_7 tn_8 tn_9 tn_10 tn_11 tn_12 tn_13 tn_14 tn_15
+        vcmref vcm1 ladder
Vsense   vdd vdd_reset 0
Xreset   vdd_reset vss vbp vbn vcm1 gc_0 gc_1 gc_2 gc_3 tm change
+        gc_late_0 gc_late_1 gc_late_2 gc_late_3 tm_late rst1 rst reset
Xdecode  gc_0 gc_1 gc_2 gc_3 vss vss vss vss vss vss vss vss vss vss vss tm cmp vss
+        gain_en_0 gain_en_1 gain_en_2 gain_en_3 gain_en_4 gain_en_5 gain_en_6 gain_en_7 gain_en_8 gain_en_9 gain_en_10 gain_en_11 gain_en_12 gain_en_13 gain_en_14
+        gain_en_b_0 gain_en_b_1 gain_en_b_2 gain_en_b_3 gain_en_b_4 gain_en_b_5 gain_en_b_6 gain_en_b_7 gain_en_b_8 gain_en_b_9 gain_en_b_10 gain_en_b_11 gain_en_b_12 gain_en_b_13 gain_en_b_14
+        tap_sel_0 tap_sel_1 tap_sel_2 tap_sel_3 tap_sel_4 tap_sel_5 tap_sel_6 tap_sel_7 tap_sel_8 tap_sel_9 tap_sel_10 tap_sel_11 tap_sel_12 tap_sel_13 tap_sel_14 tap_sel_15
+        tap_sel_b_0 tap_sel_b_1 tap_sel_b_2 tap_sel_b_3 tap_sel_b_4 tap_sel_b_5 tap_sel_b_6 tap_sel_b_7 tap_sel_b_8 tap_sel_b_9 tap_sel_b_10 tap_sel_b_11 tap_sel_b_12 tap_sel_b_13 tap_sel_b_14 tap_sel_b_15
+        mux_sel_0 mux_sel_1 mux_sel_2 mux_sel_3 mux_sel_b_0 mux_sel_b_1 mux_sel_b_2 mux_sel_b_3
+        test_en test_en_b wup rst gc_late_0 gc_late_1 gc_late_2 gc_late_3 tm_late change vdd vss decode

* stage 1 and stage 2 reset switches, two a side
XMs1p    vss  rst1 vss vss sg13_hv_nmos w=0.6u l=1u ng=2
XMs1n    vss  rst1 vss vss sg13_hv_nmos w=0.6u l=1u ng=2
XMs2p    vss  rst  vss vss sg13_hv_nmos w=0.6u l=1u ng=2
XMs2n    vss  rst  vss vss sg13_hv_nmos w=0.6u l=1u ng=2
XCw_rst1 rst1 vss cparasitic c=20f
XCw_rst  rst  vss cparasitic c=30f
XCw_change change vss cparasitic c=10f

* gate load of the rest of the chip on the bias lines
XMp_chip vdd vbp vdd vdd sg13_lv_pmos w=300u l=4u ng=150
XMn_chip vss vbn vss vss sg13_lv_nmos w=50u  l=4u ng=50
.ends fixture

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
* least step, at slow_cold and at fast_hot. The truncation tolerance is four
* times the default, as in the power-up benches.
.option maxord=1 trtol=30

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
