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

* ---------------------------------------------------------------- resistance probes
* A copy of each feedback pseudo-resistor takes its gate and mid level from the
* chain and carries 10 mV, so its resistance is that of the device in place.
.subckt probe_resistor gate mid
Ea   a  0  mid 0 1
Va   a  ap 0.005
Eb   b  0  mid 0 1
Vb   bp b  0.005
XR   ap bp m2 gate 0 feedback_resistor
.ends probe_resistor
Xp1p x1.xstage1.gatep x1.xstage1.midp probe_resistor
Xp1n x1.xstage1.gaten x1.xstage1.midn probe_resistor
Xp2p x1.xstage2.gatep x1.xstage2.midp probe_resistor
Xp2n x1.xstage2.gaten x1.xstage2.midn probe_resistor

* ---------------------------------------------------------------- plate probes
* A test current into each plate node, zero until the last analysis
Iplp 0 x1.xtest.plate_p dc 0 ac 0
Ipln 0 x1.xtest.plate_n dc 0 ac 0

.control
* ---------------------------------------------------------------- levels
op
let gate_dc_mv = v(micp) * 1000
let fol_dc_mv  = v(x1.folp) * 1000
echo "gate_dc_mv = $&gate_dc_mv"
echo "fol_dc_mv = $&fol_dc_mv"
let vg1p_mv = v(x1.xstage1.vgp) * 1000
let vg1n_mv = v(x1.xstage1.vgn) * 1000
let vg2p_mv = v(x1.xstage2.vgp) * 1000
let vg2n_mv = v(x1.xstage2.vgn) * 1000
let out_offset_mv = (v(x1.outp) - v(x1.outn)) * 1000
echo "vg1p_mv = $&vg1p_mv"
echo "vg1n_mv = $&vg1n_mv"
echo "vg2p_mv = $&vg2p_mv"
echo "vg2n_mv = $&vg2n_mv"
echo "out_offset_mv = $&out_offset_mv"
let r1p_tohm = abs(0.01 / i(v.xp1p.va)) / 1e12
let r1n_tohm = abs(0.01 / i(v.xp1n.va)) / 1e12
let r2p_tohm = abs(0.01 / i(v.xp2p.va)) / 1e12
let r2n_tohm = abs(0.01 / i(v.xp2n.va)) / 1e12
echo "r1p_tohm = $&r1p_tohm"
echo "r1n_tohm = $&r1n_tohm"
echo "r2p_tohm = $&r2p_tohm"
echo "r2n_tohm = $&r2n_tohm"
let r_min_tohm = min(min(r1p_tohm, r1n_tohm), min(r2p_tohm, r2n_tohm))
let r_max_tohm = max(max(r1p_tohm, r1n_tohm), max(r2p_tohm, r2n_tohm))
echo "r_min_tohm = $&r_min_tohm"
echo "r_max_tohm = $&r_max_tohm"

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

* ---------------------------------------------------------------- plate conductance
* In place at 1 uHz, so the stack and junction leakage count, and the 2.3 pF
* adds only 1e-17 S, all of it imaginary.
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @iplp[acmag] = 1
ac lin 1 1u 1u
let plate_p_ps = real(1 / v(x1.xtest.plate_p)) * 1e12
echo "plate_p_ps = $&plate_p_ps"
set plate_p = $&plate_p_ps
alter @iplp[acmag] = 0
alter @ipln[acmag] = 1
ac lin 1 1u 1u
let plate_n_ps = real(1 / v(x1.xtest.plate_n)) * 1e12
echo "plate_n_ps = $&plate_n_ps"
let plate_min_ps = min($plate_p, plate_n_ps)
let plate_max_ps = max($plate_p, plate_n_ps)
echo "plate_min_ps = $&plate_min_ps"
echo "plate_max_ps = $&plate_max_ps"
.endc
.end
