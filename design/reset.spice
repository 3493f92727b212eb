* -----------------------------------------------------------------------------
* reset.spice    power-up and code-change reset pulse
* -----------------------------------------------------------------------------

.subckt reset vdd vss vbp vbn vcm1 gc_0 gc_1 gc_2 gc_3 tm change
+             gc_late_0 gc_late_1 gc_late_2 gc_late_3 tm_late rst1 rst2

* ---------------------------------------------------------------- late code copies
Xlate0  vdd vss vbp vbn gc_0 gc_late_0 code_delay
Xlate1  vdd vss vbp vbn gc_1 gc_late_1 code_delay
Xlate2  vdd vss vbp vbn gc_2 gc_late_2 code_delay
Xlate3  vdd vss vbp vbn gc_3 gc_late_3 code_delay
Xlatet  vdd vss vbp vbn tm   tm_late   code_delay

* ---------------------------------------------------------------- headroom replica
* Stage 1's tail and input device at a quarter of its current density: the
* tail unit is stacked four deep (IU/4) and the input device is 8 um of the
* 32 um per IU of stage 1. The sink takes IU/5, so sense rises only once the
* tail delivers 80% of its current at VCM1.
XMt1    tail1  vbp    vdd    vdd    sg13_lv_pmos w=2u l=4u ng=1
XMt2    tail2  vbp    tail1  vdd    sg13_lv_pmos w=2u l=4u ng=1
XMt3    tail3  vbp    tail2  vdd    sg13_lv_pmos w=2u l=4u ng=1
XMt4    tail   vbp    tail3  vdd    sg13_lv_pmos w=2u l=4u ng=1
XMin    sense  vcm1   tail   tail   sg13_hv_pmos w=8u l=1u ng=1
XMk1    sense  vbn    sink1  vss    sg13_lv_nmos w=1u l=4u ng=1
XMk2    sink1  vbn    sink2  vss    sg13_lv_nmos w=1u l=4u ng=1
XMk3    sink2  vbn    sink3  vss    sg13_lv_nmos w=1u l=4u ng=1
XMk4    sink3  vbn    sink4  vss    sg13_lv_nmos w=1u l=4u ng=1
XMk5    sink4  vbn    vss    vss    sg13_lv_nmos w=1u l=4u ng=1

* long devices, because sense crosses the trip as slowly as the supply ramps
XMrn    ready_b sense vss    vss    sg13_lv_nmos w=0.3u l=2u ng=1
XMrp    ready_b sense vdd    vdd    sg13_lv_pmos w=0.6u l=2u ng=1
Xready  ready  ready_b vdd vss sg13g2_inv_1

* ---------------------------------------------------------------- power-up wait
* After the replica has headroom the supply can still rise by 40%, and every
* node it drags couples charge into the virtual grounds, so the first pulse
* waits about 1 ms more, the length of the slowest supply ramp. IU/70 from
* one long device charges 6 pF.
XMwait  settle vbp    vdd    vdd    sg13_lv_pmos w=0.3u l=40u ng=1
XCwait  settle vss    cap_cmim w=64u l=64u
XMwclr  settle ready_b vss   vss    sg13_lv_nmos w=1u l=0.13u ng=1
XMsn    settled_b settle vss vss    sg13_lv_nmos w=0.3u l=2u ng=1
XMsp    settled_b settle vdd vdd    sg13_lv_pmos w=0.6u l=2u ng=1
Xsettle settled settled_b vdd vss sg13g2_inv_1

* ---------------------------------------------------------------- timer
* Cleared until the wait is over and while a change is flagged. IU/16 on
* 2 pF then reaches the trip after 45 to 110 us.
Xchange change_b change vdd vss sg13g2_inv_1
Xclear  clear  settled change_b vdd vss sg13g2_nand2_1
XMclr   timer  clear  vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1

XMc1    time1  vbp    vdd    vdd    sg13_lv_pmos w=2u l=4u ng=1
XMc2    time2  vbp    time1  vdd    sg13_lv_pmos w=2u l=4u ng=1
XMc3    time3  vbp    time2  vdd    sg13_lv_pmos w=2u l=4u ng=1
XMc4    time4  vbp    time3  vdd    sg13_lv_pmos w=2u l=4u ng=1
XMc5    time5  vbp    time4  vdd    sg13_lv_pmos w=2u l=4u ng=1
XMc6    time6  vbp    time5  vdd    sg13_lv_pmos w=2u l=4u ng=1
XMc7    time7  vbp    time6  vdd    sg13_lv_pmos w=2u l=4u ng=1
XMc8    time8  vbp    time7  vdd    sg13_lv_pmos w=2u l=4u ng=1
XMc9    time9  vbp    time8  vdd    sg13_lv_pmos w=2u l=4u ng=1
XMc10   time10 vbp    time9  vdd    sg13_lv_pmos w=2u l=4u ng=1
XMc11   time11 vbp    time10 vdd    sg13_lv_pmos w=2u l=4u ng=1
XMc12   time12 vbp    time11 vdd    sg13_lv_pmos w=2u l=4u ng=1
XMc13   time13 vbp    time12 vdd    sg13_lv_pmos w=2u l=4u ng=1
XMc14   time14 vbp    time13 vdd    sg13_lv_pmos w=2u l=4u ng=1
XMc15   time15 vbp    time14 vdd    sg13_lv_pmos w=2u l=4u ng=1
XMc16   timer  vbp    time15 vdd    sg13_lv_pmos w=2u l=4u ng=1
XCtimer timer  vss    cap_cmim w=36u l=36u

* ---------------------------------------------------------------- outputs
* Stage 1 is released at a low trip and stage 2 at the middle one, about
* 25 us later, so the step that stage 1's release leaves on its outputs
* (reset charge and rst coupling into the virtual grounds) is stored on
* Cin2 while stage 2 is still in reset. No feedback from either output goes
* to the timer, because a pull-up that snapped the timer to VDD at the
* release stopped the chain transient there. The change flag also drives
* both outputs directly, because a change a few ns before the release
* otherwise let rst fall for a few ns while the timer was being cleared.
XMon1   running1 timer vss   vss    sg13_lv_nmos w=1.2u l=2u ng=1    ; trip near 0.35 V
XMop1   running1 timer vdd   vdd    sg13_lv_pmos w=0.3u l=2u ng=1
Xout11  rst1_b running1 change vdd vss sg13g2_nor2_1
Xout12  rst1   rst1_b   vdd vss sg13g2_inv_2

XMon2   running2 timer vss   vss    sg13_lv_nmos w=0.3u l=2u ng=1    ; trip near VDD/2
XMop2   running2 timer vdd   vdd    sg13_lv_pmos w=0.6u l=2u ng=1
Xout21  rst2_b running2 change vdd vss sg13g2_nor2_1
Xout22  rst2   rst2_b   vdd vss sg13g2_inv_2

.ends reset
