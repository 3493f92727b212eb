follower gate bias level, output level, 1 kHz gain and lower -3 dB frequency from the microphone

* -----------------------------------------------------------------------------
* follower.sp    gate pseudo-resistor corner on the bench microphone
* -----------------------------------------------------------------------------

.include design/nutwake.spice

* ---------------------------------------------------------------- supplies
Vdd     vdd    0  {vdd}
Vref    vref   0  {vref}

* ---------------------------------------------------------------- microphone
* Anti-phase halves of a 1 V differential acoustic source.
Vsp     src_p  0  dc 0 ac 0.5
Vsn     src_n  0  dc 0 ac 0.5 180
Cmicp   src_p  micp  0.8p
Cmicn   src_n  micn  0.8p
Cpp     micp   0     0.2p
Cpn     micn   0     0.2p

* ---------------------------------------------------------------- pins
* GC = 15, RC = 0, TM = 0, ASEL = 0
Vgc0    gc_0   0  {vdd}
Vgc1    gc_1   0  {vdd}
Vgc2    gc_2   0  {vdd}
Vgc3    gc_3   0  {vdd}
Vrc0    rc_0   0  0
Vrc1    rc_1   0  0
Vrc2    rc_2   0  0
Vrc3    rc_3   0  0
Vtm     tm     0  0
Vtinj   tinj   0  0.3
Vas0    asel_0 0  0
Vas1    asel_1 0  0
Vclk    clk    0  0
Vrstn   rstn   0  0

* ---------------------------------------------------------------- device under test
X1      vdd 0 vref micp micn gc_0 gc_1 gc_2 gc_3 rc_0 rc_1 rc_2 rc_3
+       wup tm tinj asel_0 asel_1 atest clk rstn sdo done notrip nutwake

* ---------------------------------------------------------------- pin loads
Cwup    wup    0  2p
Catest  atest  0  20p
Ratest  atest  0  1meg

* The gate corner rests on the pseudo-resistors, so gmin must stay below them.
.option gmin=1e-15

.control
* ---------------------------------------------------------------- levels
op
let gate_dc_mv = v(micp) * 1000
let fol_dc_mv  = v(x1.folp) * 1000
echo "gate_dc_mv = $&gate_dc_mv"
echo "fol_dc_mv = $&fol_dc_mv"

* ---------------------------------------------------------------- 1 kHz gain
ac lin 1 1k 1k
let fol_gain = mag(v(x1.folp) - v(x1.foln))
echo "fol_gain = $&fol_gain"
set passband = $&fol_gain

* ---------------------------------------------------------------- lower corner
* The corner is the lowest swept frequency with the gain at or above the 1 kHz
* gain less 3 dB. A corner below the sweep (slow_cold, where gmin sets the
* pseudo-resistors) reads as 1 mHz, and a response that never gets there
* reads as 1e30 Hz.
ac dec 50 1m 100k
let gain      = mag(v(x1.folp) - v(x1.foln))
let above     = gain ge $passband / sqrt(2)
let f_bias_hz = vecmin(real(frequency) + 1e30 * (1 - above))
echo "f_bias_hz = $&f_bias_hz"
.endc
.end
