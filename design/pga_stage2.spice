* -----------------------------------------------------------------------------
* pga_stage2.spice    14 to 26 dB stage with switched feedback bank
* -----------------------------------------------------------------------------

.subckt pga_stage2 vdd vss inp inn outp outn vcmref vbp vbn vbpr vbnr rst
+ en_0 en_1 en_2 en_3 en_4 en_5 en_6 en_7 en_8 en_9 en_10 en_11 en_12 en_13 en_14
+ enb_0 enb_1 enb_2 enb_3 enb_4 enb_5 enb_6 enb_7 enb_8 enb_9 enb_10 enb_11 enb_12 enb_13 enb_14

* ---------------------------------------------------------------- amplifier
* The OTA has a linear common-mode sense of its own (stage2_ota below),
* because the output swings 0.2 V per side, four times the range of the
* shared OTA's sense pairs.
Xota    vdd vss vgp vgn outp outn vcmref vbp vbn stage2_ota

* ---------------------------------------------------------------- input capacitors, 20 units of 100 fF a side
XCip1   inp  vgp  cap_cmim w=8.110u l=8.110u
XCip2   inp  vgp  cap_cmim w=8.110u l=8.110u
XCip3   inp  vgp  cap_cmim w=8.110u l=8.110u
XCip4   inp  vgp  cap_cmim w=8.110u l=8.110u
XCip5   inp  vgp  cap_cmim w=8.110u l=8.110u
XCip6   inp  vgp  cap_cmim w=8.110u l=8.110u
XCip7   inp  vgp  cap_cmim w=8.110u l=8.110u
XCip8   inp  vgp  cap_cmim w=8.110u l=8.110u
XCip9   inp  vgp  cap_cmim w=8.110u l=8.110u
XCip10  inp  vgp  cap_cmim w=8.110u l=8.110u
XCip11  inp  vgp  cap_cmim w=8.110u l=8.110u
XCip12  inp  vgp  cap_cmim w=8.110u l=8.110u
XCip13  inp  vgp  cap_cmim w=8.110u l=8.110u
XCip14  inp  vgp  cap_cmim w=8.110u l=8.110u
XCip15  inp  vgp  cap_cmim w=8.110u l=8.110u
XCip16  inp  vgp  cap_cmim w=8.110u l=8.110u
XCip17  inp  vgp  cap_cmim w=8.110u l=8.110u
XCip18  inp  vgp  cap_cmim w=8.110u l=8.110u
XCip19  inp  vgp  cap_cmim w=8.110u l=8.110u
XCip20  inp  vgp  cap_cmim w=8.110u l=8.110u
XCin1   inn  vgn  cap_cmim w=8.110u l=8.110u
XCin2   inn  vgn  cap_cmim w=8.110u l=8.110u
XCin3   inn  vgn  cap_cmim w=8.110u l=8.110u
XCin4   inn  vgn  cap_cmim w=8.110u l=8.110u
XCin5   inn  vgn  cap_cmim w=8.110u l=8.110u
XCin6   inn  vgn  cap_cmim w=8.110u l=8.110u
XCin7   inn  vgn  cap_cmim w=8.110u l=8.110u
XCin8   inn  vgn  cap_cmim w=8.110u l=8.110u
XCin9   inn  vgn  cap_cmim w=8.110u l=8.110u
XCin10  inn  vgn  cap_cmim w=8.110u l=8.110u
XCin11  inn  vgn  cap_cmim w=8.110u l=8.110u
XCin12  inn  vgn  cap_cmim w=8.110u l=8.110u
XCin13  inn  vgn  cap_cmim w=8.110u l=8.110u
XCin14  inn  vgn  cap_cmim w=8.110u l=8.110u
XCin15  inn  vgn  cap_cmim w=8.110u l=8.110u
XCin16  inn  vgn  cap_cmim w=8.110u l=8.110u
XCin17  inn  vgn  cap_cmim w=8.110u l=8.110u
XCin18  inn  vgn  cap_cmim w=8.110u l=8.110u
XCin19  inn  vgn  cap_cmim w=8.110u l=8.110u
XCin20  inn  vgn  cap_cmim w=8.110u l=8.110u

