* -----------------------------------------------------------------------------
* test_path.spice    injection and shunt capacitors, ATEST source mux
* -----------------------------------------------------------------------------

.subckt test_path vdd vss tm tmb tm_late tinj micp micn outp outn s1p vthp
+ sel_0 sel_1 sel_2 sel_3 selb_0 selb_1 selb_2 selb_3 amux vbpr

* ---------------------------------------------------------------- gate links
* link falls a late copy after tm, so on leaving test mode the injection
* plate is back at its level before the gates let go.
Xlink    link    tm      tm_late vdd    vss   sg13g2_or2_1

* One stack per gate joins it to the plate node of both its capacitors. With
* link low the gate sees the off stack, 1.8 TOhm at fast_hot, in series with
* the plate path below and 2.3 pF. A single switch, 0.44 TOhm, let the plate
* path raise the gate corner at fast_hot from 0.26 to 0.66 Hz. Four devices
* of the model's least width, and every stack node sits at the gate's DC
* level, so no junction is biased.
XMlp_a   micp    link    lp_1    vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMlp_b   lp_1    link    lp_2    vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMlp_c   lp_2    link    lp_3    vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMlp_d   lp_3    link    plate_p vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMln_a   micn    link    ln_1    vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMln_b   ln_1    link    ln_2    vss    sg13_hv_nmos w=0.3u  l=10u ng=1
XMln_c   ln_2    link    ln_3    vss    sg13_hv_nmos w=0.3u  l=10u ng=1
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

* ---------------------------------------------------------------- plate paths
* With link low a plate node held only junction leakage, fS at slow_cold, and
* the operating point at ss, 1.32 V, -40 C did not solve. Each plate has four
* feedback pseudo-resistors in series to VSS, the level it holds in test
* mode. With the stack's leakage the plate sees 0.1 to 1 pS over the corners,
* and three resistors gave 1.002 pS at fast_hot. Both ends sit at VSS, so the
* replica stands on VSS itself. resistor_drive's level shift bottoms out
* there, and with it two resistors gave 3.4 pS.
XRpp_a   plate_p pp_1    pp_ma   pgate  vss   feedback_resistor
XRpp_b   pp_1    pp_2    pp_mb   pgate  vss   feedback_resistor
XRpp_c   pp_2    pp_3    pp_mc   pgate  vss   feedback_resistor
XRpp_d   pp_3    vss     pp_md   pgate  vss   feedback_resistor
XRpn_a   plate_n pn_1    pn_ma   pgate  vss   feedback_resistor
XRpn_b   pn_1    pn_2    pn_mb   pgate  vss   feedback_resistor
XRpn_c   pn_2    pn_3    pn_mc   pgate  vss   feedback_resistor
XRpn_d   pn_3    vss     pn_md   pgate  vss   feedback_resistor
XMpsrc   pgate   vbpr    vdd     vdd    sg13_hv_pmos w=0.5u l=4u  ng=1    ; one unit
XMprep   pgate   pgate   vss     vss    sg13_hv_nmos w=200u l=0.5u ng=20  ; 200 squares, as resistor_drive
XCpgate  pgate   vss     cparasitic c=5f                              ; estimate, gate line to eight stacks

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
