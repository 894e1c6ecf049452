* Dalia offset: three frames at zero input, gain 40
* ---------------------------------------------------------------------------
* The offset is the differential output at the end of the third amplify
* phase over the gain of 40, referred to the input. fall slows the edge
* that opens the reset switch.
* ---------------------------------------------------------------------------
.include spice/dalia.sp
.include benches/fixture.sp
.param fall=1
.options method=gear reltol=1e-4

vdd     vdd  0    {vdd}
vss     vss  0    0
ibias   vdd  ibias 50n

xdut    inp inn outp outn vcm clk range ibias vdd vss dalia fall={fall}

vbody   body 0 0
xep     body inp vcm electrode vhc=0.20
xen     body inn vcm electrode vhc=0.25

xnsp    outp hold holdb vdd vss nextstage
xnsn    outn hold holdb vdd vss nextstage
vhold   hold  0 pulse(0 {vdd} 500u 5n 5n 100u 500u)
vholdb  holdb 0 pulse({vdd} 0 500u 5n 5n 100u 500u)

vclk    clks 0 pulse({vdd} 0 250u 5n 5n 250u 500u)
rclk    clks clk 1k
vrange  ranges 0 0
rrange  ranges range 1k

.ic v(xdut.cmc)=0.25 v(outp)=0.6 v(outn)=0.6
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p1d)={vdd} v(xdut.p1db)=0 v(xdut.p2)=0 v(xdut.p2b)={vdd}

.control
set num_threads=1
save outp outn inp inn
tran 20n 1.5m 0 1u
let vdiffin = v(inp) - v(inn)
let vdiffout = v(outp) - v(outn)
meas tran vout_end find vdiffout at=1499.95u
meas tran vin_end find vdiffin at=1250u
let offset_uv = (vout_end/40 - vin_end)*1e6
print offset_uv
.endc
