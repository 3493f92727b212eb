* -----------------------------------------------------------------------------
* test_path.spice    injection and shunt capacitors, ATEST source mux
* -----------------------------------------------------------------------------

.subckt test_path vdd vss tm tmb tinj micp micn outp outn s1p vthp
+ sel_0 sel_1 sel_2 sel_3 selb_0 selb_1 selb_2 selb_3 amux

* ---------------------------------------------------------------- capacitors
* Top plates face the gates. With tm low every bottom plate floats behind
* thick-oxide switches, so the gates see only the bottom-plate parasitics.
* The kit's 55 mOhm top-plate resistor must not sit on a floating plate,
* whose only conductance is fA of switch leakage, or the DC matrix loses
* that node in double precision.
XCinj_p  micp    inj_p   cap_cmim w=14.09u l=14.09u                   ; 300 fF
XCinj_n  micn    inj_n   cap_cmim w=14.09u l=14.09u
XCts_p   micp    ts_p    cap_cmim w=36.46u l=36.46u                   ; 2 pF
XCts_n   micn    ts_n    cap_cmim w=36.46u l=36.46u

* bottom-plate parasitics
XCb_injp inj_p   vss     cparasitic c=2f                              ; estimate, plate and 50 um of Metal2
XCb_injn inj_n   vss     cparasitic c=2f
XCb_tsp  ts_p    vss     cparasitic c=10f                             ; estimate, 1330 um2 plate over substrate
XCb_tsn  ts_n    vss     cparasitic c=10f

* ---------------------------------------------------------------- injection switch
* The NMOS carries the tone at 0.3 V. Both devices see a negative VGS when off,
* so one of each is enough. The PMOS well sits on tinj, so the floating plate
* stays near 0.3 V and entering test mode does not step the gate.
XMinj_n  tinj    tm      inj_p   vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMinj_p  tinj    tmb     inj_p   tinj   sg13_hv_pmos w=0.3u  l=10u ng=1

* ---------------------------------------------------------------- bottom-plate switches
* An off switch shunts its gate with about its own off resistance, so four
* devices of the model's least width (0.3 um) are stacked. One is 0.44 TOhm
* off at fast_hot, so the stack is about 1.8 TOhm.
XMgn_a   inj_n   tm      gn_1    vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMgn_b   gn_1    tm      gn_2    vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMgn_c   gn_2    tm      gn_3    vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMgn_d   gn_3    tm      vss     vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMtp_a   ts_p    tm      tp_1    vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMtp_b   tp_1    tm      tp_2    vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMtp_c   tp_2    tm      tp_3    vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMtp_d   tp_3    tm      vss     vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMtn_a   ts_n    tm      tn_1    vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMtn_b   tn_1    tm      tn_2    vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMtn_c   tn_2    tm      tn_3    vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMtn_d   tn_3    tm      vss     vss    sg13_hv_nmos w=0.3u  l=10u ng=1

* ---------------------------------------------------------------- ATEST mux
XMm0_n   outp    sel_0   amux    vss    sg13_lv_nmos w=0.3u  l=2u  ng=1
XMm0_p   outp    selb_0  amux    vdd    sg13_lv_pmos w=0.3u  l=2u  ng=1
XMm1_n   outn    sel_1   amux    vss    sg13_lv_nmos w=0.3u  l=2u  ng=1
XMm1_p   outn    selb_1  amux    vdd    sg13_lv_pmos w=0.3u  l=2u  ng=1
XMm2_n   s1p     sel_2   amux    vss    sg13_lv_nmos w=0.3u  l=2u  ng=1
XMm2_p   s1p     selb_2  amux    vdd    sg13_lv_pmos w=0.3u  l=2u  ng=1
XMm3_n   vthp    sel_3   amux    vss    sg13_lv_nmos w=0.3u  l=2u  ng=1    ; long L, leakage lands on tap 0
XMm3_p   vthp    selb_3  amux    vdd    sg13_lv_pmos w=0.3u  l=2u  ng=1

.ends test_path
