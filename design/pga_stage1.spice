* -----------------------------------------------------------------------------
* pga_stage1.spice    fixed 26 dB capacitive-feedback stage
* -----------------------------------------------------------------------------

.subckt pga_stage1 vdd vss inp inn outp outn vcm1 vbp vbn vbpr vbnr rst

* ---------------------------------------------------------------- amplifier
Xota    vdd vss vgp vgn outp outn vcm1 vbp vbn ota tail=7 out=3 win=96u fin=8 wrep=16u ccw=25.8u

* ---------------------------------------------------------------- input capacitors, 20 Cu a side
XCip1   inp  vgp  cap_cmim w=9.945u l=9.945u
XCip2   inp  vgp  cap_cmim w=9.945u l=9.945u
XCip3   inp  vgp  cap_cmim w=9.945u l=9.945u
XCip4   inp  vgp  cap_cmim w=9.945u l=9.945u
XCip5   inp  vgp  cap_cmim w=9.945u l=9.945u
XCip6   inp  vgp  cap_cmim w=9.945u l=9.945u
XCip7   inp  vgp  cap_cmim w=9.945u l=9.945u
XCip8   inp  vgp  cap_cmim w=9.945u l=9.945u
XCip9   inp  vgp  cap_cmim w=9.945u l=9.945u
XCip10  inp  vgp  cap_cmim w=9.945u l=9.945u
XCip11  inp  vgp  cap_cmim w=9.945u l=9.945u
XCip12  inp  vgp  cap_cmim w=9.945u l=9.945u
XCip13  inp  vgp  cap_cmim w=9.945u l=9.945u
XCip14  inp  vgp  cap_cmim w=9.945u l=9.945u
XCip15  inp  vgp  cap_cmim w=9.945u l=9.945u
XCip16  inp  vgp  cap_cmim w=9.945u l=9.945u
XCip17  inp  vgp  cap_cmim w=9.945u l=9.945u
XCip18  inp  vgp  cap_cmim w=9.945u l=9.945u
XCip19  inp  vgp  cap_cmim w=9.945u l=9.945u
XCip20  inp  vgp  cap_cmim w=9.945u l=9.945u
XCin1   inn  vgn  cap_cmim w=9.945u l=9.945u
XCin2   inn  vgn  cap_cmim w=9.945u l=9.945u
XCin3   inn  vgn  cap_cmim w=9.945u l=9.945u
XCin4   inn  vgn  cap_cmim w=9.945u l=9.945u
XCin5   inn  vgn  cap_cmim w=9.945u l=9.945u
XCin6   inn  vgn  cap_cmim w=9.945u l=9.945u
XCin7   inn  vgn  cap_cmim w=9.945u l=9.945u
XCin8   inn  vgn  cap_cmim w=9.945u l=9.945u
XCin9   inn  vgn  cap_cmim w=9.945u l=9.945u
XCin10  inn  vgn  cap_cmim w=9.945u l=9.945u
XCin11  inn  vgn  cap_cmim w=9.945u l=9.945u
XCin12  inn  vgn  cap_cmim w=9.945u l=9.945u
XCin13  inn  vgn  cap_cmim w=9.945u l=9.945u
XCin14  inn  vgn  cap_cmim w=9.945u l=9.945u
XCin15  inn  vgn  cap_cmim w=9.945u l=9.945u
XCin16  inn  vgn  cap_cmim w=9.945u l=9.945u
XCin17  inn  vgn  cap_cmim w=9.945u l=9.945u
XCin18  inn  vgn  cap_cmim w=9.945u l=9.945u
XCin19  inn  vgn  cap_cmim w=9.945u l=9.945u
XCin20  inn  vgn  cap_cmim w=9.945u l=9.945u

* ---------------------------------------------------------------- feedback, Cu a side
XCfp    outn vgp  cap_cmim w=9.945u l=9.945u
XCfn    outp vgn  cap_cmim w=9.945u l=9.945u

* ---------------------------------------------------------------- DC feedback
XRfp    vgp  outn midp gatep vss feedback_resistor
XRfn    vgn  outp midn gaten vss feedback_resistor
XDp     vdd  vss  midp gatep vbpr vbnr resistor_drive
XDn     vdd  vss  midn gaten vbpr vbnr resistor_drive

* ---------------------------------------------------------------- reset
* Thick oxide, because an off thin-oxide switch would tunnel into the
* virtual ground. Off, the gate sits 0.2 V below the channel.
XMrp    vgp  rst  outn vss sg13_hv_nmos w=0.3u l=1u ng=1
XMrn    vgn  rst  outp vss sg13_hv_nmos w=0.3u l=1u ng=1

* Each pseudo-resistor's middle node joins its virtual ground, so the
* resistor leaves reset with no current. Left alone, the middle nodes sat
* 0.4 V above both ends and 19 mV apart after the supply ramp.
XMrmp   midp rst  vgp  vss sg13_hv_nmos w=0.3u l=1u ng=1
XMrmn   midn rst  vgn  vss sg13_hv_nmos w=0.3u l=1u ng=1

.ends pga_stage1
