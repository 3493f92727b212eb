* -----------------------------------------------------------------------------
* chip.inc    whole-chain fixture: supplies, microphone, pins, loads
* -----------------------------------------------------------------------------
* The including deck sets gcode, rcode, tmode, asel, amp, tburst and tinj_amp,
* and may set supply_ramp = 1 after this file for a ramp of tramp from 0 V,
* tburst_end and tburst_negative for bursts of both polarities, and tstep
* with gcode_step or tmode_step for a code step.

.include design/nutwake.spice

* supplies and reference
.param supply_ramp = 0
.param tramp = 1m
Vdd    vdd   0  dc {vdd}  pwl(0 {vdd*(1 - supply_ramp)}  {tramp} {vdd})
Vref   vref  0  dc {vref} pwl(0 {vref*(1 - supply_ramp)} {tramp} {vref})

* microphone, C_MIC from the acoustic source and C_P, 1 pF per side
* The burst starts at tburst. A copy of opposite sign at tburst_end stops it,
* which needs whole periods between the two, and a third source at
* tburst_negative starts a burst of the other polarity.
.param tburst_end = 1
.param tburst_negative = 1
Vsp    src_p  0      dc 0 ac 1     sin(0 {amp}  1k {tburst} 0)
Vspe   src_pe src_p  dc 0          sin(0 {-amp} 1k {tburst_end} 0)
Vspn   src_pn src_pe dc 0          sin(0 {-amp} 1k {tburst_negative} 0)
Vsn    src_n  0      dc 0 ac 1 180 sin(0 {-amp} 1k {tburst} 0)
Vsne   src_ne src_n  dc 0          sin(0 {amp}  1k {tburst_end} 0)
Vsnn   src_nn src_ne dc 0          sin(0 {amp}  1k {tburst_negative} 0)
Cmicp  src_pn micp 0.8p
Cmicn  src_nn micn 0.8p
Cpp    micp  0    0.2p
Cpn    micn  0    0.2p

* codes, which follow the supply ramp
* GC and TM step to gcode_step and tmode_step at tstep, by a second source in
* series with each pin.
.func bit(code, k) {floor(code/2^k) - 2*floor(code/2^(k+1))}
.param tstep = 1
.param gcode_step = {gcode}
.param tmode_step = {tmode}
Vgc0   gc_0b 0  pwl(0 {vdd*bit(gcode,0)*(1 - supply_ramp)} {tramp} {vdd*bit(gcode,0)})
Vgc1   gc_1b 0  pwl(0 {vdd*bit(gcode,1)*(1 - supply_ramp)} {tramp} {vdd*bit(gcode,1)})
Vgc2   gc_2b 0  pwl(0 {vdd*bit(gcode,2)*(1 - supply_ramp)} {tramp} {vdd*bit(gcode,2)})
Vgc3   gc_3b 0  pwl(0 {vdd*bit(gcode,3)*(1 - supply_ramp)} {tramp} {vdd*bit(gcode,3)})
Vgc0s  gc_0  gc_0b pwl(0 0 {tstep} 0 {tstep + 5n} {vdd*(bit(gcode_step,0) - bit(gcode,0))})
Vgc1s  gc_1  gc_1b pwl(0 0 {tstep} 0 {tstep + 5n} {vdd*(bit(gcode_step,1) - bit(gcode,1))})
Vgc2s  gc_2  gc_2b pwl(0 0 {tstep} 0 {tstep + 5n} {vdd*(bit(gcode_step,2) - bit(gcode,2))})
Vgc3s  gc_3  gc_3b pwl(0 0 {tstep} 0 {tstep + 5n} {vdd*(bit(gcode_step,3) - bit(gcode,3))})
Vrc0   rc_0  0  pwl(0 {vdd*bit(rcode,0)*(1 - supply_ramp)} {tramp} {vdd*bit(rcode,0)})
Vrc1   rc_1  0  pwl(0 {vdd*bit(rcode,1)*(1 - supply_ramp)} {tramp} {vdd*bit(rcode,1)})
Vrc2   rc_2  0  pwl(0 {vdd*bit(rcode,2)*(1 - supply_ramp)} {tramp} {vdd*bit(rcode,2)})
Vrc3   rc_3  0  pwl(0 {vdd*bit(rcode,3)*(1 - supply_ramp)} {tramp} {vdd*bit(rcode,3)})

