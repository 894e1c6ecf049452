* Dalia amp: frames in both ranges with signed steps and range changes
* ---------------------------------------------------------------------------
* Ten frames of 500 us. Frame k resets from 500k us and amplifies from
* 500k + 250 us. The input for a frame steps during the amplify phase
* before it. RANGE rises at a CLK rise, falls 1 us before one, rises in
* mid-amplify and falls at a CLK rise.
* ---------------------------------------------------------------------------
.include spice/dalia.sp
.include benches/fixture.sp
.param fall=1
.options method=gear reltol=1e-4

* supplies and bias
vdd     vdd  0    {vdd}
vss     vss  0    0
ibias   vdd  ibias 50n

* amplifier on its board
xh      sigp sign clks ranges hold holdb ibias outp outn vcm vdd vss testbed fall={fall}

* electrodes; each side carries half the differential signal
vsigp   sigp 0 pwl(0 0  399u 0  400u 4.5m  899u 4.5m  900u -4.5m  1399u -4.5m  1400u 18m
+                1899u 18m  1900u -18m  2399u -18m  2400u 4.5m  2899u 4.5m  2900u 18m
+                3399u 18m  3400u -18m  3899u -18m  3900u -4.5m  4399u -4.5m  4400u 2.25m)
esign   sign 0 sigp 0 -1

* next-stage phases
* the next stage tracks from 5 us after each CLK fall to the CLK rise
vhold   hold  0 pulse({vdd} 0 255u 5n 5n 245u 500u)
vholdb  holdb 0 pulse(0 {vdd} 255u 5n 5n 245u 500u)

* clock and range pins through 1 kOhm with 5 ns edges
vclk    clks 0 pulse({vdd} 0 250u 5n 5n 250u 500u)
vrange  ranges 0 pwl(0 0  1500u 0  1500.005u {vdd}  2499u {vdd}  2499.005u 0
+                2875u 0  2875.005u {vdd}  4000u {vdd}  4000.005u 0)

* CMC and the summing nodes start from their reset levels
* the next stage starts holding, its capacitors near VCM
.ic v(xh.xdut.cmc)=0.25 v(outp)=0.6 v(outn)=0.6 v(xh.xnsp.samp)=0.6 v(xh.xnsn.samp)=0.6
.nodeset v(xh.xdut.p1)={vdd} v(xh.xdut.p1b)=0 v(xh.xdut.p1d)={vdd} v(xh.xdut.p1db)=0 v(xh.xdut.p2)=0 v(xh.xdut.p2b)={vdd}

.control
set num_threads=1
save xh.inp xh.inn outp outn vcm xh.range xh.xdut.xp xh.xdut.xn
tran 20n 5m 0 1u
let vdiffin = v(xh.inp) - v(xh.inn)
let vdiffout = v(outp) - v(outn)

let frames = 10
let fin = vector(frames)
let fout = vector(frames)
let frange = vector(frames)
let k = 0
while k < frames
  let tsample = 500u*k + 250u
  let tend = 500u*(k + 1) - 50n
  meas tran vin_k find vdiffin at=$&tsample
  meas tran vout_k find vdiffout at=$&tend
  meas tran range_k find v(xh.range) at=$&tsample
  let fin[k] = vin_k
  let fout[k] = vout_k
  let frange[k] = range_k
  let k = k + 1
end
* in-loop OTA gain between the two gain-40 frames of opposite sign, and
* the summing-node common mode against VCM at the end of amplify
let vdiffx = v(xh.xdut.xp) - v(xh.xdut.xn)
let vcmx = (v(xh.xdut.xp) + v(xh.xdut.xn))/2 - v(vcm)
meas tran out_pos find vdiffout at=999.95u
meas tran out_neg find vdiffout at=1499.95u
meas tran x_pos find vdiffx at=999.95u
meas tran x_neg find vdiffx at=1499.95u
meas tran xcm_pos find vcmx at=999.95u
meas tran xcm_start find vcmx at=750.5u
let inloop_gain_db = db((out_pos - out_neg)/(x_pos - x_neg))
let x_cm_mv = xcm_pos*1e3
let x_drift_mv = (xcm_pos - xcm_start)*1e3
print inloop_gain_db x_cm_mv x_drift_mv

meas tran vcm_max max v(vcm) from=500u to=5m
meas tran vcm_min min v(vcm) from=500u to=5m
let vcm_ripple_mv = (vcm_max - vcm_min)*1e3
print vcm_ripple_mv

set table = $curplot
setplot new
let frame = vector(10)
setscale frame
let vin = {$table}.fin
let vout = {$table}.fout
let range = {$table}.frange
set wr_singlescale
set wr_vecnames
wrdata frames.txt vin vout range
.endc
