* -----------------------------------------------------------------------------
* comparator.spice    differential-difference window comparator
* -----------------------------------------------------------------------------

.subckt comparator vdd vss inp1 inn1 inp2 inn2 out vbp vbn

* This first cut has no hysteresis. A current-steering pair on x and y gave
* 1.7 mV at tt, but whole-chain transients stalled at its edges.

* ---------------------------------------------------------------- input pairs
* Each pair has its own well on its tail, so the pair near 0.55 V keeps the
* same VSG as the pair near 0.15 V.
XMt1   tail1  vbp    vdd    vdd    sg13_lv_pmos w=1u    l=4u  ng=1    ; half unit, 125 nA
XMt2   tail2  vbp    vdd    vdd    sg13_lv_pmos w=1u    l=4u  ng=1
XM1a   x      inp1   tail1  tail1  sg13_lv_pmos w=20u   l=4u  ng=4    ; 3 nA/um, weak inversion for headroom
XM1b   y      inn1   tail1  tail1  sg13_lv_pmos w=20u   l=4u  ng=4
XM2a   x      inp2   tail2  tail2  sg13_lv_pmos w=20u   l=4u  ng=4
XM2b   y      inn2   tail2  tail2  sg13_lv_pmos w=20u   l=4u  ng=4

* ---------------------------------------------------------------- mirror load
* Each load is three 2u by 8u devices in series (48 um2 for offset), since
* the kit's model holds only up to L = 10u.
XMly1  y      y      ly1    vss    sg13_lv_nmos w=2u    l=8u  ng=1
XMly2  ly1    y      ly2    vss    sg13_lv_nmos w=2u    l=8u  ng=1
XMly3  ly2    y      vss    vss    sg13_lv_nmos w=2u    l=8u  ng=1
XMlx1  x      y      lx1    vss    sg13_lv_nmos w=2u    l=8u  ng=1
XMlx2  lx1    y      lx2    vss    sg13_lv_nmos w=2u    l=8u  ng=1
XMlx3  lx2    y      vss    vss    sg13_lv_nmos w=2u    l=8u  ng=1

* ---------------------------------------------------------------- output stage
* two copies of the mirror device against one unit
XMoa1  out    x      oa1    vss    sg13_lv_nmos w=2u    l=8u  ng=1
XMoa2  oa1    x      oa2    vss    sg13_lv_nmos w=2u    l=8u  ng=1
XMoa3  oa2    x      vss    vss    sg13_lv_nmos w=2u    l=8u  ng=1
XMob1  out    x      ob1    vss    sg13_lv_nmos w=2u    l=8u  ng=1
XMob2  ob1    x      ob2    vss    sg13_lv_nmos w=2u    l=8u  ng=1
XMob3  ob2    x      vss    vss    sg13_lv_nmos w=2u    l=8u  ng=1
XMop   out    vbp    vdd    vdd    sg13_lv_pmos w=2u    l=4u  ng=1    ; unit, 250 nA

.ends comparator