* ---------------------------------------------------------------- fixed feedback
XCfp    outn  vgp  cap_cmim w=8.110u l=8.110u
XCfn    outp  vgn  cap_cmim w=8.110u l=8.110u

* ---------------------------------------------------------------- feedback bank
* Increment k is Cf2(k) - Cf2(k+1) with Cf2(GC) = 400 fF / 1.0965^GC.
Xincrement0   vdd vss vgp vgn outp outn vcmref en_0  enb_0   stage2_increment side=4.790u   ; 35.20 fF
Xincrement1   vdd vss vgp vgn outp outn vcmref en_1  enb_1   stage2_increment side=4.575u   ; 32.10 fF
Xincrement2   vdd vss vgp vgn outp outn vcmref en_2  enb_2   stage2_increment side=4.365u   ; 29.28 fF
Xincrement3   vdd vss vgp vgn outp outn vcmref en_3  enb_3   stage2_increment side=4.165u   ; 26.70 fF
Xincrement4   vdd vss vgp vgn outp outn vcmref en_4  enb_4   stage2_increment side=3.975u   ; 24.35 fF
Xincrement5   vdd vss vgp vgn outp outn vcmref en_5  enb_5   stage2_increment side=3.795u   ; 22.21 fF
Xincrement6   vdd vss vgp vgn outp outn vcmref en_6  enb_6   stage2_increment side=3.620u   ; 20.25 fF
Xincrement7   vdd vss vgp vgn outp outn vcmref en_7  enb_7   stage2_increment side=3.455u   ; 18.47 fF
Xincrement8   vdd vss vgp vgn outp outn vcmref en_8  enb_8   stage2_increment side=3.300u   ; 16.85 fF
Xincrement9   vdd vss vgp vgn outp outn vcmref en_9  enb_9   stage2_increment side=3.150u   ; 15.36 fF
Xincrement10  vdd vss vgp vgn outp outn vcmref en_10 enb_10  stage2_increment side=3.005u   ; 14.01 fF
Xincrement11  vdd vss vgp vgn outp outn vcmref en_11 enb_11  stage2_increment side=2.865u   ; 12.78 fF
Xincrement12  vdd vss vgp vgn outp outn vcmref en_12 enb_12  stage2_increment side=2.735u   ; 11.65 fF
Xincrement13  vdd vss vgp vgn outp outn vcmref en_13 enb_13  stage2_increment side=2.610u   ; 10.63 fF
Xincrement14  vdd vss vgp vgn outp outn vcmref en_14 enb_14  stage2_increment side=2.490u   ;  9.69 fF

* ---------------------------------------------------------------- level-shifted DC loop
* The followers drop the 0.35 V output level by one VGS, so the hv input
* pair sits 0.1 to 0.25 V above vss with room for its tail at slow_cold.
XMlsp   vdd   outp  lsp  vss  sg13_lv_nmos w=24u  l=1u ng=8     ; weak inversion, VGS 0.21 V at slow_cold
XMlsn   vdd   outn  lsn  vss  sg13_lv_nmos w=24u  l=1u ng=8
XMlip   lsp   vbn   vss  vss  sg13_lv_nmos w=0.5u l=4u ng=1     ; IU/2
XMlin   lsn   vbn   vss  vss  sg13_lv_nmos w=0.5u l=4u ng=1

* The pseudo-resistors close the DC loop from each shifter output, so the
* virtual grounds sit at the shifter level.
XRfp    vgp  lsn  midp gatep vss feedback_resistor
XRfn    vgn  lsp  midn gaten vss feedback_resistor
XDp     vdd  vss  midp gatep vbpr vbnr stage2_drive
XDn     vdd  vss  midn gaten vbpr vbnr stage2_drive

* ---------------------------------------------------------------- reset
* Each virtual ground goes to its shifter output, not across Cf2, because at
* vcmref the hv pair would starve at slow_cold.
XMrp    vgp  rst  lsn  vss sg13_hv_nmos w=0.3u l=1u ng=1
XMrn    vgn  rst  lsp  vss sg13_hv_nmos w=0.3u l=1u ng=1
XMrmp   midp rst  vgp  vss sg13_hv_nmos w=0.3u l=1u ng=1     ; middle nodes as in stage 1
XMrmn   midn rst  vgn  vss sg13_hv_nmos w=0.3u l=1u ng=1

