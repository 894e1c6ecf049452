* Dalia noise bench
* ---------------------------------------------------------------------------
* noise.sp   sampled input noise at gain 40, an estimate
* ---------------------------------------------------------------------------
.include spice/dalia.sp
.include benches/fixture.sp
.options method=gear reltol=1e-4

* supplies and phases, amplify at range 40 with the next stage tracking
vdd     vdd   0 {vdd}
vss     vss   0 0
vp1     p1    0 0
vp1b    p1b   0 {vdd}
vp1d    p1d   0 0
vp1db   p1db  0 {vdd}
vp2     p2    0 {vdd}
vp2b    p2b   0 0
vrange  range 0 0
vlatch  latch 0 {vdd}
vhold   hold  0 0
vholdb  holdb 0 {vdd}

* amplifier on its electrodes
vsigp   sigp  0 dc 0 ac 1
vsign   sign  0 dc 0 ac 0
xdut    p1 p1b p1d p1db p2 p2b range latch hold holdb sigp sign vdd vss static_amp

* capacitance probes into the summing nodes
ixp     0     xdut.xp  dc 0 ac 0
ixn     0     xdut.xn  dc 0 ac 0

* Output holds for the capacitance reads: 1 aF until altered to 1 F. With
* S_R open the OTA runs open loop, and its gain would multiply the
* coupling of X to the outputs into an excess that falls as 1/f^2 over the
* window of the reads.
chop    xdut.outp 0 1e-18
chon    xdut.outn 0 1e-18

* charge held on the summing nodes when S_R opens, in input volts
* XN holds C_X v(xn) - Cs v(ap), since the Cs of AP sits on XN. Referred
* to the input through Cs, the two held charges read
* v(ap,an) + (C_X/Cs) v(xp,xn), which esuma and esumx form once esumx
* carries the measured C_X/Cs.
esuma   sum   mid  xdut.xnet.ap xdut.xnet.an 1
esumx   mid   0    xdut.xp      xdut.xn      1

.control
set num_threads=1
op
let high = v(vdd)
set high = "$&high"

* ---------------------------------------------------------------------------
* Amplify phase
* ---------------------------------------------------------------------------
* Each band starts at 100 Hz, since the double sampling at 2 kS/s removes
* the noise below.
noise v(xdut.outp,xdut.outn) vsigp dec 20 100 1g
let amplify = onoise_total/40*1e6
set amplify = "$&amplify"

* ---------------------------------------------------------------------------
* Summing-node capacitances just after the P1 fall
* ---------------------------------------------------------------------------
* Between 100 Hz and 1 kHz S_I and S_F hold the plates they close (S_I
* and Cs have their corner near 39 kHz at ss_cold, with S_I at its
* highest R_on), and the DC paths of the fixture are open.
* A spread above 1 % means that this window has moved, and the run is
* stopped. The next stage holds from here on, as it does in reset.
alter vhold dc = $high
alter vholdb dc = 0
alter vp1b dc = $high
alter vp1d dc = $high
alter vp1db dc = 0
alter vp2 dc = 0
alter vp2b dc = $high

alter chop = 1
alter chon = 1
alter vsigp ac = 0
alter ixp ac = 1
alter ixn ac = -1
ac dec 10 100 1k
let cx_each = 2*imag(1/v(xdut.xp,xdut.xn))/(2*pi*real(frequency))
let cx = mean(cx_each)
let cx_spread = (vecmax(cx_each) - vecmin(cx_each))/cx*100
set cx = "$&cx"
set cx_spread = "$&cx_spread"

alter ixp ac = 0
alter ixn ac = 0
alter vsigp ac = 0.5
alter vsign ac = -0.5
ac dec 10 100 1k
let ratio_each = -real(v(xdut.xnet.ap,xdut.xnet.an)/v(xdut.xp,xdut.xn))
let ratio = mean(ratio_each)
let ratio_spread = (vecmax(ratio_each) - vecmin(ratio_each))/ratio*100
set ratio = "$&ratio"
set ratio_spread = "$&ratio_spread"

if $cx_spread > 1 or $ratio_spread > 1
  echo "noise: the summing-node capacitances are not flat from 100 Hz to 1 kHz (C_X $cx_spread %, C_X/Cs $ratio_spread %)"
  quit 1
end
if $ratio < 1
  echo "noise: C_X/Cs reads $ratio, below 1: the plate and summing-node probes do not match"
  quit 1
end

* ---------------------------------------------------------------------------
* Reset phase, sampled when S_R opens
* ---------------------------------------------------------------------------
alter chop = 1e-18
alter chon = 1e-18
alter vp1 dc = $high
alter vp1b dc = 0
alter vsigp ac = 1
alter vsign ac = 0
alter esumx gain = $ratio
noise v(sum) vsigp dec 20 100 1g
let reset = onoise_total*1e6
set reset = "$&reset"

* the two parts alone, for comparison
noise v(xdut.xnet.ap,xdut.xnet.an) vsigp dec 20 100 1g
let plate = onoise_total*1e6
set plate = "$&plate"
noise v(mid) vsigp dec 20 100 1g
let node = onoise_total*1e6
set node = "$&node"

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let cx_pf = $cx*1e12
let cs_pf = $cx/$ratio*1e12
let cx_over_cs = $ratio
let reset_plate_uv = $plate
let reset_node_uv = $node
let amplify_uv = $amplify
let reset_uv = $reset
let noise_uv = sqrt(amplify_uv^2 + reset_uv^2)
echo "noise_uv is an estimate from .noise plus kT/C, as ngspice has no periodic noise analysis"
print cx_pf cs_pf cx_over_cs reset_plate_uv reset_node_uv reset_uv amplify_uv noise_uv
.endc
