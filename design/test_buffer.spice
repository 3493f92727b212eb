* -----------------------------------------------------------------------------
* test_buffer.spice    ATEST unity-gain buffer, off outside test mode
* -----------------------------------------------------------------------------

.subckt test_buffer vdd vss in out tm tmb vbp vbn
Xcore    vdd vss in out out tm tmb vbp vbn test_buffer_core
.ends test_buffer

* The feedback input is a port of its own, so that the stability testbench can
* break the loop there.
.subckt test_buffer_core vdd vss in fb out tm tmb vbp vbn

* ---------------------------------------------------------------- bias gating
* With tm low the local PMOS bias line is pulled to vdd and the second-stage
* gate to vss, so every current source and the output stage are off.
XMbp_on  vbp    tmb    bp     vdd   sg13_lv_pmos w=0.5u  l=0.5u ng=1
XMbp_off bp     tm     vdd    vdd   sg13_lv_pmos w=0.5u  l=0.5u ng=1
XMg_off  n1     tmb    vss    vss   sg13_lv_nmos w=0.5u  l=0.5u ng=1

* ---------------------------------------------------------------- input stage
XMt      tail   bp     vdd    vdd   sg13_lv_pmos w=4u    l=4u   ng=2    ; two units, 0.5 uA
XM1      n1     in     tail   tail  sg13_lv_pmos w=8u    l=2u   ng=2    ; gm/ID 22, 31 nA/um
XM2      n0     fb     tail   tail  sg13_lv_pmos w=8u    l=2u   ng=2
XM3      n0     n0     vss    vss   sg13_lv_nmos w=2u    l=4u   ng=1
XM4      n1     n0     vss    vss   sg13_lv_nmos w=2u    l=4u   ng=1

* ---------------------------------------------------------------- output stage
XMo      out    n1     vss    vss   sg13_lv_nmos w=8u    l=1u   ng=2    ; gm/ID 13 at 4 uA
XMs      out    bp     vdd    vdd   sg13_lv_pmos w=32u   l=4u   ng=16   ; sixteen units, 4 uA
XCc      n1     cz     cap_cmim w=40u l=40u                       ; 2.4 pF Miller
XRz      cz     out    vss    rppd w=1u l=70u                    ; 18 kOhm, moves the zero to the left half-plane

.ends test_buffer_core
