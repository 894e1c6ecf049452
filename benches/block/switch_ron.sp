* Dalia switch_ron: on-resistance of the network switches
* ---------------------------------------------------------------------------
* Each switch carries 10 mV at a common level swept across the supply.
* The sizes are those of spice/network.sp.
* S_R is read at the corner's own VCM, which the bias cell makes first,
* the transmission gates at their worst level between 0.1 V and
* vdd - 0.1 V.
* ---------------------------------------------------------------------------
.include $ROOT/spice/bias.sp
.param level=0.58

vdd     vdd  0 {vdd}
vlev    a    0 {level}

* bias cell for the corner's VCM
vdd_bias vdd_bias 0 {vdd}
ibias   vdd_bias ibias 50n
xbias   ibias vbp vbpc vbn vbt vcm vdd_bias 0 bias

* S_R, PMOS, gate low
vsr     a1   a 0.01
xsr     a1   0    a   vdd sg13_lv_pmos w=0.8u l=1u
* S_I transmission gate, 4 um long
vsi     a2   a 0.01
xsin    a2   vdd  a   0   sg13_lv_nmos w=0.15u l=4u
xsip    a2   0    a   vdd sg13_lv_pmos w=0.15u l=4u
* S_F and S_G transmission gate to the output, minimum area
vsf     a4   a 0.01
xsfn    a4   vdd  a   0   sg13_lv_nmos w=0.15u l=0.13u
xsfp    a4   0    a   vdd sg13_lv_pmos w=0.3u  l=0.13u
* S_F and S_G transmission gate to VCM, 8 um long; the CMFB's pair B
* sense switches are the same gate
vsfv    a5   a 0.01
xsfvn   a5   vdd  a   0   sg13_lv_nmos w=0.15u l=8u
xsfvp   a5   0    a   vdd sg13_lv_pmos w=0.15u l=8u
* S_S transmission gate
vss2    a3   a 0.01
xssn    a3   vdd  a   0   sg13_lv_nmos w=1u   l=0.5u
xssp    a3   0    a   vdd sg13_lv_pmos w=2u   l=0.5u

.control
set num_threads=1
op
set vcm_level = "$&v(vcm)"
alter vlev dc = $vcm_level
op
let vcm_v = $vcm_level
let ron_sr_kohm = 0.01/abs(i(vsr))/1e3
print vcm_v ron_sr_kohm
let top = v(vdd) - 0.1
dc vlev 0.1 $&top 0.01
let rsi = 0.01/abs(i(vsi))/1e3
let rsf = 0.01/abs(i(vsf))/1e3
let rss = 0.01/abs(i(vss2))/1e3
let rsfv = 0.01/abs(i(vsfv))/1e3
let ron_si_kohm = maximum(rsi)
let ron_sf_kohm = maximum(rsf)
let ron_ss_kohm = maximum(rss)
let ron_sfv_kohm = maximum(rsfv)
print ron_si_kohm ron_sf_kohm ron_ss_kohm ron_sfv_kohm
* the weak gates hide what lies behind them only while their R_on stays
* high, so their lowest figure counts too
let ron_si_min_kohm = minimum(rsi)
let ron_sfv_min_kohm = minimum(rsfv)
print ron_si_min_kohm ron_sfv_min_kohm
.endc
