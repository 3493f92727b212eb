stability of both PGA stage loops, their common-mode loops and the ATEST buffer, loop gain by .ac

* -----------------------------------------------------------------------------
* stability.sp    phase margins of the PGA feedback loops
* -----------------------------------------------------------------------------

.param gcode = 0

* ---------------------------------------------------------------- supplies
Vdd        vdd    0      {vdd}
Vref       vref   0      {vref}

* ---------------------------------------------------------------- stimulus
* Follower outputs at their 0.6 V level, anti-phase for the differential loops.
Vfp        folp   0      dc 0.6 ac 0.5
Vfn        foln   0      dc 0.6 ac 0.5 180

* Series probes between the ladder taps and the stage references. They carry
* no DC, so the operating point is that of the closed chain.
Vpc1       vcm1   vcm1_tap    dc 0 ac 0
Vpc2       vcmref vcmref_tap  dc 0 ac 0

* ---------------------------------------------------------------- codes
Vgc0       gc_0   0      {vdd*(gcode - 2*floor(gcode/2))}
Vgc1       gc_1   0      {vdd*(floor(gcode/2) - 2*floor(gcode/4))}
Vgc2       gc_2   0      {vdd*(floor(gcode/4) - 2*floor(gcode/8))}
Vgc3       gc_3   0      {vdd*floor(gcode/8)}
Vrc0       rc_0   0      0
Vrc1       rc_1   0      0
Vrc2       rc_2   0      0
Vrc3       rc_3   0      0
Vas0       asel_0 0      0
Vas1       asel_1 0      0
Vtm        tm     0      0

* controller outputs at reset
Vcr0       ctl_rc_0 0    0
Vcr1       ctl_rc_1 0    0
Vcr2       ctl_rc_2 0    0
Vcr3       ctl_rc_3 0    0
Vrun       ctl_run  0    0

