* Dalia ota_gain: OTA gain, bandwidth and bias figures
* ---------------------------------------------------------------------------

.include $ROOT/spice/ota.sp
.include $ROOT/spice/bias.sp

* ---------------------------------------------------------------------------
* supplies and bias
* ---------------------------------------------------------------------------
vdd_ota   vdd_ota  0  {vdd}
vdd_bias  vdd_bias 0  {vdd}
ibias     vdd_bias ibias_pin 50n

xbias ibias_pin vbp vbpc vbn vbnc vbt vcm vdd_bias 0 bias

* ---------------------------------------------------------------------------
* OTA with 1.6 pF loads
* ---------------------------------------------------------------------------
xota inp inn outp outn cmc vbp vbpc vbnc vbt vdd_ota 0 ota
cload_p outp 0 1.6p
cload_n outn 0 1.6p

* ---------------------------------------------------------------------------
* bench-only common-mode loop
* ---------------------------------------------------------------------------
* An ideal loop holds the output common mode at VCM, so CMC sits near VBN.
* The source is tied to ground, not stacked on VBN, and limited to VBN +- 0.3 V
* by the tanh. A source stacked on VBN found a false operating point with CMC
* at -72 V, and the gate current of the sinks then loaded VBN.
ecmfb cmc 0 value={v(vbn) + 0.3*tanh(1000*((v(outp)+v(outn))/2 - v(vcm)))}

* ---------------------------------------------------------------------------
* differential input around VCM
* ---------------------------------------------------------------------------
vdiff   diff 0    dc 0 ac 1
einp    inp  vcm  diff 0  0.5
einn    inn  vcm  diff 0 -0.5

* operating-point hint for the high-impedance outputs
.nodeset v(outp)=0.6 v(outn)=0.6 v(cmc)=0.22 v(vcm)=0.6

.control
set num_threads=1

* ---------------------------------------------------------------------------
* operating point
* ---------------------------------------------------------------------------
op
let i_ota_na  = -i(vdd_ota)*1e9
let i_bias_na = -i(vdd_bias)*1e9
let gm_in_us  = @n.xota.xinp.nsg13_lv_nmos[gm]*1e6
let id_in_na  = @n.xota.xinp.nsg13_lv_nmos[ids]*1e9
let i_tail_na = @n.xota.xtail.nsg13_lv_nmos[ids]*1e9
let vcm_v     = v(vcm)
let vbn_v     = v(vbn)
let cmc_v     = v(cmc)
print i_ota_na i_bias_na i_tail_na id_in_na gm_in_us vcm_v vbn_v cmc_v

* ---------------------------------------------------------------------------
* open-loop DC sweep of the differential input
* ---------------------------------------------------------------------------
* The gain is the slope of OUTP - OUTN against the input. The sweep must
* carry each output beyond VCM +- 0.2 V, or the figure is refused.
dc vdiff -400u 400u 0.2u
let vod    = v(outp) - v(outn)
let swing  = v(outp) - v(vcm)
let gain   = deriv(vod)
let inside = abs(swing) le 0.2
let masked = gain*inside + 1e12*(1 - inside)
let swing_max = vecmax(swing)
let swing_min = vecmin(swing)
if swing_max < 0.2 or swing_min > -0.2
  echo "sweep short of the swing, no gain figure"
  quit 1
end
meas dc a0      find gain when swing=0
meas dc a_lower find gain when swing=-0.2
meas dc a_upper find gain when swing=0.2
if a0 < 0
  echo "OUTP - OUTN falls with INP - INN, sign is wrong"
  quit 1
end
let lowest    = vector(3)
let lowest[0] = vecmin(masked)
let lowest[1] = a_lower
let lowest[2] = a_upper
let a0_db     = db(a0)
let a_min_db  = db(vecmin(lowest))
print a0_db a_min_db

* gain profile over the swing
let k = 0
while k < 9
  let target = -0.2 + 0.05*k
  meas dc a_at find gain when swing=$&target
  let a_at_db = db(a_at)
  echo "profile swing $&target gain_db $&a_at_db"
  let k = k + 1
end

* ---------------------------------------------------------------------------
* small signal: 1.6 pF per output, input capacitance at 1 kHz
* ---------------------------------------------------------------------------
ac dec 40 10 100meg
let aod     = v(outp) - v(outn)
let aod_mag = mag(aod)
let aod_ph  = 180/pi*cph(aod)
meas ac ugf when aod_mag=1 fall=1
meas ac ph_ugf find aod_ph at=ugf
let ugf_khz = ugf/1e3
let pm_deg  = 180 + ph_ugf
let cin_ff = abs(imag(i(einp)[80]))/(2*pi*real(frequency[80])*0.5)*1e15
print ugf_khz pm_deg cin_ff
.endc
.end
