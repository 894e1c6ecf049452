* Dalia model_transistor: transistor gain at range 40
* ---------------------------------------------------------------------------
* Five frames at range 40, the input on each electrode stepping in the
* amplify phase before each frame: 0, +4.5, -4.5, +2.25 and -2.25 mV.
* benches/model.py fits the gain to frames 1 to 4 and runs the channel
* model on the same inputs.
* ---------------------------------------------------------------------------
.include $ROOT/spice/dalia.sp
.include $ROOT/benches/fixture.sp
.param fall=1

* The clock generator's hold-off switching 50 ns after a CLK fall left
* the time step stuck at ff, 1.32 V, 0 C on the extracted top level; the
* charge error held to 0.1 fC, as in the offset bench, carries it through.
.options method=gear reltol=1e-4 chgtol=1e-16

* supplies and bias
vdd     vdd  0    {vdd}
vss     vss  0    0
ibias   vdd  ibias 50n

* amplifier on its board
xh      sigp sign clks ranges hold holdb ibias outp outn vcm vdd vss testbed fall={fall}

* electrodes; the input of a frame steps in the amplify phase before it
vsigp   sigp 0 pwl(0 0  399u 0  400u 0.0045  899u 0.0045  900u -0.0045  1399u -0.0045  1400u 0.00225  1899u 0.00225  1900u -0.00225)
esign   sign 0 sigp 0 -1

* next-stage phases, clock and range pins as in the amp bench
vhold   hold  0 pulse({vdd} 0 255u 5n 5n 245u 500u)
vholdb  holdb 0 pulse(0 {vdd} 255u 5n 5n 245u 500u)
vclk    clks 0 pulse({vdd} 0 250u 5n 5n 250u 500u)
vrange  ranges 0 0

.ic v(xh.xdut.cmc)=0.25 v(outp)=0.6 v(outn)=0.6 v(xh.xnsp.samp)=0.6 v(xh.xnsn.samp)=0.6
.nodeset v(xh.xdut.p1)={vdd} v(xh.xdut.p1b)=0 v(xh.xdut.p1d)={vdd} v(xh.xdut.p1db)=0 v(xh.xdut.p2)=0 v(xh.xdut.p2b)={vdd}

.control
set num_threads=1
save xh.inp xh.inn outp outn xh.range xh.xdut.xp xh.xdut.xn
tran 20n 2500u 0 1u
let t_end = time[length(time) - 1]
if t_end < 2499.99u
  echo "the transient stopped early"
  quit 1
end
let vdiffin = v(xh.inp) - v(xh.inn)
let vdiffout = v(outp) - v(outn)
let vdiffx = v(xh.xdut.xp) - v(xh.xdut.xn)

let frames = 5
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

* in-loop OTA gain between the first two frames of opposite sign
meas tran out_pos find vdiffout at=999.95u
meas tran out_neg find vdiffout at=1499.95u
meas tran x_pos find vdiffx at=999.95u
meas tran x_neg find vdiffx at=1499.95u
let inloop_gain_db = db((out_pos - out_neg)/(x_pos - x_neg))
print inloop_gain_db

set table = $curplot
setplot new
let frame = vector(5)
setscale frame
let vin = {$table}.fin
let vout = {$table}.fout
let range = {$table}.frange
set wr_singlescale
set wr_vecnames
wrdata frames.txt vin vout range
.endc
.end
