PGA gain from the follower gates and PGA output offset at GC = 0 and GC = 15

* -----------------------------------------------------------------------------
* threshold_chain.sp    chain gain and output offset for the threshold
* -----------------------------------------------------------------------------

.param gcode = 0
.param rcode = 0
.param tmode = 0
.param asel = 0
.param tinj_amp = 0
.param tburst = 0
.param amp = 0

.include benches/chip.inc

.control
foreach code 0 15
  alterparam gcode = $code
  reset
  op
  let offset_mv = (v(x1.outp) - v(x1.outn)) * 1000
  echo "offset_mv_gc$code = $&offset_mv"
  ac lin 1 1k 1k
  let gain = mag((v(x1.outp) - v(x1.outn)) / (v(micp) - v(micn)))
  echo "gain_gc$code = $&gain"
end
.endc
.end
