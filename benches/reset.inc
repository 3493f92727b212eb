* -----------------------------------------------------------------------------
* reset.inc    reset block fixture with bias, ladder, decode and loads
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
