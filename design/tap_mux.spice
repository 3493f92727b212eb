* -----------------------------------------------------------------------------
* tap_mux.spice    two 16:1 threshold tap selectors
* -----------------------------------------------------------------------------

.subckt tap_mux vdd vss
+ tp_0 tp_1 tp_2 tp_3 tp_4 tp_5 tp_6 tp_7 tp_8 tp_9 tp_10 tp_11 tp_12 tp_13 tp_14 tp_15
+ tn_0 tn_1 tn_2 tn_3 tn_4 tn_5 tn_6 tn_7 tn_8 tn_9 tn_10 tn_11 tn_12 tn_13 tn_14 tn_15
+ sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 sel_8 sel_9 sel_10 sel_11 sel_12 sel_13 sel_14 sel_15
+ selb_0 selb_1 selb_2 selb_3 selb_4 selb_5 selb_6 selb_7 selb_8 selb_9 selb_10 selb_11 selb_12 selb_13 selb_14 selb_15
+ vthp vthn

* The switches are 0.5 um long. At minimum length the whole chain's operating
* point did not converge at fast_hot, and the longer gate adds only about
* 3 pA of tunnelling per switch there. Off switches see a negative VGS
* because every tap lies between 0.15 and 0.55 V.

* ---------------------------------------------------------------- positive threshold
XMn_tp_0   tp_0   sel_0   vthp  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tp_0   tp_0   selb_0  vthp  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tp_1   tp_1   sel_1   vthp  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tp_1   tp_1   selb_1  vthp  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tp_2   tp_2   sel_2   vthp  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tp_2   tp_2   selb_2  vthp  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tp_3   tp_3   sel_3   vthp  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tp_3   tp_3   selb_3  vthp  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tp_4   tp_4   sel_4   vthp  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tp_4   tp_4   selb_4  vthp  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tp_5   tp_5   sel_5   vthp  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tp_5   tp_5   selb_5  vthp  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tp_6   tp_6   sel_6   vthp  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tp_6   tp_6   selb_6  vthp  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tp_7   tp_7   sel_7   vthp  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tp_7   tp_7   selb_7  vthp  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tp_8   tp_8   sel_8   vthp  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tp_8   tp_8   selb_8  vthp  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tp_9   tp_9   sel_9   vthp  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tp_9   tp_9   selb_9  vthp  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tp_10  tp_10  sel_10  vthp  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tp_10  tp_10  selb_10 vthp  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tp_11  tp_11  sel_11  vthp  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tp_11  tp_11  selb_11 vthp  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tp_12  tp_12  sel_12  vthp  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tp_12  tp_12  selb_12 vthp  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tp_13  tp_13  sel_13  vthp  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tp_13  tp_13  selb_13 vthp  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tp_14  tp_14  sel_14  vthp  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tp_14  tp_14  selb_14 vthp  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tp_15  tp_15  sel_15  vthp  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tp_15  tp_15  selb_15 vthp  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1

* ---------------------------------------------------------------- negative threshold
XMn_tn_0   tn_0   sel_0   vthn  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tn_0   tn_0   selb_0  vthn  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tn_1   tn_1   sel_1   vthn  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tn_1   tn_1   selb_1  vthn  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tn_2   tn_2   sel_2   vthn  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tn_2   tn_2   selb_2  vthn  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tn_3   tn_3   sel_3   vthn  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tn_3   tn_3   selb_3  vthn  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tn_4   tn_4   sel_4   vthn  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tn_4   tn_4   selb_4  vthn  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tn_5   tn_5   sel_5   vthn  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tn_5   tn_5   selb_5  vthn  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tn_6   tn_6   sel_6   vthn  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tn_6   tn_6   selb_6  vthn  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tn_7   tn_7   sel_7   vthn  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tn_7   tn_7   selb_7  vthn  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tn_8   tn_8   sel_8   vthn  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tn_8   tn_8   selb_8  vthn  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tn_9   tn_9   sel_9   vthn  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tn_9   tn_9   selb_9  vthn  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tn_10  tn_10  sel_10  vthn  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tn_10  tn_10  selb_10 vthn  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tn_11  tn_11  sel_11  vthn  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tn_11  tn_11  selb_11 vthn  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tn_12  tn_12  sel_12  vthn  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tn_12  tn_12  selb_12 vthn  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tn_13  tn_13  sel_13  vthn  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tn_13  tn_13  selb_13 vthn  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tn_14  tn_14  sel_14  vthn  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tn_14  tn_14  selb_14 vthn  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMn_tn_15  tn_15  sel_15  vthn  vss  sg13_lv_nmos w=0.3u l=0.5u ng=1
XMp_tn_15  tn_15  selb_15 vthn  vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1

* ---------------------------------------------------------------- bus decoupling
* The comparator input pairs kick the shared threshold buses at every output
* edge, so each bus is decoupled to vss.
XCp    vthp   vss    cap_cmim w=25.8u l=25.8u                        ; 1 pF
XCn    vthn   vss    cap_cmim w=25.8u l=25.8u

.ends tap_mux
