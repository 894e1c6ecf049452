* Dalia vcm_load: VCM under load, bias current and start-up
* ---------------------------------------------------------------------------

.include $ROOT/spice/bias.sp

* ---------------------------------------------------------------------------
* supply, reference current and VCM load
* ---------------------------------------------------------------------------
* The supply ramps from zero over 100 us for the start-up run, and the DC
* runs take its final value.
vdd       vdd      0  dc {vdd} pwl(0 0 100u {vdd})
ibias     vdd      ibias_pin  50n
iload     vcm      0  0

xbias ibias_pin vbp vbpc vbn vbt vcm vdd 0 bias

.control
set num_threads=1

* ---------------------------------------------------------------------------
* VCM unloaded and sourcing 140 nA
* ---------------------------------------------------------------------------
op
let vcm_v     = v(vcm)
let i_bias_na = -i(vdd)*1e9
let vbn_v     = v(vbn)
let vbp_v     = v(vbp)
let vbpc_v    = v(vbpc)
let vbt_v     = v(vbt)
print vcm_v i_bias_na vbn_v vbp_v vbpc_v vbt_v
set dc_vcm  = $&vcm_v
set dc_vbn  = $&vbn_v
set dc_vbp  = $&vbp_v
set dc_vbpc = $&vbpc_v
set dc_vbt  = $&vbt_v
alter iload dc=140n
op
let vcm_140n_v     = v(vcm)
let i_bias_140n_na = -i(vdd)*1e9
print vcm_140n_v i_bias_140n_na

* ---------------------------------------------------------------------------
* start-up from a 100 us supply ramp, no load
* ---------------------------------------------------------------------------
* Each bias level must land on its DC value by 400 us, and the time VCM
* takes to reach 99% of it is printed.
alter iload dc=0
tran 0.5u 400u uic
meas tran vcm_up  find v(vcm)  at=400u
meas tran vbn_up  find v(vbn)  at=400u
meas tran vbp_up  find v(vbp)  at=400u
meas tran vbpc_up find v(vbpc) at=400u
meas tran vbt_up  find v(vbt)  at=400u
let errors = abs(vector(5))
let errors[0] = abs(vcm_up  - $dc_vcm)
let errors[1] = abs(vbn_up  - $dc_vbn)
let errors[2] = abs(vbp_up  - $dc_vbp)
let errors[3] = abs(vbpc_up - $dc_vbpc)
let errors[4] = abs(vbt_up  - $dc_vbt)
let startup_err_mv = 1e3*vecmax(errors)
print startup_err_mv
let vcm_thr = 0.99*$dc_vcm
meas tran vcm_ready when v(vcm)=$&vcm_thr cross=1
let vcm_ready_us = vcm_ready*1e6
print vcm_ready_us
.endc
.end
