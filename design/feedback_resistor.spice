* -----------------------------------------------------------------------------
* feedback_resistor.spice    balanced gate-biased thick-oxide pseudo-resistor
* -----------------------------------------------------------------------------

.subckt feedback_resistor a b mid gate vss

* Two hv NMOS stacks meet at mid with their sources, so the current is set by
* the stack whose source is mid and stays near its saturation current either
* way. The gate rides one replica VGS above mid (resistor_drive).
* Each side is eight 0.3u by 10u devices in series, 1/267 of a square, for
* about 1 TOhm against a 200 square replica.

* ---------------------------------------------------------------- side a
XMa1  a    gate  ma1   vss  sg13_hv_nmos w=0.3u l=10u ng=1
XMa2  ma1  gate  ma2   vss  sg13_hv_nmos w=0.3u l=10u ng=1
XMa3  ma2  gate  ma3   vss  sg13_hv_nmos w=0.3u l=10u ng=1
XMa4  ma3  gate  ma4   vss  sg13_hv_nmos w=0.3u l=10u ng=1
XMa5  ma4  gate  ma5   vss  sg13_hv_nmos w=0.3u l=10u ng=1
XMa6  ma5  gate  ma6   vss  sg13_hv_nmos w=0.3u l=10u ng=1
XMa7  ma6  gate  ma7   vss  sg13_hv_nmos w=0.3u l=10u ng=1
XMa8  ma7  gate  mid   vss  sg13_hv_nmos w=0.3u l=10u ng=1

* ---------------------------------------------------------------- side b
XMb1  b    gate  mb1   vss  sg13_hv_nmos w=0.3u l=10u ng=1
XMb2  mb1  gate  mb2   vss  sg13_hv_nmos w=0.3u l=10u ng=1
XMb3  mb2  gate  mb3   vss  sg13_hv_nmos w=0.3u l=10u ng=1
XMb4  mb3  gate  mb4   vss  sg13_hv_nmos w=0.3u l=10u ng=1
XMb5  mb4  gate  mb5   vss  sg13_hv_nmos w=0.3u l=10u ng=1
XMb6  mb5  gate  mb6   vss  sg13_hv_nmos w=0.3u l=10u ng=1
XMb7  mb6  gate  mb7   vss  sg13_hv_nmos w=0.3u l=10u ng=1
XMb8  mb7  gate  mid   vss  sg13_hv_nmos w=0.3u l=10u ng=1

.ends feedback_resistor
