stage 1 gain at 1 kHz from its input pins against the Cin1/Cf1 ratio

* -----------------------------------------------------------------------------
* stage1.sp    first PGA stage alone, gain against its capacitor ratio
* -----------------------------------------------------------------------------

.include design/bias.spice
.include design/resistor_bias.spice

* The virtual grounds rest on TOhm pseudo-resistors, so gmin stays at 1e-15
* and no shunt is set.
.option gmin=1e-15 itl1=1000

* ---------------------------------------------------------------- supplies and bias
Vdd    vdd   0     {vdd}
Vref   vref  0     {vref}
Xbias  vdd   0     vbp   vbn   bias
Xrbias vdd   0     vbp   vbpr  vbnr  resistor_bias

* VCM1 is 2/9 of VREF from nine equal rppd segments
XRv1   vref  v1    0     rppd  w=0.5u  l=20u
XRv2   v1    v2    0     rppd  w=0.5u  l=20u
XRv3   v2    v3    0     rppd  w=0.5u  l=20u
XRv4   v3    v4    0     rppd  w=0.5u  l=20u
XRv5   v4    v5    0     rppd  w=0.5u  l=20u
XRv6   v5    v6    0     rppd  w=0.5u  l=20u
XRv7   v6    vcm1  0     rppd  w=0.5u  l=20u
XRv8   vcm1  v8    0     rppd  w=0.5u  l=20u
XRv9   v8    0     0     rppd  w=0.5u  l=20u

* ---------------------------------------------------------------- follower-level drive
* 0.6 V sources through about 30 kOhm of rppd, the follower output resistance
Vsp    srcp  0     dc 0.6 ac 0.5
Vsn    srcn  0     dc 0.6 ac 0.5 180
XRsp   srcp  inp   0     rppd  w=0.5u  l=58u
XRsn   srcn  inn   0     rppd  w=0.5u  l=58u

* ---------------------------------------------------------------- device under test
* reset released, its gate on vss
X1     vdd   0     inp   inn   outp  outn  vcm1  vbp   vbn   vbpr  vbnr  0     pga_stage1

* stage 2's input capacitors, 2 pF a side
XClp   outp  0     cap_cmim w=36.3u l=36.3u
XCln   outn  0     cap_cmim w=36.3u l=36.3u

.control
op
let vcm_out = (v(outp) + v(outn)) / 2
echo "out_cm_v = $&vcm_out"
ac lin 1 1k 1k
let gain_db = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))
let gain_error_db = abs(gain_db - 20 * log10(20))
echo "gain_db = $&gain_db"
echo "gain_error_db = $&gain_error_db"
.endc
.end
