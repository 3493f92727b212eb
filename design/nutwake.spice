* -----------------------------------------------------------------------------
* nutwake.spice    wake-up receiver top level
* -----------------------------------------------------------------------------

.subckt nutwake vdd vss vref micp micn gc_0 gc_1 gc_2 gc_3 rc_0 rc_1 rc_2 rc_3
+ wup tm tinj asel_0 asel_1 atest clk rstn sdo done notrip

* ---------------------------------------------------------------- bias
Xbias      vdd vss vbp vbn bias
Xrbias     vdd vss vbp vbpr vbnr resistor_bias
* The reset block (reset.spice) is not in the chain yet: with it, the chain's
* operating point fell back at fast_hot. Both stages run unreset, the decode
* sees no late copies, and the gate links follow TM.
Xtie_rst1  rst1 vdd vss sg13g2_tielo
Xtie_rst2  rst2 vdd vss sg13g2_tielo

* ---------------------------------------------------------------- signal path
Xfollower  vdd vss micp micn folp foln vbp follower
Xstage1    vdd vss folp foln s1p s1n vcm1 vbp vbn vbpr vbnr rst1 pga_stage1
Xstage2    vdd vss s1p s1n outp outn vcmref vbp vbn vbpr vbnr rst2
+          gain_en_0 gain_en_1 gain_en_2 gain_en_3 gain_en_4 gain_en_5 gain_en_6 gain_en_7 gain_en_8 gain_en_9 gain_en_10 gain_en_11 gain_en_12 gain_en_13 gain_en_14
+          gain_en_b_0 gain_en_b_1 gain_en_b_2 gain_en_b_3 gain_en_b_4 gain_en_b_5 gain_en_b_6 gain_en_b_7 gain_en_b_8 gain_en_b_9 gain_en_b_10 gain_en_b_11 gain_en_b_12 gain_en_b_13 gain_en_b_14
+          pga_stage2

* ---------------------------------------------------------------- thresholds
Xladder    vref vss
+          tp_0 tp_1 tp_2 tp_3 tp_4 tp_5 tp_6 tp_7 tp_8 tp_9 tp_10 tp_11 tp_12 tp_13 tp_14 tp_15
+          tn_0 tn_1 tn_2 tn_3 tn_4 tn_5 tn_6 tn_7 tn_8 tn_9 tn_10 tn_11 tn_12 tn_13 tn_14 tn_15
+          vcmref vcm1 ladder
Xtaps      vdd vss
+          tp_0 tp_1 tp_2 tp_3 tp_4 tp_5 tp_6 tp_7 tp_8 tp_9 tp_10 tp_11 tp_12 tp_13 tp_14 tp_15
+          tn_0 tn_1 tn_2 tn_3 tn_4 tn_5 tn_6 tn_7 tn_8 tn_9 tn_10 tn_11 tn_12 tn_13 tn_14 tn_15
+          tap_sel_0 tap_sel_1 tap_sel_2 tap_sel_3 tap_sel_4 tap_sel_5 tap_sel_6 tap_sel_7 tap_sel_8 tap_sel_9 tap_sel_10 tap_sel_11 tap_sel_12 tap_sel_13 tap_sel_14 tap_sel_15
+          tap_sel_b_0 tap_sel_b_1 tap_sel_b_2 tap_sel_b_3 tap_sel_b_4 tap_sel_b_5 tap_sel_b_6 tap_sel_b_7 tap_sel_b_8 tap_sel_b_9 tap_sel_b_10 tap_sel_b_11 tap_sel_b_12 tap_sel_b_13 tap_sel_b_14 tap_sel_b_15
+          vthp vthn tap_mux

* ---------------------------------------------------------------- window comparators
Xcomp_pos  vdd vss outp vthp vthn outn cmp_pos vbp vbn comparator
Xcomp_neg  vdd vss outn vthp vthn outp cmp_neg vbp vbn comparator

