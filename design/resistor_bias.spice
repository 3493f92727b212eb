* -----------------------------------------------------------------------------
* resistor_bias.spice    gate drive of the feedback pseudo-resistors
* -----------------------------------------------------------------------------

* ---------------------------------------------------------------- reference
* A twentieth of a bias unit, shared by ten diode fingers, sets the 1.5 nA
* unit of every resistor_drive. Thick-oxide mirrors keep VGS near 0.4 V at fast_hot, where
* a thin-oxide diode at this density sat at 36 mV and lost its ratio.

.subckt resistor_bias vdd vss vbp vbpr vbnr

XMin1  in1   vbp   vdd   vdd   sg13_lv_pmos w=0.5u l=10u ng=1   ; two in series, 12.5 nA
XMin2  vbnr  vbp   in1   vdd   sg13_lv_pmos w=0.5u l=10u ng=1
XMdn   vbnr  vbnr  vss   vss   sg13_hv_nmos w=5u   l=4u  ng=10  ; ten units
XMcn   vbpr  vbnr  vss   vss   sg13_hv_nmos w=5u   l=4u  ng=10
XMdp   vbpr  vbpr  vdd   vdd   sg13_hv_pmos w=5u   l=4u  ng=10  ; ten units

XCw1   vbpr  vss   cparasitic c=20f                              ; estimate, to both stages
XCw2   vbnr  vss   cparasitic c=20f

.ends resistor_bias
