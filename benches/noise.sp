noise referred to the follower gates over 20 Hz to 10 kHz at GC = 15, estimated from .noise

* -----------------------------------------------------------------------------
* noise.sp    input-referred noise of the chain
* -----------------------------------------------------------------------------

.param gcode = 15
.param rcode = 0
.param tmode = 0
.param asel = 0
.param tinj_amp = 0
.param tburst = 0
.param amp = 0

.include benches/chip.inc

* KLU gives wrong .noise results, so the sparse solver is selected.
.option sparse

.control
* ---------------------------------------------------------------- gate to output gain
ac dec 20 20 10k
let gate_gain = mag((v(x1.outp) - v(x1.outn)) / (v(micp) - v(micn)))


* ---------------------------------------------------------------- output noise
noise v(x1.outp, x1.outn) Vsp dec 20 20 10k
setplot noise1
let vin_density = onoise_spectrum / ac1.gate_gain
let vin_power = integ(vin_density^2)
let vn_uvrms = sqrt(vin_power[length(vin_power) - 1]) * 1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
