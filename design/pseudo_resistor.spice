* -----------------------------------------------------------------------------
* pseudo_resistor.spice    anti-parallel diode-connected hv PMOS pair
* -----------------------------------------------------------------------------

.subckt pseudo_resistor a b w=0.3u l=60u

* All of the pair's capacitance lies between a and b, 72 fF at the default
* size. A feedback placement should pass a shorter l, since l=15u still gives
* 0.27 TOhm at fast_hot with 18 fF.

* diode pair, wells on the sources
XM1  b  b  a  a  sg13_hv_pmos w={w} l={l} ng=1      ; 0.98 TOhm at zero bias at fast_hot
XM2  a  a  b  b  sg13_hv_pmos w={w} l={l} ng=1

.ends pseudo_resistor
