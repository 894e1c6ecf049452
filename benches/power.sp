* Dalia power: supply power over two frames at 2 kS/s
* ---------------------------------------------------------------------------
* Three frames; the supply current, bias current included, is averaged over
* the last two. Half-scale input at gain 40.
* ---------------------------------------------------------------------------
.include spice/dalia.sp
.include benches/fixture.sp
.param fall=1
.options method=gear reltol=1e-4

vdd     vdd  0    {vdd}
vss     vss  0    0
ibias   vdd  ibias 50n

xh      sigp sign clks ranges hold holdb ibias outp outn vcm vdd vss testbed fall={fall}

vsigp   sigp 0 pwl(0 0  399u 0  400u 2.5m  899u 2.5m  900u -2.5m)
esign   sign 0 sigp 0 -1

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
save vdd i(vdd)
tran 20n 1.5m 0 1u
let supply_power = -i(vdd)*v(vdd)
meas tran power_avg avg supply_power from=500u to=1.5m
let power_uw = power_avg*1e6
print power_uw
.endc
