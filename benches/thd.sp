PGA THD at 800 mVpp differential output, 1 kHz, GC = 15, from a transient and ngspice's fourier

* -----------------------------------------------------------------------------
* thd.sp    PGA distortion at full output swing
* -----------------------------------------------------------------------------

.param gcode = 15
.param rcode = 15
.param tmode = 0
.param asel = 0
.param tinj_amp = 0
.param tburst = 0
.param amp = 1m

.include benches/chip.inc

.control
* ---------------------------------------------------------------- source level
* The acoustic amplitude is set from the 1 kHz gain, so that the differential
* output is 0.4 V peak.
ac lin 1 1k 1k
let ratio = mag(v(x1.outp) - v(x1.outn))
let amp_src = 0.4 / ratio
alterparam amp = $&amp_src
reset

* ---------------------------------------------------------------- transient
* Six periods, of which the last four are analysed after the start settles.
save v(x1.outp) v(x1.outn)
tran 1u 6m 0 2u
linearize
let vout = v(x1.outp) - v(x1.outn)
meas tran vmax max vout from=2m to=6m
meas tran vmin min vout from=2m to=6m
let out_vpp = vmax - vmin
echo "out_vpp = $&out_vpp"

* fourier analyses the last whole period and reports THD in percent over
* nine harmonics
fourier 1k vout
let thd_dbc = 20 * log10(thd11 / 100)
echo "thd_dbc = $&thd_dbc"
.endc
.end
