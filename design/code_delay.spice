* -----------------------------------------------------------------------------
* code_delay.spice    late copy of one code bit
* -----------------------------------------------------------------------------

.subckt code_delay vdd vss vbp vbn in late

* ---------------------------------------------------------------- starved inverter
* IU/4 each way into 100 fF gives about a microsecond to the inverter's trip,
* long enough for the change flag to clear the reset timer.
XMp1    src1   vbp    vdd    vdd    sg13_lv_pmos w=2u l=4u ng=1
XMp2    src2   vbp    src1   vdd    sg13_lv_pmos w=2u l=4u ng=1
XMp3    src3   vbp    src2   vdd    sg13_lv_pmos w=2u l=4u ng=1
XMp4    src4   vbp    src3   vdd    sg13_lv_pmos w=2u l=4u ng=1
XMps    slow   in     src4   vdd    sg13_lv_pmos w=1u l=0.13u ng=1
XMns    slow   in     snk4   vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
XMn4    snk4   vbn    snk3   vss    sg13_lv_nmos w=1u l=4u ng=1
XMn3    snk3   vbn    snk2   vss    sg13_lv_nmos w=1u l=4u ng=1
XMn2    snk2   vbn    snk1   vss    sg13_lv_nmos w=1u l=4u ng=1
XMn1    snk1   vbn    vss    vss    sg13_lv_nmos w=1u l=4u ng=1
XCslow  slow   vss    cap_cmim w=8u l=8u

* ---------------------------------------------------------------- output
* Three stages square the slow ramp, the first with long devices. A late
* copy with a 50 ns edge, or a logic inverter on the ramp itself, stopped the
* solver inside the logic at slow_cold.
XMon    slow_b  slow   vss    vss    sg13_lv_nmos w=0.3u l=2u ng=1
XMop    slow_b  slow   vdd    vdd    sg13_lv_pmos w=0.6u l=2u ng=1
Xout2   late_b  slow_b vdd    vss    sg13g2_inv_1
Xout3   late    late_b vdd    vss    sg13g2_inv_1

.ends code_delay
