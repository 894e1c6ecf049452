* Dalia cmfb_cm: output common mode held by the CMFB over four frames
* ---------------------------------------------------------------------------
* The CMFB closes the common-mode loop of the OTA, whose inputs sit at VCM.
* The outputs start about 0.2 V above VCM, and the error of their common mode
* against VCM is read at the end of the last reset and amplify phases.
* ---------------------------------------------------------------------------
.include $ROOT/spice/ota.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/cmfb.sp
.options method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* supplies and bias
* ---------------------------------------------------------------------------
vdd      vdd       0  {vdd}
ibias    vdd       ibias_pin 50n

xbias    ibias_pin vbp vbpc vbn vbt vcm vdd 0 bias

* ---------------------------------------------------------------------------
* OTA, CMFB and output loads
* ---------------------------------------------------------------------------
xota     vcm vcm outp outn cmc vbp vbpc vbt vdd 0 ota
xcmfb    outp outn cmc vcm vbn p1d p1db p2 p2b vdd 0 cmfb

* 1 pF on each output, the next stage's sampler that the outputs carry in
* amplify and the larger part of their load
cloadp   outp  0  1p
cloadn   outn  0  1p

* ---------------------------------------------------------------------------
* phases
* ---------------------------------------------------------------------------
* 2 kS/s: reset (P1D) in the first half of each 500 us frame, amplify (P2)
* in the second, 75 ns apart at both edges, each through 5 kOhm, about the
* on-resistance of the clock generator's drivers
vp1d     p1d_source  0  pulse({vdd} 0 249.995u 5n 5n 250.075u 500u)
vp1db    p1db_source 0  pulse(0 {vdd} 249.995u 5n 5n 250.075u 500u)
vp2      p2_source   0  pulse(0 {vdd} 250.075u 5n 5n {250e-6 - 85e-9} 500u)
vp2b     p2b_source  0  pulse({vdd} 0 250.075u 5n 5n {250e-6 - 85e-9} 500u)
rp1d     p1d_source  p1d   5k
rp1db    p1db_source p1db  5k
rp2      p2_source   p2    5k
rp2b     p2b_source  p2b   5k

* ---------------------------------------------------------------------------
* starting point
* ---------------------------------------------------------------------------
* The outputs start about 0.2 V above VCM (VCM is 0.57 V to 0.66 V over the
* corners), and CMC near its working level, as in the amp bench.
.ic v(outp)={vdd/2 + 0.2} v(outn)={vdd/2 + 0.2} v(cmc)=0.25

.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(cmc)
tran 20n 2m 0 1u

* ---------------------------------------------------------------------------
* common-mode error at the end of the fourth frame's phases
* ---------------------------------------------------------------------------
let cm_mv = ((v(outp) + v(outn))/2 - v(vcm))*1e3
meas tran cm_reset_mv    find cm_mv at=1749.9u
meas tran cm_amplify_mv  find cm_mv at=1999.9u
meas tran cm_start_mv    find cm_mv at=0
meas tran cmc_amplify_v  find v(cmc) at=1999.9u
let cm_error_mv = max(abs(cm_reset_mv), abs(cm_amplify_mv))
print cm_start_mv cm_reset_mv cm_amplify_mv cmc_amplify_v cm_error_mv
.endc
.end
