* Dalia ota_gain: OTA gain over the swing as the loop sees it
* ---------------------------------------------------------------------------
* The OTA sits as in the amplify phase: the real CMFB with its phases held
* (pair A on CMC), the summing nodes at VCM plus the common-mode drift
* that the amp bench reaches (xcm), and the outputs loaded by the network
* at gain 40, whose switches leak, and the next stage. The gain is read at the output levels of the amp
* bench (0.36 V differential), as the secant between the two signs, which
* is what the loop sees between two frames.
* With the outputs then held, it reads the summing-node capacitance and
* conductance and the feedback capacitance for the channel model.
* ---------------------------------------------------------------------------
.include $ROOT/spice/ota.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/cmfb.sp
.include $ROOT/spice/cap_arrays.sp
.include $ROOT/spice/network.sp
.include $ROOT/benches/fixture.sp
.param xcm=0

* ---------------------------------------------------------------------------
* supplies and bias
* ---------------------------------------------------------------------------
vdd_ota   vdd_ota  0  {vdd}
vdd_bias  vdd_bias 0  {vdd}
ibias     vdd_bias ibias_pin 50n

xbias ibias_pin vbp vbpc vbn vbt vcm vdd_bias 0 bias

* ---------------------------------------------------------------------------
* OTA, CMFB in the amplify phase, network and next-stage loads
* ---------------------------------------------------------------------------
xota    xp xn outp outn cmc vbp vbpc vbt vdd_ota 0 ota

vp2     p2    0 {vdd}
vp2b    p2b   0 0
vp1d    p1d   0 0
vp1db   p1db  0 {vdd}
xcmfb   outp outn cmc vcm vbn p1d p1db p2 p2b vdd_ota 0 cmfb

* CMC floats on the sense pair in amplify. A 1 GH inductor from a DC model
* of the sense pair's charge sets the operating point and is open above
* 1 Hz. The model's slope is one near its operating point and the tanh
* bounds it, since an unbounded model lets the DC sweep find a false state
* with CMC below ground.
ecmfb   cmdc  0 vol='v(vbn) + 0.3*tanh(((v(outp) + v(outn))/2 - v(vcm))/0.3)'
ldccm   cmdc  cmc 1g

* The network in amplify at gain 40 loads the outputs with its switches,
* C_bo and Cf, and the next stage tracks. The inductors give the floating
* input plates their DC level.
vp1     p1    0 0
vp1b    p1b   0 {vdd}
vgo     go    0 0
vgob    gob   0 {vdd}
vgv     gv    0 {vdd}
vgvb    gvb   0 0
xnet    vcm vcm xp xn outp outn vcm go gob gv gvb p1 p1b p1d p1db p2 p2b vdd_ota 0 network
ldcap   vcm   xnet.ap 1g
ldcan   vcm   xnet.an 1g
vhold   hold  0   0
vholdb  holdb 0   {vdd}
xnsp    outp hold holdb vdd_ota 0 nextstage
xnsn    outn hold holdb vdd_ota 0 nextstage

* ---------------------------------------------------------------------------
* differential input around the summing-node common mode
* ---------------------------------------------------------------------------
vdiff   diff 0    dc 0 ac 1
vxcm    xcm  vcm  {xcm}
einp    xp   xcm  diff 0  0.5
einn    xn   xcm  diff 0 -0.5

* Output holds for the loop capacitances: 1 aF until altered to 1 F, so
* the gain sweeps see no load from them.
chop    outp  hop  1e-18
chon    outn  hon  1e-18
vhop    hop   0    dc 0 ac 0
vhon    hon   0    dc 0 ac 0

.nodeset v(outp)=0.6 v(outn)=0.6 v(cmc)=0.22 v(vcm)=0.6

.control
set num_threads=1

* ---------------------------------------------------------------------------
* operating point and headroom of the output branches
* ---------------------------------------------------------------------------
op
let i_ota_na  = -i(vdd_ota)*1e9
let i_bias_na = -i(vdd_bias)*1e9
let vcm_v     = v(vcm)
let cmc_v     = v(cmc)
let vsd_src_mv  = (v(vdd_ota) - v(xota.fold_p))*1e3
let vds_sink_mv = v(xota.sink_p)*1e3
print i_ota_na i_bias_na vcm_v cmc_v vsd_src_mv vds_sink_mv

