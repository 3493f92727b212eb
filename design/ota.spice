* -----------------------------------------------------------------------------
* ota.spice    fully differential two-stage Miller OTA
* -----------------------------------------------------------------------------

.subckt ota vdd vss inp inn outp outn vcm vbp vbn
+ tail=7 out=3 win=96u fin=8 wrep=16u ccw=25.8u

* tail and out count unit mirror devices of IU each

* ---------------------------------------------------------------- input stage
XMtail  tail  vbp   vdd   vdd   sg13_lv_pmos w={2u*tail} l=4u ng={tail}
XM1     xp    inp   tail  tail  sg13_hv_pmos w={win}  l=1u ng={fin}     ; gm/ID 24 at 8 nA/um, VSG 0.70 V at slow_cold
XM2     xn    inn   tail  tail  sg13_hv_pmos w={win}  l=1u ng={fin}
XM1r    rep   inp   tail  tail  sg13_hv_pmos w={wrep} l=1u ng=1       ; replica, win/6
XM2r    rep   inn   tail  tail  sg13_hv_pmos w={wrep} l=1u ng=1

* The loads mirror a replica of the pair current, and the common-mode loop
* only trims a small bleed current into each drain. When the input common
* mode starves the tail (outputs and virtual grounds near vdd at power-up),
* the loads lose their current with it and the bleed turns the outputs low.
XMrep   frep  rep   vss   vss   sg13_lv_nmos w=2u   l=4u  ng=2
XMrepk  rep   vcas  frep  vss   sg13_lv_nmos w=1u   l=1u  ng=1     ; holds the replica at the load drain voltage
XM3     fp    rep   vss   vss   sg13_lv_nmos w=6u   l=4u  ng=6
XM4     fn    rep   vss   vss   sg13_lv_nmos w=6u   l=4u  ng=6
XM3c    fp    cmc   vss   vss   sg13_lv_nmos w=1u   l=4u  ng=1
XM4c    fn    cmc   vss   vss   sg13_lv_nmos w=1u   l=4u  ng=1
XM3k    xp    vcas  fp    vss   sg13_lv_nmos w=4u   l=1u  ng=2     ; cascode, lv NMOS gain is only 60 at L 4u
XM4k    xn    vcas  fn    vss   sg13_lv_nmos w=4u   l=1u  ng=2
XMbl1   xp    vbp   vdd   vdd   sg13_lv_pmos w=1u   l=4u  ng=1     ; bleed, IU/2
XMbl2   xn    vbp   vdd   vdd   sg13_lv_pmos w=1u   l=4u  ng=1

* cascode bias
XMcb1   vcas  vbp   vdd   vdd   sg13_lv_pmos w=2u   l=4u  ng=1
XMcb2   vcas  vcas  vss   vss   sg13_lv_nmos w=0.4u l=12u ng=1     ; strong inversion, loads at 0.12 to 0.18 V

* ---------------------------------------------------------------- output stage
* The drivers run at 500 nA/um and L 8u, so the first-stage outputs sit 0.30
* to 0.41 V above vss and leave room for the cascodes.
XM5     outp  vbp   vdd   vdd   sg13_lv_pmos w={2u*out}    l=4u ng={out}
XM6     outp  xp    vss   vss   sg13_lv_nmos w={0.5u*out}  l=8u ng=1
XM7     outn  vbp   vdd   vdd   sg13_lv_pmos w={2u*out}    l=4u ng={out}
XM8     outn  xn    vss   vss   sg13_lv_nmos w={0.5u*out}  l=8u ng=1

* Miller capacitors
XCcp    xp    outp  cap_cmim w={ccw} l={ccw}
XCcn    xn    outn  cap_cmim w={ccw} l={ccw}

* ---------------------------------------------------------------- common-mode feedback
XMta    ta    vbp   vdd   vdd   sg13_lv_pmos w=2u l=4u ng=1
XMa1    cmc   outp  ta    ta    sg13_lv_pmos w=2u l=4u ng=1    ; gm/ID 21, VSG 0.47 V at slow_cold
XMa2    cmr   vcm   ta    ta    sg13_lv_pmos w=2u l=4u ng=1
XMtb    tb    vbp   vdd   vdd   sg13_lv_pmos w=2u l=4u ng=1
XMb1    cmc   outn  tb    tb    sg13_lv_pmos w=2u l=4u ng=1
XMb2    cmr   vcm   tb    tb    sg13_lv_pmos w=2u l=4u ng=1
XMd1    cmc   cmc   vss   vss   sg13_lv_nmos w=2u l=4u ng=2
XMd2    cmr   cmr   vss   vss   sg13_lv_nmos w=2u l=4u ng=2

.ends ota
