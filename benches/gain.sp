PGA gain from the follower outputs at 1 kHz for every gain code, and the -3 dB corners at GC = 15

* -----------------------------------------------------------------------------
* gain.sp    PGA gain error and bandwidth from the bench microphone
* -----------------------------------------------------------------------------

.param gcode = 15
.param rcode = 0
.param tmode = 0
.param asel = 0
.param tinj_amp = 0
.param tburst = 0
.param amp = 0

.include benches/chip.inc

* Stage 2's OTA starts near its slow_cold levels. Without them GC = 2 and 7
* at slow_cold failed gmin and source stepping. They stay out of chip.inc,
* because with them the follower bench of a chain with a faulty drive fell
* back at slow_cold.
.nodeset v(x1.xstage2.xota.tail)={vdd - 0.28}
.nodeset v(x1.xstage2.xota.ta)={vdd - 0.235}
.nodeset v(x1.xstage2.xota.xp)=0.38
.nodeset v(x1.xstage2.xota.xn)=0.38
.nodeset v(x1.xstage2.xota.fp)=0.11
.nodeset v(x1.xstage2.xota.fn)=0.11
.nodeset v(x1.xstage2.xota.frep)=0.10
.nodeset v(x1.xstage2.xota.rep)=0.28
.nodeset v(x1.xstage2.xota.vcas)=0.42
.nodeset v(x1.xstage2.xota.cmc)=0.31
.nodeset v(x1.xstage2.xota.cmr)=0.30
.nodeset v(x1.xstage2.xota.cms)={7*vref/18}
.nodeset v(x1.xstage2.xota.sp)={7*vref/18}
.nodeset v(x1.xstage2.xota.sn)={7*vref/18}

* The bank's switched plates start at the outputs' level, 10 to 30 mV below
* VCMREF. Without them GC = 15 at slow_cold failed gmin and source stepping.
.nodeset v(x1.xstage2.xincrement0.bp)={7*vref/18 - 0.02} v(x1.xstage2.xincrement0.bn)={7*vref/18 - 0.02}
.nodeset v(x1.xstage2.xincrement1.bp)={7*vref/18 - 0.02} v(x1.xstage2.xincrement1.bn)={7*vref/18 - 0.02}
.nodeset v(x1.xstage2.xincrement2.bp)={7*vref/18 - 0.02} v(x1.xstage2.xincrement2.bn)={7*vref/18 - 0.02}
.nodeset v(x1.xstage2.xincrement3.bp)={7*vref/18 - 0.02} v(x1.xstage2.xincrement3.bn)={7*vref/18 - 0.02}
.nodeset v(x1.xstage2.xincrement4.bp)={7*vref/18 - 0.02} v(x1.xstage2.xincrement4.bn)={7*vref/18 - 0.02}
.nodeset v(x1.xstage2.xincrement5.bp)={7*vref/18 - 0.02} v(x1.xstage2.xincrement5.bn)={7*vref/18 - 0.02}
.nodeset v(x1.xstage2.xincrement6.bp)={7*vref/18 - 0.02} v(x1.xstage2.xincrement6.bn)={7*vref/18 - 0.02}
.nodeset v(x1.xstage2.xincrement7.bp)={7*vref/18 - 0.02} v(x1.xstage2.xincrement7.bn)={7*vref/18 - 0.02}
.nodeset v(x1.xstage2.xincrement8.bp)={7*vref/18 - 0.02} v(x1.xstage2.xincrement8.bn)={7*vref/18 - 0.02}
.nodeset v(x1.xstage2.xincrement9.bp)={7*vref/18 - 0.02} v(x1.xstage2.xincrement9.bn)={7*vref/18 - 0.02}
.nodeset v(x1.xstage2.xincrement10.bp)={7*vref/18 - 0.02} v(x1.xstage2.xincrement10.bn)={7*vref/18 - 0.02}
.nodeset v(x1.xstage2.xincrement11.bp)={7*vref/18 - 0.02} v(x1.xstage2.xincrement11.bn)={7*vref/18 - 0.02}
.nodeset v(x1.xstage2.xincrement12.bp)={7*vref/18 - 0.02} v(x1.xstage2.xincrement12.bn)={7*vref/18 - 0.02}
.nodeset v(x1.xstage2.xincrement13.bp)={7*vref/18 - 0.02} v(x1.xstage2.xincrement13.bn)={7*vref/18 - 0.02}
.nodeset v(x1.xstage2.xincrement14.bp)={7*vref/18 - 0.02} v(x1.xstage2.xincrement14.bn)={7*vref/18 - 0.02}

.control
* ---------------------------------------------------------------- every code
let error_db = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam gcode = $code
  reset
  ac lin 1 1k 1k
  let gain_db = db(mag((v(x1.outp) - v(x1.outn)) / (v(x1.folp) - v(x1.foln))))
  let gain_err = abs(gain_db - (40 + 0.8 * $code))
  echo "gain_db_gc$code = $&gain_db"
  if gain_err > error_db
    let error_db = gain_err
  end
end
echo "error_db = $&error_db"

* ---------------------------------------------------------------- corners at GC = 15
* Each corner is the outermost swept frequency whose gain is still within
* 3 dB of the 1 kHz gain. A corner outside the sweep reads as the sweep end.
alterparam gcode = 15
reset
ac dec 50 10m 10meg
let gain = mag((v(x1.outp) - v(x1.outn)) / (v(x1.folp) - v(x1.foln)))
let freq = real(frequency)
meas ac g1k find gain at=1k
let inband = gain ge g1k / sqrt(2)
let below = freq le 1k
let above = freq ge 1k
let f_low_hz = vecmin(freq + 1e30 * (1 - inband * below))
let f_high_hz = vecmax(freq * inband * above)
echo "f_low_hz = $&f_low_hz"
echo "f_high_hz = $&f_high_hz"
.endc
.end
