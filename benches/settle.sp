* Dalia settle: amplify phases held long in both ranges
* ---------------------------------------------------------------------------
* Frames 1 and 3 amplify for 1 ms. The error is the output at 250 us into
* that phase against its settled value, as a share of that value. Frame 1
* is at gain 40 with +9 mV, frame 3 at gain 10 with -36 mV.
* ---------------------------------------------------------------------------
.include spice/dalia.sp
.include benches/fixture.sp
.param fall=1
.options method=gear reltol=1e-4

vdd     vdd  0    {vdd}
vss     vss  0    0
ibias   vdd  ibias 50n

xh      sigp sign clks ranges hold holdb ibias outp outn vcm vdd vss testbed fall={fall}

vsigp   sigp 0 pwl(0 0  399u 0  400u 4.5m  1399u 4.5m  1400u -18m)
esign   sign 0 sigp 0 -1

* the next stage tracks from 5 us after each CLK fall to the CLK rise
vhold   hold  0 pwl(0 {vdd}  255u {vdd}  255.005u 0  500u 0  500.005u {vdd}  755u {vdd}  755.005u 0
+                1750u 0  1750.005u {vdd}  2005u {vdd}  2005.005u 0  2250u 0  2250.005u {vdd}
+                2505u {vdd}  2505.005u 0)
vholdb  holdb 0 pwl(0 0  255u 0  255.005u {vdd}  500u {vdd}  500.005u 0  755u 0  755.005u {vdd}
+                1750u {vdd}  1750.005u 0  2005u 0  2005.005u {vdd}  2250u {vdd}  2250.005u 0
+                2505u 0  2505.005u {vdd})

* frame 0: 0-500u, frame 1: reset 500-750u, amplify 750-1750u
* frame 2: reset 1750-2000u, amplify 2000-2250u, frame 3: reset 2250-2500u, amplify 2500-3500u
vclk    clks 0 pwl(0 {vdd}  250u {vdd}  250.005u 0  500u 0  500.005u {vdd}  750u {vdd}  750.005u 0
+                1750u 0  1750.005u {vdd}  2000u {vdd}  2000.005u 0  2250u 0  2250.005u {vdd}
+                2500u {vdd}  2500.005u 0)
vrange  ranges 0 pwl(0 0  1750u 0  1750.005u {vdd})

* the next stage starts holding, its capacitors near VCM
.ic v(xh.xdut.cmc)=0.25 v(outp)=0.6 v(outn)=0.6 v(xh.xnsp.samp)=0.6 v(xh.xnsn.samp)=0.6
.nodeset v(xh.xdut.p1)={vdd} v(xh.xdut.p1b)=0 v(xh.xdut.p1d)={vdd} v(xh.xdut.p1db)=0 v(xh.xdut.p2)=0 v(xh.xdut.p2b)={vdd}

.control
set num_threads=1
save outp outn
tran 20n 3.5m 0 1u
let vdiffout = v(outp) - v(outn)
* The output drifts over the held phase with the leakage into X. The
* drift is read as a straight line between 500 us and 1 ms into the phase
* and taken out of the final value, so the settling error is the exponential
* part alone; the drift over one amplify phase (250 us) is its own figure.
meas tran v40_end find vdiffout at=1000u
meas tran v40_mid find vdiffout at=1250u
meas tran v40_final find vdiffout at=1749.95u
meas tran v10_end find vdiffout at=2750u
meas tran v10_mid find vdiffout at=3000u
meas tran v10_final find vdiffout at=3499.95u
let rate40 = (v40_final - v40_mid)/499.95u
let rate10 = (v10_final - v10_mid)/499.95u
let error40_pct = abs(v40_end - (v40_final - rate40*749.95u))/abs(v40_final)*100
let error10_pct = abs(v10_end - (v10_final - rate10*749.95u))/abs(v10_final)*100
let drift40_pct = abs(rate40*250u)/abs(v40_final)*100
let drift10_pct = abs(rate10*250u)/abs(v10_final)*100
print error40_pct error10_pct drift40_pct drift10_pct

* ---------------------------------------------------------------------------
* Waveform every 1 us, for the datasheet
* ---------------------------------------------------------------------------
set tranplot = $curplot
setplot new
compose time start=0 stop=3.5m step=1u
setscale time
let vout = interpolate({$tranplot}.vdiffout)
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt vout
.endc
