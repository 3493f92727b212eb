* -----------------------------------------------------------------------------
* comparator.spice    differential-difference window comparator
* -----------------------------------------------------------------------------

.subckt comparator vdd vss inp1 inn1 inp2 inn2 out vbp vbn

* ---------------------------------------------------------------- input pairs
* Each pair has its own well on its tail, so the pair near 0.55 V keeps the
* same VSG as the pair near 0.15 V.
XMt1   tail1  vbp    vdd    vdd    sg13_lv_pmos w=1u    l=4u  ng=1    ; half unit, 125 nA
XMt2   tail2  vbp    vdd    vdd    sg13_lv_pmos w=1u    l=4u  ng=1
XM1a   x      inp1   tail1  tail1  sg13_lv_pmos w=20u   l=4u  ng=4    ; 3 nA/um, weak inversion for headroom
XM1b   y      inn1   tail1  tail1  sg13_lv_pmos w=20u   l=4u  ng=4
XM2a   x      inp2   tail2  tail2  sg13_lv_pmos w=20u   l=4u  ng=4
XM2b   y      inn2   tail2  tail2  sg13_lv_pmos w=20u   l=4u  ng=4

* ---------------------------------------------------------------- hysteresis
* A cross-coupled pair steers Ih into whichever of x and y is higher, so each
* trip sits Ih away from balance. The loop closes on x and y alone, so the
* escape at a trip is set by their gate load against a few nA and spans
* several chain steps. A loop closed from out put the output stage's gain in
* it, the flip fell inside one step and the chain transient stopped there.
* Ih is It / 22 from a stack of 0.5 um wide devices, because the ratio of
* narrower ones drifts by 11 % over the corners.
XMh1   h1     vbp    vdd    vdd    sg13_lv_pmos w=0.5u  l=10u ng=1    ; five in series, 50 um long, Ih = It / 22
XMh2   h2     vbp    h1     vdd    sg13_lv_pmos w=0.5u  l=10u ng=1
XMh3   h3     vbp    h2     vdd    sg13_lv_pmos w=0.5u  l=10u ng=1
XMh4   h4     vbp    h3     vdd    sg13_lv_pmos w=0.5u  l=10u ng=1
XMh5   hs     vbp    h4     vdd    sg13_lv_pmos w=0.5u  l=10u ng=1
XMsx   x      y      hs     vdd    sg13_lv_pmos w=1u    l=1u  ng=1    ; gm/ID 30 at 6 nA, steers fully for 0.15 V
XMsy   y      x      hs     vdd    sg13_lv_pmos w=1u    l=1u  ng=1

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

* ---------------------------------------------------------------- output load
* The 1 pF capacitor holds the rising edge to about 5 us (250 nA), so no
* step of the chain transients holds a whole edge of this high-impedance
* node, and the edge kicks the threshold buses less. With the wire load
* alone the chain transient stopped with a too small time step at an edge.
XCout  out    vss    cparasitic c=15f                                 ; estimate, 150 um of Metal2 to the decode logic
XCm    out    vss    cap_cmim w=25.8u l=25.8u                          ; 1 pF edge rate

.ends comparator