* test pins, tester tone on TINJ centred on VSS plus tinj_offset, from 50 Ohm
.param tinj_offset = 0
Vtm    tm_b  0  pwl(0 {vdd*tmode*(1 - supply_ramp)} {tramp} {vdd*tmode})
Vtms   tm    tm_b pwl(0 0 {tstep} 0 {tstep + 5n} {vdd*(tmode_step - tmode)})
Vtinj  tinj_s 0 dc {tinj_offset} sin({tinj_offset} {tinj_amp} 1k 0 0)
Rtinj  tinj_s tinj 50
Vas0   asel_0 0 {vdd*(asel - 2*floor(asel/2))}
Vas1   asel_1 0 {vdd*floor(asel/2)}
Vclk   clk   0  0
Vrstn  rstn  0  0

* device under test
X1     vdd 0 vref micp micn gc_0 gc_1 gc_2 gc_3 rc_0 rc_1 rc_2 rc_3
+      wup tm tinj asel_0 asel_1 atest clk rstn sdo done notrip nutwake

* pin loads
Cwup   wup   0  2p
Catest atest 0  20p
Ratest atest 0  1meg

* The virtual grounds and gates rest on TOhm pseudo-resistors, so gmin stays
* at 1e-15 and no shunt is set. At slow_cold the last Newton solve after gmin
* stepping, with the stepping conductance removed, did not converge within 100
* iterations and did within 300.
.option gmin=1e-15 itl1=300
* A transient step where a logic input crosses its threshold can need more
* than the default 10 Newton iterations. The step was cut instead, down to
* the minimum, so the limit is raised.
.option itl4=100

* Starting levels for Newton only, released before the operating point is
* solved. From zero, the first iterations throw the follower gates far off
* their pseudo-resistors' fA range and the gates read NaN, so they start at
* VSS, with the test path's plates and stacks, and the bias lines start near
* their levels. Without these Newton and every stepping failed at one corner
* or another. Stage 2's virtual grounds follow
* the shifters, about 0.12, 0.19 and 0.28 V over the corners.
.param vg2_start = {0.19 + 0.75 * (vdd - 1.2)}
.nodeset v(micp)=0
.nodeset v(micn)=0
.nodeset v(x1.xtest.inj)=0
.nodeset v(x1.xtest.plate_p)=0
.nodeset v(x1.xtest.plate_n)=0
.nodeset v(x1.xtest.lp_1)=0
.nodeset v(x1.xtest.lp_2)=0
.nodeset v(x1.xtest.lp_3)=0
.nodeset v(x1.xtest.ln_1)=0
.nodeset v(x1.xtest.ln_2)=0
.nodeset v(x1.xtest.ln_3)=0
.nodeset v(x1.xtest.pp_1)=0
.nodeset v(x1.xtest.pp_2)=0
.nodeset v(x1.xtest.pn_1)=0
.nodeset v(x1.xtest.pn_2)=0
.nodeset v(x1.xtest.pp_3)=0
.nodeset v(x1.xtest.pn_3)=0
.nodeset v(x1.vbp)={vdd - 0.4}
.nodeset v(x1.vbn)=0.25
.nodeset v(x1.vbpr)={vdd - 0.5}
.nodeset v(x1.vbnr)=0.43
.nodeset v(x1.xbias.st)=0
.nodeset v(x1.vcm1)={2*vref/9}
.nodeset v(x1.vcmref)={7*vref/18}
.nodeset v(x1.folp)=0.6
.nodeset v(x1.foln)=0.6
.nodeset v(x1.xstage1.vgp)={2*vref/9}
.nodeset v(x1.xstage1.vgn)={2*vref/9}
.nodeset v(x1.xstage1.midp)={2*vref/9}
.nodeset v(x1.xstage1.midn)={2*vref/9}
.nodeset v(x1.s1p)={2*vref/9}
.nodeset v(x1.s1n)={2*vref/9}
.nodeset v(x1.outp)={7*vref/18}
.nodeset v(x1.outn)={7*vref/18}
.nodeset v(x1.xstage2.vgp)={vg2_start}
.nodeset v(x1.xstage2.vgn)={vg2_start}
.nodeset v(x1.xstage2.midp)={vg2_start}
.nodeset v(x1.xstage2.midn)={vg2_start}
.nodeset v(x1.xstage2.lsp)={vg2_start}
.nodeset v(x1.xstage2.lsn)={vg2_start}