* ---------------------------------------------------------------- blocks
Xbias      vdd 0 vbp vbn bias
Xrbias     vdd 0 vbp vbpr vbnr resistor_bias
Vrst       rst    0      0
Xstage1    vdd 0 folp foln s1p s1n vcm1 vbp vbn vbpr vbnr rst pga_stage1
Xstage2    vdd 0 s1p s1n outp outn vcmref vbp vbn vbpr vbnr rst
+          gain_en_0 gain_en_1 gain_en_2 gain_en_3 gain_en_4 gain_en_5 gain_en_6 gain_en_7 gain_en_8 gain_en_9 gain_en_10 gain_en_11 gain_en_12 gain_en_13 gain_en_14
+          gain_en_b_0 gain_en_b_1 gain_en_b_2 gain_en_b_3 gain_en_b_4 gain_en_b_5 gain_en_b_6 gain_en_b_7 gain_en_b_8 gain_en_b_9 gain_en_b_10 gain_en_b_11 gain_en_b_12 gain_en_b_13 gain_en_b_14
+          pga_stage2
Xladder    vref 0
+          tp_0 tp_1 tp_2 tp_3 tp_4 tp_5 tp_6 tp_7 tp_8 tp_9 tp_10 tp_11 tp_12 tp_13 tp_14 tp_15
+          tn_0 tn_1 tn_2 tn_3 tn_4 tn_5 tn_6 tn_7 tn_8 tn_9 tn_10 tn_11 tn_12 tn_13 tn_14 tn_15
+          vcmref_tap vcm1_tap ladder
Xtaps      vdd 0
+          tp_0 tp_1 tp_2 tp_3 tp_4 tp_5 tp_6 tp_7 tp_8 tp_9 tp_10 tp_11 tp_12 tp_13 tp_14 tp_15
+          tn_0 tn_1 tn_2 tn_3 tn_4 tn_5 tn_6 tn_7 tn_8 tn_9 tn_10 tn_11 tn_12 tn_13 tn_14 tn_15
+          tap_sel_0 tap_sel_1 tap_sel_2 tap_sel_3 tap_sel_4 tap_sel_5 tap_sel_6 tap_sel_7 tap_sel_8 tap_sel_9 tap_sel_10 tap_sel_11 tap_sel_12 tap_sel_13 tap_sel_14 tap_sel_15
+          tap_sel_b_0 tap_sel_b_1 tap_sel_b_2 tap_sel_b_3 tap_sel_b_4 tap_sel_b_5 tap_sel_b_6 tap_sel_b_7 tap_sel_b_8 tap_sel_b_9 tap_sel_b_10 tap_sel_b_11 tap_sel_b_12 tap_sel_b_13 tap_sel_b_14 tap_sel_b_15
+          vthp vthn tap_mux
Xcomp_pos  vdd 0 outp vthp vthn outn cmp_pos vbp vbn comparator
Xcomp_neg  vdd 0 outn vthp vthn outp cmp_neg vbp vbn comparator
Xdecode    gc_0 gc_1 gc_2 gc_3 rc_0 rc_1 rc_2 rc_3
+          ctl_rc_0 ctl_rc_1 ctl_rc_2 ctl_rc_3 ctl_run asel_0 asel_1 tm cmp_pos cmp_neg
+          gain_en_0 gain_en_1 gain_en_2 gain_en_3 gain_en_4 gain_en_5 gain_en_6 gain_en_7 gain_en_8 gain_en_9 gain_en_10 gain_en_11 gain_en_12 gain_en_13 gain_en_14
+          gain_en_b_0 gain_en_b_1 gain_en_b_2 gain_en_b_3 gain_en_b_4 gain_en_b_5 gain_en_b_6 gain_en_b_7 gain_en_b_8 gain_en_b_9 gain_en_b_10 gain_en_b_11 gain_en_b_12 gain_en_b_13 gain_en_b_14
+          tap_sel_0 tap_sel_1 tap_sel_2 tap_sel_3 tap_sel_4 tap_sel_5 tap_sel_6 tap_sel_7 tap_sel_8 tap_sel_9 tap_sel_10 tap_sel_11 tap_sel_12 tap_sel_13 tap_sel_14 tap_sel_15
+          tap_sel_b_0 tap_sel_b_1 tap_sel_b_2 tap_sel_b_3 tap_sel_b_4 tap_sel_b_5 tap_sel_b_6 tap_sel_b_7 tap_sel_b_8 tap_sel_b_9 tap_sel_b_10 tap_sel_b_11 tap_sel_b_12 tap_sel_b_13 tap_sel_b_14 tap_sel_b_15
+          mux_sel_0 mux_sel_1 mux_sel_2 mux_sel_3
+          mux_sel_b_0 mux_sel_b_1 mux_sel_b_2 mux_sel_b_3
+          test_en test_en_b wup 0 gc_0 gc_1 gc_2 gc_3 tm change vdd 0 decode

* ---------------------------------------------------------------- loads
* wire loads as in the top level, plus the test mux inputs on each output
XCw_s1p    s1p    0      cparasitic c=15f
XCw_s1n    s1n    0      cparasitic c=15f
XCw_outp   outp   0      cparasitic c=30f                        ; estimate, wire and test mux
XCw_outn   outn   0      cparasitic c=30f
XCw_vthp   vthp   0      cparasitic c=10f
XCw_vthn   vthn   0      cparasitic c=10f

* ---------------------------------------------------------------- ATEST buffer
* test_buffer_core is no cell of its own, so its file is included here.
.include design/test_buffer.spice
* The buffer sits on a bias copy of its own, in test mode, with its loop
* broken at the feedback gate. The inductor closes the loop at DC, so the
* operating point is that of the closed buffer, and the capacitor injects the
* AC test signal. The gate draws no current, so the break does not load the
* output.
Vtm_buf    tm_buf  0     {vdd}
Vtmb_buf   tmb_buf 0     0
Xbias_buf  vdd 0 vbp_buf vbn_buf bias
Vin_buf    in_buf  0     0.35
Xbuf       vdd 0 in_buf fb_buf atest tm_buf tmb_buf vbp_buf vbn_buf test_buffer_core
Lbreak     atest   fb_buf 1g
Cinject    fb_buf  inject 1
Vinject    inject  0     dc 0 ac 1
Cpin       atest   0     20p
Rpin       atest   0     1meg