* ---------------------------------------------------------------------------
* DC sweeps of the differential input
* ---------------------------------------------------------------------------
* Each sweep starts from the operating point at zero and runs outwards, so
* neither starts from a saturated state that it may not leave. It ends at
* the first of its ranges that carries the output past the swing, because
* deep in saturation the DC solution of the drawn OTA at ff, 1.32 V, 0 C
* folds back on itself and ngspice falls back on source stepping there.
foreach side 1 2
  if $side = 1
    set sense = 1
  else
    set sense = -1
  end
  foreach range 20 40 80 160 320 600
    let sweep_end = $sense*$range*1e-6
    let sweep_step = $sense*0.2e-6
    dc vdiff 0 $&sweep_end $&sweep_step
    let sign  = $sense
    let vod   = v(outp) - v(outn)
    let swing = v(outp) - v(vcm)
    if vecmax(sign*vod) >= 0.45 & vecmax(sign*swing) >= 0.22
      break
    end
  end
  let gain  = deriv(vod)
  let reach = sign*vecmax(sign*vod)
  if sign*reach < 0.4
    echo "sweep short of the swing, no gain figure"
    quit 1
  end
  let level = sign*0.36
  let edge = sign*0.2
  meas dc vid_at find diff when vod=$&level
  meas dc a_at_level find gain when vod=$&level
  meas dc a_at_edge find gain when swing=$&edge
  if a_at_level < 0
    echo "OUTP - OUTN falls with XP - XN, sign is wrong"
    quit 1
  end
  if $side = 1
    set vidpos = "$&vid_at"
    set alevelpos = "$&a_at_level"
    set aedgepos = "$&a_at_edge"
  else
    set vidneg = "$&vid_at"
    set alevelneg = "$&a_at_level"
    set aedgeneg = "$&a_at_edge"
  end
  let k = 1
  while k < 5
    let target = sign*0.05*k
    meas dc a_profile find gain when swing=$&target
    let a_profile_db = db(a_profile)
    echo "profile swing $&target gain_db $&a_profile_db"
    let k = k + 1
  end
end
let a_secant_db = db(0.72/($vidpos - $vidneg))
let lowest = vector(4)
let lowest[0] = $alevelpos
let lowest[1] = $alevelneg
let lowest[2] = $aedgepos
let lowest[3] = $aedgeneg
let a_min_db = db(vecmin(lowest))
print a_secant_db a_min_db

* ---------------------------------------------------------------------------
* small signal open loop
* ---------------------------------------------------------------------------
ac dec 40 10 100meg
let aod     = v(outp) - v(outn)
let aod_mag = mag(aod)
let aod_ph  = 180/pi*cph(aod)
meas ac ugf when aod_mag=1 fall=1
meas ac ph_ugf find aod_ph at=ugf
let ugf_khz = ugf/1e3
let pm_open_deg = 180 + ph_ugf
print ugf_khz pm_open_deg

* ---------------------------------------------------------------------------
* summing-node capacitance and conductance with the outputs held
* ---------------------------------------------------------------------------
* Values pass between analyses as variables, since each analysis makes a
* plot of its own.
alter chop = 1
alter chon = 1
alter vdiff ac = 1
ac dec 10 1k 20k
let c_each = imag(i(einn) - i(einp))/(2*pi*real(frequency))
let c_mean = mean(c_each)*1e12
let c_spread = (vecmax(c_each) - vecmin(c_each))/mean(c_each)*100
set cx_loop = "$&c_mean"
set spread = "$&c_spread"
if $spread > 1
  echo "the summing-node capacitance is not flat from 1 kHz to 20 kHz ($spread %)"
  quit 1
end

* Re(Y) = G + R (w C)^2 through the switches, so G is taken at f -> 0
ac lin 4 100 400
let g_each = real(i(einn) - i(einp))
let g_zero = (4*g_each[0] - g_each[1])/3*1e9
set gx_loop = "$&g_zero"

alter vdiff ac = 0
alter vhop ac = 0.5
alter vhon ac = -0.5
ac dec 10 1k 20k
let c_each = imag(i(einn) - i(einp))/(2*pi*real(frequency))
let c_mean = mean(c_each)*1e15
set cfb_loop = "$&c_mean"
echo "cx_loop_pf = $cx_loop"
echo "gx_loop_ns = $gx_loop"
echo "cfb_loop_ff = $cfb_loop"
.endc
.end
