follower gate bias level, output level, 1 kHz gain and lower -3 dB frequency from the microphone

* -----------------------------------------------------------------------------
* follower.sp    gate pseudo-resistor corner on the bench microphone
* -----------------------------------------------------------------------------

* GC = 15, RC = 0, TM = 0, ASEL = 0, no tone in the transient sense
.param gcode = 15
.param rcode = 0
.param tmode = 0
.param asel = 0
.param tinj_amp = 0
.param tburst = 0
.param amp = 0

* The fixture's acoustic sources are 1 V each in anti-phase, 2 V differential.
.include benches/chip.inc

.control
* ---------------------------------------------------------------- levels
op
let gate_dc_mv = v(micp) * 1000
let fol_dc_mv  = v(x1.folp) * 1000
echo "gate_dc_mv = $&gate_dc_mv"
echo "fol_dc_mv = $&fol_dc_mv"

* ---------------------------------------------------------------- 1 kHz gain
ac lin 1 1k 1k
let fol_gain = mag(v(x1.folp) - v(x1.foln)) / 2
echo "fol_gain = $&fol_gain"
set passband = $&fol_gain

* ---------------------------------------------------------------- lower corner
* The corner is the lowest swept frequency with the gain at or above the 1 kHz
* gain less 3 dB. A corner below the sweep (slow_cold, where gmin sets the
* pseudo-resistors) reads as 1 mHz, and a response that never gets there
* reads as 1e30 Hz.
ac dec 50 1m 100k
let gain      = mag(v(x1.folp) - v(x1.foln)) / 2
let above     = gain ge $passband / sqrt(2)
let f_bias_hz = vecmin(real(frequency) + 1e30 * (1 - above))
echo "f_bias_hz = $&f_bias_hz"
.endc
.end
