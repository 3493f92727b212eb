* -----------------------------------------------------------------------------
* pga_stage1.spice    fixed 26 dB capacitive-feedback stage
* -----------------------------------------------------------------------------

.subckt pga_stage1 vdd vss inp inn outp outn vcm1 vbp vbn

* ---------------------------------------------------------------- amplifier
Xota    vdd vss vgp vgn outp outn vcm1 vbp vbn ota tail=7 out=3 win=96u fin=8 wrep=16u ccw=25.8u

* ---------------------------------------------------------------- input capacitors, 20 Cu a side
XCip1   inp  vgp  cap_cmim w=9.947u l=9.947u
XCip2   inp  vgp  cap_cmim w=9.947u l=9.947u
XCip3   inp  vgp  cap_cmim w=9.947u l=9.947u
XCip4   inp  vgp  cap_cmim w=9.947u l=9.947u
XCip5   inp  vgp  cap_cmim w=9.947u l=9.947u
XCip6   inp  vgp  cap_cmim w=9.947u l=9.947u
XCip7   inp  vgp  cap_cmim w=9.947u l=9.947u
XCip8   inp  vgp  cap_cmim w=9.947u l=9.947u
XCip9   inp  vgp  cap_cmim w=9.947u l=9.947u
XCip10  inp  vgp  cap_cmim w=9.947u l=9.947u
XCip11  inp  vgp  cap_cmim w=9.947u l=9.947u
XCip12  inp  vgp  cap_cmim w=9.947u l=9.947u
XCip13  inp  vgp  cap_cmim w=9.947u l=9.947u
XCip14  inp  vgp  cap_cmim w=9.947u l=9.947u
XCip15  inp  vgp  cap_cmim w=9.947u l=9.947u
XCip16  inp  vgp  cap_cmim w=9.947u l=9.947u
XCip17  inp  vgp  cap_cmim w=9.947u l=9.947u
XCip18  inp  vgp  cap_cmim w=9.947u l=9.947u
XCip19  inp  vgp  cap_cmim w=9.947u l=9.947u
XCip20  inp  vgp  cap_cmim w=9.947u l=9.947u
XCin1   inn  vgn  cap_cmim w=9.947u l=9.947u
XCin2   inn  vgn  cap_cmim w=9.947u l=9.947u
XCin3   inn  vgn  cap_cmim w=9.947u l=9.947u
XCin4   inn  vgn  cap_cmim w=9.947u l=9.947u
XCin5   inn  vgn  cap_cmim w=9.947u l=9.947u
XCin6   inn  vgn  cap_cmim w=9.947u l=9.947u
XCin7   inn  vgn  cap_cmim w=9.947u l=9.947u
XCin8   inn  vgn  cap_cmim w=9.947u l=9.947u
XCin9   inn  vgn  cap_cmim w=9.947u l=9.947u
XCin10  inn  vgn  cap_cmim w=9.947u l=9.947u
XCin11  inn  vgn  cap_cmim w=9.947u l=9.947u
XCin12  inn  vgn  cap_cmim w=9.947u l=9.947u
XCin13  inn  vgn  cap_cmim w=9.947u l=9.947u
XCin14  inn  vgn  cap_cmim w=9.947u l=9.947u
XCin15  inn  vgn  cap_cmim w=9.947u l=9.947u
XCin16  inn  vgn  cap_cmim w=9.947u l=9.947u
XCin17  inn  vgn  cap_cmim w=9.947u l=9.947u
XCin18  inn  vgn  cap_cmim w=9.947u l=9.947u
XCin19  inn  vgn  cap_cmim w=9.947u l=9.947u
XCin20  inn  vgn  cap_cmim w=9.947u l=9.947u

* ---------------------------------------------------------------- feedback, Cu a side
XCfp    outn vgp  cap_cmim w=9.947u l=9.947u
XCfn    outp vgn  cap_cmim w=9.947u l=9.947u

* A chain of four short pseudo-resistors is used instead of one long device,
* because the series connection divides its capacitance by 16 (1.3 fF in
* parallel with Cf) while keeping about 260 GOhm at fast_hot.
XRfp1   vgp  rp1  pseudo_resistor l=4u
XRfp2   rp1  rp2  pseudo_resistor l=4u
XRfp3   rp2  rp3  pseudo_resistor l=4u
XRfp4   rp3  outn pseudo_resistor l=4u
XRfn1   vgn  rn1  pseudo_resistor l=4u
XRfn2   rn1  rn2  pseudo_resistor l=4u
XRfn3   rn2  rn3  pseudo_resistor l=4u
XRfn4   rn3  outp pseudo_resistor l=4u

* ---------------------------------------------------------------- wire loads
XCwp    vgp  vss  cparasitic c=5f                              ; estimate, array routing
XCwn    vgn  vss  cparasitic c=5f

.ends pga_stage1
