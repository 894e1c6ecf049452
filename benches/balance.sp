* Dalia balance: capacitance at the two terminals of the reset switch over its turn-off band
* ---------------------------------------------------------------------------
* The P1B rise that opens S_R is measured first, at both edge settings,
* on a clock generator that drives every gate on its phases and their
* routes (band_clocks in the fixture). The band runs from 1/(2 pi t_r) of
* the slow edge to 10/(2 pi t_r) of the nominal one. The amplifier is then held as just after edge 1 (S_R open,
* S_I and the far-plate switches to VCM closed, CMFB pair B sensing, the
* next stage holding), and an .ac current into each terminal of S_R reads
* its capacitance at ten points a decade over the band and at its top.
* ---------------------------------------------------------------------------
.include spice/dalia.sp
.include benches/fixture.sp
.options method=gear reltol=1e-4

vdd     vdd   0 {vdd}
vss     vss   0 0
vbody   body  0 0
vrange  range 0 0
vlatch  latch 0 {vdd}
vhold   hold  0 {vdd}
vholdb  holdb 0 0

* clock generator at each edge setting, loaded by every gate on its phases
* and their routes
vclk    clks  0 pulse({vdd} 0 200n 5n 5n 1u 2u)
vmid    mid   0 0.6
vlow    low   0 0.25
xband   clks b1 b4 range mid low vdd vss band_clocks
.nodeset v(xband.a1)={vdd} v(b1)=0 v(xband.d1)={vdd} v(xband.db1)=0 v(xband.c1)=0 v(xband.cb1)={vdd}
.nodeset v(xband.a4)={vdd} v(b4)=0 v(xband.d4)={vdd} v(xband.db4)=0 v(xband.c4)=0 v(xband.cb4)={vdd}

* amplifier as just after edge 1
vp1     p1    0 0
vp1b    p1b   0 {vdd}
vp1d    p1d   0 {vdd}
vp1db   p1db  0 0
vp2     p2    0 0
vp2b    p2b   0 {vdd}
xdut    p1 p1b p1d p1db p2 p2b range latch hold holdb body body vdd vss static_amp

* probes on the XN side of the switch and on OUTP
ix      0 xdut.xn   dc 0 ac 0
iout    0 xdut.outp dc 0 ac 0

.control
set num_threads=1
save b1 b4 vdd xdut.xn xdut.outp
* uic: the held amplifier's operating point is left to the .ac runs, which
* solve their own; the clock generators start in reset from their nodesets
* and settle long before the CLK fall at 200 ns.
tran 20p 260n 150n uic
let high = v(vdd)[0]
meas tran lo1 when v(b1)=$&high*0.1 rise=1 > /dev/null
meas tran hi1 when v(b1)=$&high*0.9 rise=1 > /dev/null
meas tran lo4 when v(b4)=$&high*0.1 rise=1 > /dev/null
meas tran hi4 when v(b4)=$&high*0.9 rise=1 > /dev/null
let rise1_ns = (hi1 - lo1)*1e9
let rise4_ns = (hi4 - lo4)*1e9
if rise1_ns <= 0 or rise4_ns <= rise1_ns
  echo "Error: balance: P1B rise times of $&rise1_ns ns and $&rise4_ns ns do not make a band"
  quit 1
end
let band_lo = 1/(2*pi*rise4_ns*1e-9)
let band_hi = 10/(2*pi*rise1_ns*1e-9)
let band_lo_mhz = band_lo/1e6
let band_hi_mhz = band_hi/1e6
echo "rise1_ns = $&rise1_ns"
echo "rise4_ns = $&rise4_ns"
echo "band_lo_mhz = $&band_lo_mhz"
echo "band_hi_mhz = $&band_hi_mhz"
set flo = "$&band_lo"
set fhi = "$&band_hi"

* ---------------------------------------------------------------------------
* Capacitance of each terminal over the band
* ---------------------------------------------------------------------------
* Ten points a decade from the band's bottom; a point of its own reads the
* top. X first, then the output.
alter ix ac = 1
alter iout ac = 0
ac dec 10 $flo $fhi
let cx = imag(1/v(xdut.xn))/(2*pi*real(frequency))*1e15
ac lin 1 $fhi $fhi
let cx_hi_ff = imag(1/v(xdut.xn))/(2*pi*real(frequency))*1e15
alter ix ac = 0
alter iout ac = 1
ac dec 10 $flo $fhi
let cout = imag(1/v(xdut.outp))/(2*pi*real(frequency))*1e15
let freq_mhz = real(frequency)/1e6
ac lin 1 $fhi $fhi
let cout_hi_ff = imag(1/v(xdut.outp))/(2*pi*real(frequency))*1e15

* ---------------------------------------------------------------------------
* Worst imbalance over the band
* ---------------------------------------------------------------------------
setplot ac3
let cx = ac1.cx
let cx_hi_ff = ac2.cx_hi_ff
let cout_hi_ff = ac4.cout_hi_ff
if length(cx) ne length(cout)
  echo "Error: balance: the two sweeps have $&length(cx) and $&length(cout) points"
  quit 1
end
let cx_lo_ff = cx[0]
let cout_lo_ff = cout[0]
let imbalance = (cx - cout)/cout*100
let top_pct = (cx_hi_ff - cout_hi_ff)/cout_hi_ff*100
let worst_high = max(maximum(imbalance), top_pct)
let worst_low = min(minimum(imbalance), top_pct)
if abs(worst_high) >= abs(worst_low)
  let balance_pct = worst_high
else
  let balance_pct = worst_low
end
let points = length(imbalance) + 1
set wr_singlescale
set wr_vecnames
wrdata balance_band.txt freq_mhz cx cout imbalance
echo "points = $&points"
echo "cx_lo_ff = $&cx_lo_ff"
echo "cout_lo_ff = $&cout_lo_ff"
echo "cx_hi_ff = $&cx_hi_ff"
echo "cout_hi_ff = $&cout_hi_ff"
echo "top_pct = $&top_pct"
echo "balance_pct = $&balance_pct"
.endc
