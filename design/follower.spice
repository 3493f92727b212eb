* -----------------------------------------------------------------------------
* follower.spice    hv PMOS source-follower pair on the microphone
* -----------------------------------------------------------------------------

.subckt follower vdd vss micp micn folp foln vbp

* ---------------------------------------------------------------- followers
XMfp   vss   micp  folp  folp  sg13_hv_pmos w=48u  l=2u  ng=12   ; gm/ID 19, 30 nA/um at tt, VSG 0.56 to 0.77 V
XMfn   vss   micn  foln  foln  sg13_hv_pmos w=48u  l=2u  ng=12

* ---------------------------------------------------------------- current sources
* Each leg is 18 units wide and three units long, so it carries six units
* (1.5 uA) with nine times their area. Plain six-unit sources gave 9.2 uVrms
* per side at the gates at tt, mostly flicker, and these give 4.2 uVrms.
XMsp1  folp  vbp   sp1   vdd   sg13_lv_pmos w=36u  l=4u  ng=18
XMsp2  sp1   vbp   sp2   vdd   sg13_lv_pmos w=36u  l=4u  ng=18
XMsp3  sp2   vbp   vdd   vdd   sg13_lv_pmos w=36u  l=4u  ng=18
XMsn1  foln  vbp   sn1   vdd   sg13_lv_pmos w=36u  l=4u  ng=18
XMsn2  sn1   vbp   sn2   vdd   sg13_lv_pmos w=36u  l=4u  ng=18
XMsn3  sn2   vbp   vdd   vdd   sg13_lv_pmos w=36u  l=4u  ng=18

* ---------------------------------------------------------------- gate bias
XRp    micp  vss   pseudo_resistor
XRn    micn  vss   pseudo_resistor

* ---------------------------------------------------------------- wire loads
XCp    micp  vss   cparasitic c=5f                                ; estimate, pad to gate on Metal2
XCn    micn  vss   cparasitic c=5f                                ; estimate, pad to gate on Metal2

.ends follower
