* -----------------------------------------------------------------------------
* bias.spice    constant-gm reference with rppd and start-up
* -----------------------------------------------------------------------------

.subckt bias vdd vss vbp vbn

* ---------------------------------------------------------------- core
XM1   vbn   vbn   vss   vss   sg13_lv_nmos w=1u    l=4u   ng=1    ; unit, gm/ID 18, 250 nA/um
XM2   vbp   vbn   src   vss   sg13_lv_nmos w=4u    l=4u   ng=4    ; four units, gm/ID 23
XM3   vbp   vbp   vdd   vdd   sg13_lv_pmos w=2u    l=4u   ng=1    ; unit, gm/ID 15, 125 nA/um
XM4   vbn   vbp   vdd   vdd   sg13_lv_pmos w=2u    l=4u   ng=1    ; unit

* degeneration, 1040 squares in four segments
XR1   src   r1    vss   rppd  w=0.5u  l=130u
XR2   r1    r2    vss   rppd  w=0.5u  l=130u
XR3   r2    r3    vss   rppd  w=0.5u  l=130u
XR4   r3    vss   vss   rppd  w=0.5u  l=130u

* ---------------------------------------------------------------- start-up
* The pull-up is two long 0.15u devices in series, so the start-up draws only
* 35 nA at tt once the core runs. XM7 then holds st near 8 mV and XM8 is off.
XM5   st    vss   pull  vdd   sg13_lv_pmos w=0.15u l=80u  ng=1
XM6   pull  vss   vdd   vdd   sg13_lv_pmos w=0.15u l=80u  ng=1
XM7   st    vbn   vss   vss   sg13_lv_nmos w=1u    l=4u   ng=1    ; unit, sinks IU against the pull-up
XM8   vbp   st    vss   vss   sg13_lv_nmos w=0.5u  l=1u   ng=1    ; injector

.ends bias