* ---------------------------------------------------------------- test path
Xtest      vdd vss test_en test_en_b tm tinj micp micn outp outn s1p vthp
+          mux_sel_0 mux_sel_1 mux_sel_2 mux_sel_3
+          mux_sel_b_0 mux_sel_b_1 mux_sel_b_2 mux_sel_b_3
+          amux vbpr test_path
Xbuffer    vdd vss amux atest test_en test_en_b vbp vbn test_buffer

* ---------------------------------------------------------------- logic
Xdecode    gc_0 gc_1 gc_2 gc_3 rc_0 rc_1 rc_2 rc_3
+          ctl_rc_0 ctl_rc_1 ctl_rc_2 ctl_rc_3 ctl_run asel_0 asel_1 tm cmp_pos cmp_neg
+          gain_en_0 gain_en_1 gain_en_2 gain_en_3 gain_en_4 gain_en_5 gain_en_6 gain_en_7 gain_en_8 gain_en_9 gain_en_10 gain_en_11 gain_en_12 gain_en_13 gain_en_14
+          gain_en_b_0 gain_en_b_1 gain_en_b_2 gain_en_b_3 gain_en_b_4 gain_en_b_5 gain_en_b_6 gain_en_b_7 gain_en_b_8 gain_en_b_9 gain_en_b_10 gain_en_b_11 gain_en_b_12 gain_en_b_13 gain_en_b_14
+          tap_sel_0 tap_sel_1 tap_sel_2 tap_sel_3 tap_sel_4 tap_sel_5 tap_sel_6 tap_sel_7 tap_sel_8 tap_sel_9 tap_sel_10 tap_sel_11 tap_sel_12 tap_sel_13 tap_sel_14 tap_sel_15
+          tap_sel_b_0 tap_sel_b_1 tap_sel_b_2 tap_sel_b_3 tap_sel_b_4 tap_sel_b_5 tap_sel_b_6 tap_sel_b_7 tap_sel_b_8 tap_sel_b_9 tap_sel_b_10 tap_sel_b_11 tap_sel_b_12 tap_sel_b_13 tap_sel_b_14 tap_sel_b_15
+          mux_sel_0 mux_sel_1 mux_sel_2 mux_sel_3
+          mux_sel_b_0 mux_sel_b_1 mux_sel_b_2 mux_sel_b_3
+          test_en test_en_b wup rst2 gc_0 gc_1 gc_2 gc_3 tm change
+          vdd vss decode

* controller outputs at reset
* The controller is not part of the transistor-level netlist, so its outputs
* are tied to their reset values by tie cells.
Xtie_rc0   ctl_rc_0 vdd vss sg13g2_tielo
Xtie_rc1   ctl_rc_1 vdd vss sg13g2_tielo
Xtie_rc2   ctl_rc_2 vdd vss sg13g2_tielo
Xtie_rc3   ctl_rc_3 vdd vss sg13g2_tielo
Xtie_run   ctl_run  vdd vss sg13g2_tielo
Xtie_sdo   sdo      vdd vss sg13g2_tielo
Xtie_done  done     vdd vss sg13g2_tielo
Xtie_ntrip notrip   vdd vss sg13g2_tielo

* ---------------------------------------------------------------- wire loads
* estimate, 100 to 200 um of Metal2 between blocks
XCw_folp   folp   vss cparasitic c=15f
XCw_foln   foln   vss cparasitic c=15f
XCw_s1p    s1p    vss cparasitic c=15f
XCw_s1n    s1n    vss cparasitic c=15f
XCw_outp   outp   vss cparasitic c=20f
XCw_outn   outn   vss cparasitic c=20f
XCw_vthp   vthp   vss cparasitic c=10f
XCw_vthn   vthn   vss cparasitic c=10f
XCw_vcm1   vcm1   vss cparasitic c=10f
XCw_vcmref vcmref vss cparasitic c=10f
XCw_amux   amux   vss cparasitic c=10f
XCw_rst1   rst1   vss cparasitic c=20f
XCw_rst2   rst2   vss cparasitic c=30f
XCw_change change vss cparasitic c=10f

.ends nutwake
