* Dalia cosim: the whole amplifier with dalia_ctrl driving RANGE
* ---------------------------------------------------------------------------
* Nineteen frames of 500 us; frame k resets from 500k us and amplifies from
* 500k + 250 us, and the input for a frame steps 100 us before its reset.
* dalia_ctrl runs in Icarus through d_cosim on the bench's CLK, RST_N and
* RANGE_REQ. Reset is pulsed in frame 0. RANGE_REQ moves in mid-reset
* (frame 2), mid-amplify (frame 5), 1 us before a CLK rise (frame 9), 2 us
* after one (frame 11), 1 us after a CLK fall (frame 13) and 1 us before
* one (frame 15). The inputs follow the range that the controller should
* choose: 9 mV differential at gain 40, 36 mV at gain 10, from 0 V in
* frame 0, where the coupling capacitors take their charge.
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
vsigp   sigp 0 pwl(0 0  399u 0  400u -4.5m  899u -4.5m  900u 4.5m  1399u 4.5m  1400u -4.5m
+                1899u -4.5m  1900u 18m  2399u 18m  2400u -18m  2899u -18m  2900u 18m
+                3399u 18m  3400u -4.5m  3899u -4.5m  3900u 4.5m  4399u 4.5m  4400u 4.5m
+                4899u 4.5m  4900u -4.5m  5399u -4.5m  5400u 18m  5899u 18m  5900u 18m
+                6399u 18m  6400u -4.5m  6899u -4.5m  6900u 4.5m  7399u 4.5m  7400u 18m
+                7899u 18m  7900u -18m  8399u -18m  8400u 4.5m  8899u 4.5m  8900u -4.5m)
esign   sign 0 sigp 0 -1

* next-stage phases
* the next stage tracks from 5 us after each CLK fall to the CLK rise
vhold   hold  0 pulse({vdd} 0 255u 5n 5n 245u 500u)
vholdb  holdb 0 pulse(0 {vdd} 255u 5n 5n 245u 500u)

* clock pin through 1 kOhm with 5 ns edges
vclk    clks 0 pulse({vdd} 0 250u 5n 5n 250u 500u)

* ---------------------------------------------------------------------------
* Controller
* ---------------------------------------------------------------------------
vrst    rst_n 0 pwl(0 {vdd}  20u {vdd}  20.005u 0  60u 0  60.005u {vdd})
vreq    req   0 pwl(0 0  1100u 0  1100.005u {vdd}  2900u {vdd}  2900.005u 0  4999u 0  4999.005u {vdd}
+                5502u {vdd}  5502.005u 0  6751u 0  6751.005u {vdd}  7749u {vdd}  7749.005u 0)

* One threshold for both levels: between two thresholds the bridge sends
* an unknown, and 0-x-1 is two rising edges to the controller.
.model logic_in  adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd})
.model logic_out dac_bridge (out_low=0 out_high={vdd} t_rise=5n t_fall=5n)
.model ctrl      d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ctrl_cosim.vvp"]

ain     [clks rst_n req] [dclk drst_n dreq] logic_in
actrl   [dclk drst_n dreq] [drange dvalid] ctrl
aout    [drange dvalid] [ranges valid] logic_out
rvalid  valid 0 1meg

* CMC and the summing nodes start from their reset levels
* the next stage starts holding, its capacitors near VCM
.ic v(xh.xdut.cmc)=0.25 v(outp)=0.6 v(outn)=0.6 v(xh.xnsp.samp)=0.6 v(xh.xnsn.samp)=0.6
.nodeset v(xh.xdut.p1)={vdd} v(xh.xdut.p1b)=0 v(xh.xdut.p1d)={vdd} v(xh.xdut.p1db)=0 v(xh.xdut.p2)=0 v(xh.xdut.p2b)={vdd}

.control
set num_threads=1
save xh.inp xh.inn outp outn xh.range valid req clks
tran 20n 9.5m 0 1u
let vdiffin = v(xh.inp) - v(xh.inn)
let vdiffout = v(outp) - v(outn)
set tranplot = $curplot

* ---------------------------------------------------------------------------
* One row a frame
* ---------------------------------------------------------------------------
* RANGE is read at the sampling instant, VALID just before the CLK rise
* that ends the frame (where the receiver samples it with the output) and
* RANGE_REQ just before the CLK rise that starts it.
let frames = 19
let fin = vector(frames)
let fout = vector(frames)
let frange = vector(frames)
let fvalid = vector(frames)
let frequest = vector(frames)
let k = 0
while k < frames
  let tsample = 500u*k + 250u
  let tend = 500u*(k + 1) - 50n
  let tstart = 500u*k + 1n
  if k > 0
    let tstart = 500u*k - 500n
  end
  meas tran vin_k find vdiffin at=$&tsample
  meas tran vout_k find vdiffout at=$&tend
  meas tran range_k find v(xh.range) at=$&tsample
  meas tran valid_k find v(valid) at=$&tend
  meas tran request_k find v(req) at=$&tstart
  let fin[k] = vin_k
  let fout[k] = vout_k
  let frange[k] = range_k
  let fvalid[k] = valid_k
  let frequest[k] = request_k
  let k = k + 1
end

set table = $curplot
setplot new
let frame = vector(19)
setscale frame
let vin = {$table}.fin
let vout = {$table}.fout
let range = {$table}.frange
let valid = {$table}.fvalid
let request = {$table}.frequest
set wr_singlescale
set wr_vecnames
wrdata frames.txt vin vout range valid request

* ---------------------------------------------------------------------------
* Waveforms every 2 us, for the datasheet
* ---------------------------------------------------------------------------
setplot new
compose time start=0 stop=9.5m step=2u
setscale time
let vout = interpolate({$tranplot}.vdiffout)
let clk = interpolate({$tranplot}.v(clks))
let request = interpolate({$tranplot}.v(req))
let range = interpolate({$tranplot}.v(xh.range))
let valid = interpolate({$tranplot}.v(valid))
wrdata waves.txt vout clk request range valid
.endc
