* Dalia noise: estimate of the sampled noise at gain 40
* ---------------------------------------------------------------------------
* An estimate, since ngspice has no periodic noise analysis and its devices
* are silent in transient. Two .noise runs with the phase nets held:
*  reset:   the summing-node noise that the reset switch freezes, referred
*           to the input by C_X/Cs, and the kT/C noise that the input
*           switches leave on the Cs input plates;
*  amplify: the output noise at gain 40, referred by the gain of 40.
* Noise below 100 Hz is left out, since the double sampling at 2 kS/s
* removes it. ngspice integrates each spectrum to an rms voltage; the
* terms add in power. Correlated parts of the reset and plate terms are
* counted twice, so the estimate errs high.
* The amplifier with its phases held is static_amp in the fixture.
* ---------------------------------------------------------------------------
.include spice/dalia.sp
.include benches/fixture.sp
.options method=gear reltol=1e-4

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

vsig    sig   0 dc 0 ac 1
vbody   body  0 0
xdut    p1 p1b p1d p1db p2 p2b range latch sig body vdd vss static_amp

.control
set num_threads=1
op
let highv = v(vdd)
set high = "$&highv"

* C_X over Cs: Cs, Cf, Cf2 and C_bal are 50 units of 151.6 fF, and the OTA
* gate, wiring and junctions add 0.11 pF
let cx_over_cs = 7.69/6.06
set cxcs = "$&cx_over_cs"

* amplify at gain 40
noise v(xdut.outp,xdut.outn) vsig dec 20 100 1g
let amplify_uv = onoise_total/40*1e6
set amplify = "$&amplify_uv"

* reset
alter vp1 dc = $high
alter vp1b dc = 0
alter vp1d dc = $high
alter vp1db dc = 0
alter vp2 dc = 0
alter vp2b dc = $high
noise v(xdut.xp,xdut.xn) vsig dec 20 100 1g
let reset_uv = onoise_total*$cxcs*1e6
set reset = "$&reset_uv"
noise v(xdut.xnet.ap,xdut.xnet.an) vsig dec 20 100 1g
let sampling_uv = onoise_total*1e6

let amplify_uv = $amplify
let reset_uv = $reset
let noise_uv = sqrt(amplify_uv^2 + reset_uv^2 + sampling_uv^2)
echo "noise_uv is an estimate from .noise of both phases and the kT/C of the plates"
print amplify_uv reset_uv sampling_uv noise_uv
.endc