* ---------------------------------------------------------------- wire loads
XCwp    vgp   vss  cparasitic c=5f                              ; estimate, bank routing
XCwn    vgn   vss  cparasitic c=5f
XCwgp   gatep vss  cparasitic c=5f                              ; estimate, drive to stacks
XCwgn   gaten vss  cparasitic c=5f

.ends pga_stage2

* -----------------------------------------------------------------------------
* stage2_increment    one switched step of the feedback bank
* -----------------------------------------------------------------------------

* One plate stays on the virtual ground, and the other goes to the opposite
* output when en is high or is parked on vcmref. Every plate on a virtual
* ground is the bottom plate (MINUS), because the kit's 55 mOhm top-plate
* resistor on a TOhm node leaves the DC matrix singular in double precision.

.subckt stage2_increment vdd vss vgp vgn outp outn vcmref en enb side=2.49u

* ---------------------------------------------------------------- p side
XCbp    bp    vgp    cap_cmim w={side} l={side}
XMspn   bp    en     outn   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   ; least size, the plate side is driven
XMspp   bp    enb    outn   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrpn   bp    enb    vcmref vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrpp   bp    en     vcmref vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1

* ---------------------------------------------------------------- n side
XCbn    bn    vgn    cap_cmim w={side} l={side}
XMsnn   bn    en     outp   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   ; least size, the plate side is driven
XMsnp   bn    enb    outp   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrnn   bn    enb    vcmref vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrnp   bn    en     vcmref vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1

.ends stage2_increment

* -----------------------------------------------------------------------------
* stage2_ota    two-stage Miller OTA with resistive common-mode sense
* -----------------------------------------------------------------------------

* Stage 1's OTA with the sizes of stage 2 and another common-mode loop. Two
* sense pairs that each compare one output with vcm saturate beyond about
* 50 mV per side, so at 0.2 V per side the loop lost its gain at every peak
* and the output common mode fell by up to 0.12 V at slow_cold, driving the
* low side into its driver's triode region. A resistive average keeps the
* sense linear over the whole swing.

.subckt stage2_ota vdd vss inp inn outp outn vcm vbp vbn

* ---------------------------------------------------------------- input stage
XMtail  tail  vbp   vdd   vdd   sg13_lv_pmos w=6u   l=4u  ng=3     ; three units, VSD 0.28 V at slow_cold
XM1     xp    inp   tail  tail  sg13_hv_pmos w=48u  l=1u  ng=4     ; gm/ID 32 at 4 nA/um, VSG 0.68 V at slow_cold
XM2     xn    inn   tail  tail  sg13_hv_pmos w=48u  l=1u  ng=4
XM1r    rep   inp   tail  tail  sg13_hv_pmos w=8u   l=1u  ng=1     ; replica, a sixth of M1
XM2r    rep   inn   tail  tail  sg13_hv_pmos w=8u   l=1u  ng=1

* loads, mirrored from the replica
XMrep   frep  rep   vss   vss   sg13_lv_nmos w=2u   l=4u  ng=2
XMrepk  rep   vcas  frep  vss   sg13_lv_nmos w=1u   l=1u  ng=1     ; holds the replica at the load drain voltage
XM3     fp    rep   vss   vss   sg13_lv_nmos w=6u   l=4u  ng=6     ; three times XMrep, so M3 carries M1's share
XM4     fn    rep   vss   vss   sg13_lv_nmos w=6u   l=4u  ng=6
XM3c    fp    cmc   vss   vss   sg13_lv_nmos w=1u   l=4u  ng=1     ; common-mode trim, half of XMd1
XM4c    fn    cmc   vss   vss   sg13_lv_nmos w=1u   l=4u  ng=1
XM3k    xp    vcas  fp    vss   sg13_lv_nmos w=4u   l=1u  ng=2     ; cascode, lv NMOS gain is only 60 at L 4u
XM4k    xn    vcas  fn    vss   sg13_lv_nmos w=4u   l=1u  ng=2
XMbl1   xp    vbp   vdd   vdd   sg13_lv_pmos w=1u   l=4u  ng=1     ; bleed, IU/2
XMbl2   xn    vbp   vdd   vdd   sg13_lv_pmos w=1u   l=4u  ng=1