* The virtual grounds and gates rest on TOhm pseudo-resistors, so gmin stays
* at 1e-15 and no shunt is set.
.option gmin=1e-15 itl1=300

.control
* The stage loops sit inside the stage cells, so each loop gain is recovered
* from a closed-loop response H as T = H / (H0 - H), where H0 is the 1 kHz
* value. For the common-mode loops the stimulus is the reference pin.
let pm_s1 = 360
let pm_s2 = 360
let pm_cm1 = 360
let pm_cm2 = 360

foreach code 0 15
  alterparam gcode = $code
  reset

  * differential loops
  alter @Vfp[acmag] = 0.5
  alter @Vfn[acmag] = 0.5
  alter @Vpc1[acmag] = 0
  alter @Vpc2[acmag] = 0
  ac dec 40 1k 100meg
  let h = (v(s1p) - v(s1n)) / (v(folp) - v(foln))
  let t = h / (real(h[0]) - h)
  let tmag = mag(t)
  let tph = 180 / pi * cph(t)
  let fc = 0
  meas ac fc when tmag=1 fall=1
  let pm = 0
  if fc > 0
    meas ac tphc find tph at=$&fc
    let pm = 180 + tphc
  end
  echo "pm_stage1_deg_gc$code = $&pm"
  if pm < pm_s1
    let pm_s1 = pm
  end

  let h = (v(outp) - v(outn)) / (v(s1p) - v(s1n))
  let t = h / (real(h[0]) - h)
  let tmag = mag(t)
  let tph = 180 / pi * cph(t)
  let fc = 0
  meas ac fc when tmag=1 fall=1
  let pm = 0
  if fc > 0
    meas ac tphc find tph at=$&fc
    let pm = 180 + tphc
  end
  echo "pm_stage2_deg_gc$code = $&pm"
  if pm < pm_s2
    let pm_s2 = pm
  end

  * common-mode loop of stage 1
  alter @Vfp[acmag] = 0
  alter @Vfn[acmag] = 0
  alter @Vpc1[acmag] = 1
  ac dec 40 1k 100meg
  let h = (v(s1p) + v(s1n)) / 2 / (v(vcm1) - v(vcm1_tap))
  let t = h / (real(h[0]) - h)
  let tmag = mag(t)
  let tph = 180 / pi * cph(t)
  let fc = 0
  meas ac fc when tmag=1 fall=1
  let pm = 0
  if fc > 0
    meas ac tphc find tph at=$&fc
    let pm = 180 + tphc
  end
  echo "pm_cmfb1_deg_gc$code = $&pm"
  if pm < pm_cm1
    let pm_cm1 = pm
  end

  * common-mode loop of stage 2
  alter @Vpc1[acmag] = 0
  alter @Vpc2[acmag] = 1
  ac dec 40 1k 100meg
  let h = (v(outp) + v(outn)) / 2 / (v(vcmref) - v(vcmref_tap))
  let t = h / (real(h[0]) - h)
  let tmag = mag(t)
  let tph = 180 / pi * cph(t)
  let fc = 0
  meas ac fc when tmag=1 fall=1
  let pm = 0
  if fc > 0
    meas ac tphc find tph at=$&fc
    let pm = 180 + tphc
  end
  echo "pm_cmfb2_deg_gc$code = $&pm"
  if pm < pm_cm2
    let pm_cm2 = pm
  end
end

* worst code of each loop, and of both common-mode loops for the row
let pm_cm = pm_cm1
if pm_cm2 < pm_cm
  let pm_cm = pm_cm2
end
echo "pm_stage1_deg = $&pm_s1"
echo "pm_stage2_deg = $&pm_s2"
echo "pm_cmfb1_deg = $&pm_cm1"
echo "pm_cmfb2_deg = $&pm_cm2"
echo "pm_cmfb_deg = $&pm_cm"

* ATEST buffer with its pin load
ac dec 20 10 100meg
let loop = -v(atest) / v(fb_buf)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
let fu = 0
meas ac fu when loop_db=0 fall=1
let pm_buf = 0
if fu > 0
  meas ac phu find loop_ph at=$&fu
  let pm_buf = 180 + phu
end
echo "pm_buffer_deg = $&pm_buf"
.endc
.end
