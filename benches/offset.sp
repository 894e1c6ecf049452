* Dalia offset: three frames at zero input, gain 40
* ---------------------------------------------------------------------------
* The offset is the differential output at the end of the third amplify
* phase over the gain of 40, referred to the input. It is also read 10 us
* and 125 us into that phase. Leakage into the summing nodes makes the
* output drift in a straight line, so the second half of the phase gives
* the drift over the whole phase (leak_uv) and, taken back to the start of
* the phase, what the charge split and the OTA leave (split_uv). The
* 10 us reading still holds part of the settling step. fall 1 ties EDGE
* high, fall 4 slows the P1B rise that opens the reset switch.
* ---------------------------------------------------------------------------
.include spice/dalia.sp
.include benches/fixture.sp
.param fall=1

* The charge that S_R and D_R leave on X is a fraction of a fC, so the
* time step holds the charge error to 0.1 fC rather than ngspice's 10 fC.
.options method=gear reltol=1e-4 chgtol=1e-16

vdd     vdd  0    {vdd}
vss     vss  0    0
ibias   vdd  ibias 50n

xh      body body clks ranges hold holdb ibias outp outn vcm vdd vss testbed fall={fall}

vbody   body 0 0

* the next stage tracks from 5 us after each CLK fall to the CLK rise
vhold   hold  0 pulse({vdd} 0 255u 5n 5n 245u 500u)
vholdb  holdb 0 pulse(0 {vdd} 255u 5n 5n 245u 500u)

vclk    clks 0 pulse({vdd} 0 250u 5n 5n 250u 500u)
vrange  ranges 0 0

* the next stage starts holding, its capacitors near VCM
.ic v(xh.xdut.cmc)=0.25 v(outp)=0.6 v(outn)=0.6 v(xh.xnsp.samp)=0.6 v(xh.xnsn.samp)=0.6
.nodeset v(xh.xdut.p1)={vdd} v(xh.xdut.p1b)=0 v(xh.xdut.p1d)={vdd} v(xh.xdut.p1db)=0 v(xh.xdut.p2)=0 v(xh.xdut.p2b)={vdd}

.control
set num_threads=1
save outp outn xh.inp xh.inn xh.xdut.xp xh.xdut.xn
tran 20n 1.5m 0 1u
let vdiffin = v(xh.inp) - v(xh.inn)
let vdiffout = v(outp) - v(outn)
meas tran vout_end find vdiffout at=1499.95u
meas tran vout_early find vdiffout at=1260u
meas tran vout_mid find vdiffout at=1375u
meas tran vin_end find vdiffin at=1250u
meas tran xp_early find v(xh.xdut.xp) at=1260u
meas tran xp_end find v(xh.xdut.xp) at=1499.95u
meas tran xn_early find v(xh.xdut.xn) at=1260u
meas tran xn_end find v(xh.xdut.xn) at=1499.95u

* ---------------------------------------------------------------------------
* figures
* ---------------------------------------------------------------------------
let offset_uv       = (vout_end/40 - vin_end)*1e6
let offset_early_uv = (vout_early/40 - vin_end)*1e6
let drift_uv        = offset_uv - offset_early_uv
let leak_uv         = 2*(vout_end - vout_mid)/40*1e6
let split_uv        = offset_uv - leak_uv
let xp_drift_mv     = (xp_end - xp_early)*1e3
let xn_drift_mv     = (xn_end - xn_early)*1e3
print offset_uv offset_early_uv drift_uv leak_uv split_uv xp_drift_mv xn_drift_mv
.endc
