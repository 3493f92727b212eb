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
* Increment k is Cf2(k) - Cf2(k+1) with Cf2(GC) = 400 fF / 1.0965^GC. One
* plate stays on the virtual ground, and the other goes to the output when
* en_k is high or is parked on vcmref. Every plate on a virtual ground is the
* bottom plate (MINUS), because the kit's 55 mOhm top-plate resistor on a TOhm
* node leaves the DC matrix singular in double precision.
* increment 0, 35.20 fF
XCbp0   bp0 vgp cap_cmim w=4.790u l=4.790u
XMsp0n  bp0   en_0   outn  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsp0p  bp0   enb_0  outn  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrp0n  bp0   enb_0  vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrp0p  bp0   en_0   vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XCbn0   bn0 vgn cap_cmim w=4.790u l=4.790u
XMsn0n  bn0   en_0   outp  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsn0p  bn0   enb_0  outp  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrn0n  bn0   enb_0  vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrn0p  bn0   en_0   vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* increment 1, 32.10 fF
XCbp1   bp1 vgp cap_cmim w=4.575u l=4.575u
XMsp1n  bp1   en_1   outn  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsp1p  bp1   enb_1  outn  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrp1n  bp1   enb_1  vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrp1p  bp1   en_1   vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XCbn1   bn1 vgn cap_cmim w=4.575u l=4.575u
XMsn1n  bn1   en_1   outp  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsn1p  bn1   enb_1  outp  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrn1n  bn1   enb_1  vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrn1p  bn1   en_1   vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* increment 2, 29.28 fF
XCbp2   bp2 vgp cap_cmim w=4.365u l=4.365u
XMsp2n  bp2   en_2   outn  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsp2p  bp2   enb_2  outn  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrp2n  bp2   enb_2  vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrp2p  bp2   en_2   vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XCbn2   bn2 vgn cap_cmim w=4.365u l=4.365u
XMsn2n  bn2   en_2   outp  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsn2p  bn2   enb_2  outp  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrn2n  bn2   enb_2  vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrn2p  bn2   en_2   vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* increment 3, 26.70 fF
XCbp3   bp3 vgp cap_cmim w=4.165u l=4.165u
XMsp3n  bp3   en_3   outn  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsp3p  bp3   enb_3  outn  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrp3n  bp3   enb_3  vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrp3p  bp3   en_3   vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XCbn3   bn3 vgn cap_cmim w=4.165u l=4.165u
XMsn3n  bn3   en_3   outp  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsn3p  bn3   enb_3  outp  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrn3n  bn3   enb_3  vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrn3p  bn3   en_3   vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* increment 4, 24.35 fF
XCbp4   bp4 vgp cap_cmim w=3.975u l=3.975u
XMsp4n  bp4   en_4   outn  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsp4p  bp4   enb_4  outn  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrp4n  bp4   enb_4  vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrp4p  bp4   en_4   vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XCbn4   bn4 vgn cap_cmim w=3.975u l=3.975u
XMsn4n  bn4   en_4   outp  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsn4p  bn4   enb_4  outp  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrn4n  bn4   enb_4  vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrn4p  bn4   en_4   vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* increment 5, 22.21 fF
XCbp5   bp5 vgp cap_cmim w=3.795u l=3.795u
XMsp5n  bp5   en_5   outn  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsp5p  bp5   enb_5  outn  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrp5n  bp5   enb_5  vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrp5p  bp5   en_5   vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XCbn5   bn5 vgn cap_cmim w=3.795u l=3.795u
XMsn5n  bn5   en_5   outp  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsn5p  bn5   enb_5  outp  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrn5n  bn5   enb_5  vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrn5p  bn5   en_5   vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* increment 6, 20.25 fF
XCbp6   bp6 vgp cap_cmim w=3.620u l=3.620u
XMsp6n  bp6   en_6   outn  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsp6p  bp6   enb_6  outn  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrp6n  bp6   enb_6  vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrp6p  bp6   en_6   vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XCbn6   bn6 vgn cap_cmim w=3.620u l=3.620u
XMsn6n  bn6   en_6   outp  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsn6p  bn6   enb_6  outp  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrn6n  bn6   enb_6  vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrn6p  bn6   en_6   vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* increment 7, 18.47 fF
XCbp7   bp7 vgp cap_cmim w=3.455u l=3.455u
XMsp7n  bp7   en_7   outn  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsp7p  bp7   enb_7  outn  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrp7n  bp7   enb_7  vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrp7p  bp7   en_7   vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XCbn7   bn7 vgn cap_cmim w=3.455u l=3.455u
XMsn7n  bn7   en_7   outp  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsn7p  bn7   enb_7  outp  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrn7n  bn7   enb_7  vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrn7p  bn7   en_7   vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* increment 8, 16.85 fF
XCbp8   bp8 vgp cap_cmim w=3.300u l=3.300u
XMsp8n  bp8   en_8   outn  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsp8p  bp8   enb_8  outn  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrp8n  bp8   enb_8  vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrp8p  bp8   en_8   vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XCbn8   bn8 vgn cap_cmim w=3.300u l=3.300u
XMsn8n  bn8   en_8   outp  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsn8p  bn8   enb_8  outp  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrn8n  bn8   enb_8  vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrn8p  bn8   en_8   vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* increment 9, 15.36 fF
XCbp9   bp9 vgp cap_cmim w=3.150u l=3.150u
XMsp9n  bp9   en_9   outn  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsp9p  bp9   enb_9  outn  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrp9n  bp9   enb_9  vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrp9p  bp9   en_9   vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XCbn9   bn9 vgn cap_cmim w=3.150u l=3.150u
XMsn9n  bn9   en_9   outp  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsn9p  bn9   enb_9  outp  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrn9n  bn9   enb_9  vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrn9p  bn9   en_9   vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* increment 10, 14.01 fF
XCbp10  bp10 vgp cap_cmim w=3.005u l=3.005u
XMsp10n  bp10  en_10  outn  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsp10p  bp10  enb_10 outn  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrp10n  bp10  enb_10 vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrp10p  bp10  en_10  vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XCbn10  bn10 vgn cap_cmim w=3.005u l=3.005u
XMsn10n  bn10  en_10  outp  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsn10p  bn10  enb_10 outp  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrn10n  bn10  enb_10 vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrn10p  bn10  en_10  vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* increment 11, 12.78 fF
XCbp11  bp11 vgp cap_cmim w=2.865u l=2.865u
XMsp11n  bp11  en_11  outn  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsp11p  bp11  enb_11 outn  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrp11n  bp11  enb_11 vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrp11p  bp11  en_11  vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XCbn11  bn11 vgn cap_cmim w=2.865u l=2.865u
XMsn11n  bn11  en_11  outp  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsn11p  bn11  enb_11 outp  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrn11n  bn11  enb_11 vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrn11p  bn11  en_11  vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* increment 12, 11.65 fF
XCbp12  bp12 vgp cap_cmim w=2.735u l=2.735u
XMsp12n  bp12  en_12  outn  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsp12p  bp12  enb_12 outn  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrp12n  bp12  enb_12 vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrp12p  bp12  en_12  vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XCbn12  bn12 vgn cap_cmim w=2.735u l=2.735u
XMsn12n  bn12  en_12  outp  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsn12p  bn12  enb_12 outp  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrn12n  bn12  enb_12 vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrn12p  bn12  en_12  vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* increment 13, 10.63 fF
XCbp13  bp13 vgp cap_cmim w=2.610u l=2.610u
XMsp13n  bp13  en_13  outn  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsp13p  bp13  enb_13 outn  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrp13n  bp13  enb_13 vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrp13p  bp13  en_13  vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XCbn13  bn13 vgn cap_cmim w=2.610u l=2.610u
XMsn13n  bn13  en_13  outp  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsn13p  bn13  enb_13 outp  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrn13n  bn13  enb_13 vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrn13p  bn13  en_13  vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* increment 14, 9.69 fF
XCbp14  bp14 vgp cap_cmim w=2.490u l=2.490u
XMsp14n  bp14  en_14  outn  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsp14p  bp14  enb_14 outn  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrp14n  bp14  enb_14 vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrp14p  bp14  en_14  vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XCbn14  bn14 vgn cap_cmim w=2.490u l=2.490u
XMsn14n  bn14  en_14  outp  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsn14p  bn14  enb_14 outp  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrn14n  bn14  enb_14 vcmref vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrn14p  bn14  en_14  vcmref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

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

XMta    ta    vbp   vdd   vdd   sg13_lv_pmos w=4u   l=4u  ng=2     ; two units
XMa1    cmc   cms   ta    ta    sg13_lv_pmos w=4u   l=4u  ng=2     ; gm/ID 25 at 47 nA/um, VSG 0.45 V at slow_cold
XMa2    cmr   vcm   ta    ta    sg13_lv_pmos w=4u   l=4u  ng=2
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
