* Dalia startup: supply ramp, then five frames
* ---------------------------------------------------------------------------
* The supply and the bias current ramp from 0 in 100 us, with every node at
* 0 V and the coupling capacitors holding the half-cell potentials, so the
* input pins start at 0 V and the electrode bias resistors load VCM. CLK
* starts at the end of the ramp. cm_error_mv is the output common mode
* against VCM at the end of the fourth amplify phase; VCM itself must stay
* in its range.
* ---------------------------------------------------------------------------
.include spice/dalia.sp
.include benches/fixture.sp
.param fall=1
.options method=gear reltol=1e-4

vdd     vdd  0    pwl(0 0  100u {vdd})
vss     vss  0    0
ibias   vdd  ibias pwl(0 0  100u 50n)

xh      body body clks ranges hold holdb ibias outp outn vcm vdd vss testbed fall={fall}

vbody   body 0 0

* the next stage tracks from 5 us after each CLK fall to the CLK rise
vhold   hold  0 pulse({vdd} 0 355u 5n 5n 245u 500u)
vholdb  holdb 0 pulse(0 {vdd} 355u 5n 5n 245u 500u)

vclk    clks 0 pulse(0 {vdd} 100u 5n 5n 250u 500u)
vrange  ranges 0 0

* the next stage starts holding, its capacitors discharged
.ic v(xh.xnsp.samp)=0 v(xh.xnsn.samp)=0

.control
set num_threads=1
save v(outp) v(outn) v(vcm)
tran 20n 2.6m 0 1u
meas tran vcm_end find v(vcm) at=2099.95u
meas tran outp_end find v(outp) at=2099.95u
meas tran outn_end find v(outn) at=2099.95u
let cm_error_mv = abs((outp_end + outn_end)/2 - vcm_end)*1e3
meas tran vcm_low_v min v(vcm) from=600u to=2.6m
meas tran vcm_high_v max v(vcm) from=600u to=2.6m
print cm_error_mv
.endc
