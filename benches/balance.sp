* Dalia balance: capacitance at the two terminals of the reset switch
* ---------------------------------------------------------------------------
* The rise time of P1B, the edge that opens S_R, is measured first on the
* clock generator. The amplifier is then held as just after edge 1 (S_R
* open, S_I and the far-plate switches to VCM closed, the next stage
* tracking), and an .ac current into each terminal of S_R reads its
* capacitance at the frequency whose time constant is a tenth of that rise
* time. Only paths with an R C below about a tenth of the turn-off time
* count there, as they do when S_R lets go of its channel charge.
* ---------------------------------------------------------------------------
.include spice/dalia.sp
.include benches/fixture.sp
.param fall=1
.options method=gear reltol=1e-4

vdd     vdd   0 {vdd}
vss     vss   0 0

* clock generator loaded by a network, for the rise time of P1B; fall 1
* ties EDGE high, fall 4 low, any other fall stops the run
xclock  clk edge cp1 cp1b cp1d cp1db cp2 cp2b vdd vss clockgen
vclk    clks  0 pulse({vdd} 0 200n 5n 5n 1u 2u)
rclk    clks  clk 1k
xedge   edge  0 edgepin fall={fall}
vmid    mid   0 0.6
xload   mid mid mid mid mid mid mid 0 vdd vdd 0 cp1 cp1b cp1d cp1db cp2 cp2b vdd vss network

* amplifier as just after edge 1
vp1     p1    0 0
vp1b    p1b   0 {vdd}
vp1d    p1d   0 {vdd}
vp1db   p1db  0 0
vp2     p2    0 0
vp2b    p2b   0 {vdd}
vrange  range 0 0
vlatch  latch 0 {vdd}
vbody   body  0 0
xdut    p1 p1b p1d p1db p2 p2b range latch body body vdd vss static_amp

.nodeset v(cp1)={vdd} v(cp1b)=0 v(cp1d)={vdd} v(cp1db)=0 v(cp2)=0 v(cp2b)={vdd}

* probes on the XN side of the switch and on OUTP
ix      0 xdut.xn   dc 0 ac 0
iout    0 xdut.outp dc 0 ac 0

.control
set num_threads=1
save cp1b vdd xdut.xn xdut.outp
tran 20p 400n 150n uic
let high = v(vdd)[0]
meas tran t_lo when v(cp1b)=$&high*0.1 rise=1
meas tran t_hi when v(cp1b)=$&high*0.9 rise=1
let rise_ns = (t_hi - t_lo)*1e9
let freq = 10/(2*pi*(t_hi - t_lo))
let freq_mhz = freq/1e6
print rise_ns freq_mhz
set fstart = "$&freq"
set fstop = "$&freq"

alter ix ac = 1
ac lin 1 $fstart $fstop
let cx = imag(1/v(xdut.xn))/(2*pi*real(frequency))*1e15
set cxs = "$&cx"

alter ix ac = 0
alter iout ac = 1
ac lin 1 $fstart $fstop
let cout_ff = imag(1/v(xdut.outp))/(2*pi*real(frequency))*1e15
let cx_ff = $cxs
let balance_pct = (cx_ff - cout_ff)/cout_ff*100
print cx_ff cout_ff balance_pct
.endc