* cascode bias
XMcb1   vcas  vbp   vdd   vdd   sg13_lv_pmos w=2u   l=4u  ng=1
XMcb2   vcas  vcas  vss   vss   sg13_lv_nmos w=0.4u l=12u ng=1     ; strong inversion, loads at 0.11 V at slow_cold

* ---------------------------------------------------------------- output stage
XM5     outp  vbp   vdd   vdd   sg13_lv_pmos w=4u   l=4u  ng=2     ; two units
XM6     outp  xp    vss   vss   sg13_lv_nmos w=1u   l=8u  ng=1     ; VDSsat 0.13 V at slow_cold, gate 0.38 V leaves the cascode room
XM7     outn  vbp   vdd   vdd   sg13_lv_pmos w=4u   l=4u  ng=2
XM8     outn  xn    vss   vss   sg13_lv_nmos w=1u   l=8u  ng=1

* Miller capacitors, 900 fF
XCcp    xp    outp  cap_cmim w=24.43u l=24.43u
XCcn    xn    outn  cap_cmim w=24.43u l=24.43u

* ---------------------------------------------------------------- common-mode feedback
* Each side is 2 MOhm of rhigh, so at 0.2 V the average draws 100 nA, a third
* of the output bias at slow_cold. No DC flows while the outputs are balanced.
XRsp1   outp  sp    vss   rhigh w=0.5u l=368u
XRsp2   sp    cms   vss   rhigh w=0.5u l=368u
XRsn1   outn  sn    vss   rhigh w=0.5u l=368u
XRsn2   sn    cms   vss   rhigh w=0.5u l=368u

* The sense pair runs at gm/ID 15 rather than 25, which halves the loop gain.
* At gm/ID 25 the loop crossed at 245 kHz for GC = 0, where the lag of the
* divider and the cmc mirror left 47 deg at fast_hot.
XMta    ta    vbp   vdd   vdd   sg13_lv_pmos w=4u   l=4u  ng=2     ; two units
XMa1    cmc   cms   ta    ta    sg13_lv_pmos w=1u   l=4u  ng=1     ; gm/ID 15 at 190 nA/um, VSG 0.52 V at slow_cold
XMa2    cmr   vcm   ta    ta    sg13_lv_pmos w=1u   l=4u  ng=1
XMd1    cmc   cmc   vss   vss   sg13_lv_nmos w=2u   l=4u  ng=2
XMd2    cmr   cmr   vss   vss   sg13_lv_nmos w=2u   l=4u  ng=2

.ends stage2_ota

* -----------------------------------------------------------------------------
* stage2_drive    gate drive of stage 2's feedback pseudo-resistors
* -----------------------------------------------------------------------------

* resistor_drive with a replica of half the width. At fast_hot each side of
* a stack leaks about 10 fA into the substrate at 0.33 V, as much as the
* channel current that stage 1's drive gives at 10 mV. Stage 2's stacks
* therefore carry twice that current, so the leakage stays a minor share.

.subckt stage2_drive vdd vss mid gate vbpr vbnr

XMsr   r     vbpr  vdd   vdd   sg13_hv_pmos w=1u   l=4u  ng=2     ; two units
XMsg   gate  vbpr  vdd   vdd   sg13_hv_pmos w=0.5u l=4u  ng=1     ; one unit
XMf1   vss   mid   r     r     sg13_hv_pmos w=10u  l=1u  ng=2     ; thick gate on mid, VSG 0.4 to 0.6 V
XMf2   copy  copy  r     r     sg13_hv_pmos w=10u  l=1u  ng=2
XMrep  gate  gate  copy  vss   sg13_hv_nmos w=100u l=0.5u ng=10   ; W/L 200, half that of resistor_drive
XMk    copy  vbnr  vss   vss   sg13_hv_nmos w=1u   l=4u  ng=2     ; two units

.ends stage2_drive
