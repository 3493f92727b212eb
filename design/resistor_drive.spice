* -----------------------------------------------------------------------------
* resistor_drive.spice    gate drive of one feedback pseudo-resistor
* -----------------------------------------------------------------------------

* Puts gate one replica VGS above mid without loading mid. Follower Mf1
* lifts mid by one VSG, diode Mf2 at the same current takes it back down to
* copy, and the replica stands on copy. Units: two into r, one into gate,
* two out of copy, so Mf1 and Mf2 carry one each.

.subckt resistor_drive vdd vss mid gate vbpr vbnr

XMsr   r     vbpr  vdd   vdd   sg13_hv_pmos w=1u   l=4u  ng=2   ; two units
XMsg   gate  vbpr  vdd   vdd   sg13_hv_pmos w=0.5u l=4u  ng=1   ; one unit
XMf1   vss   mid   r     r     sg13_hv_pmos w=10u  l=1u  ng=2   ; thick gate on mid, VSG 0.4 to 0.6 V
XMf2   copy  copy  r     r     sg13_hv_pmos w=10u  l=1u  ng=2
XMrep  gate  gate  copy  vss   sg13_hv_nmos w=200u l=0.5u ng=20 ; 200 squares, weak inversion
XMk    copy  vbnr  vss   vss   sg13_hv_nmos w=1u   l=4u  ng=2   ; two units

.ends resistor_drive
