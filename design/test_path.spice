* -----------------------------------------------------------------------------
* test_path.spice    injection and shunt capacitors, ATEST source mux
* -----------------------------------------------------------------------------

.subckt test_path vdd vss tm tmb tm_late tinj micp micn outp outn s1p vthp
+ sel_0 sel_1 sel_2 sel_3 selb_0 selb_1 selb_2 selb_3 amux

* ---------------------------------------------------------------- gate links
* link falls a late copy after tm, so on leaving test mode the injection
* plate is back at its level before the gates let go.
Xlink    link    tm      tm_late vdd    vss   sg13g2_or2_1

* One stack per gate joins it to the plate node of both its capacitors. With
* link low the plate node floats, so the gate sees only the off stack in
* series with 2.3 pF. Four devices of the model's least width, each about
* 0.44 TOhm off at fast_hot. Every stack node sits at the gate's DC level, so
* no junction is biased.
XMlp_a   micp    link    lp_1   vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMlp_b   lp_1    link    lp_2   vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMlp_c   lp_2    link    lp_3   vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMlp_d   lp_3    link    plate_p vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMln_a   micn    link    ln_1   vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMln_b   ln_1    link    ln_2   vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMln_c   ln_2    link    ln_3   vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMln_d   ln_3    link    plate_n vss    sg13_hv_nmos w=0.3u  l=10u ng=1

* ---------------------------------------------------------------- capacitors
* Bottom plates face the gates and every top plate sits on a driven node. The
* kit's 55 mOhm top-plate resistor on a node group of fS conductance leaves
* the DC matrix singular in double precision.
XCinj_p  inj     plate_p cap_cmim w=14.09u l=14.09u                   ; 300 fF
XCinj_n  vss     plate_n cap_cmim w=14.09u l=14.09u
XCts_p   vss     plate_p cap_cmim w=36.46u l=36.46u                   ; 2 pF
XCts_n   vss     plate_n cap_cmim w=36.46u l=36.46u

* bottom-plate parasitics
XCb_p    plate_p vss     cparasitic c=12f                             ; estimate, both plates and 60 um of Metal2
XCb_n    plate_n vss     cparasitic c=12f

* ---------------------------------------------------------------- injection plate
* The top plate follows TINJ in test mode and is held at VSS, the tone's DC
* level, otherwise. The gate then keeps the charge it had with no tone.
XMinj    tinj    tm      inj    vss    sg13_lv_nmos w=1u    l=0.5u ng=1
XMhold   inj     tmb     vss    vss    sg13_lv_nmos w=1u    l=0.5u ng=1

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
