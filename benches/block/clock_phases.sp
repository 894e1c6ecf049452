* Dalia clock_phases: phase order, gaps and current of clockgen
* ---------------------------------------------------------------------------

.include $ROOT/spice/clockgen.sp
.options method=gear reltol=1e-4
.param fall=1

* ---------------------------------------------------------------------------
* supply and CLK
* ---------------------------------------------------------------------------
vsupply  vdd         0    {vdd}
vclk     clk_source  0    pulse({vdd} 0 250u 5n 5n {250u-5n} 500u)
rclk     clk_source  clk  1k

* ---------------------------------------------------------------------------
* generator and phase loads
* ---------------------------------------------------------------------------
xclock  clk p1 p1b p1d p1db p2 p2b vdd 0 clockgen fall={fall}

xload_p1    p1    0  cap_cmim w=9.3u  l=9.3u
xload_p1b   p1b   0  cap_cmim w=6.8u  l=6.8u
xload_p1d   p1d   0  cap_cmim w=14.1u l=14.1u
xload_p1db  p1db  0  cap_cmim w=14.1u l=14.1u
xload_p2    p2    0  cap_cmim w=14.1u l=14.1u
xload_p2b   p2b   0  cap_cmim w=14.1u l=14.1u

* Start in the reset phase. Without these the operating point falls back
* to source stepping at some corners.
.nodeset v(p1)={vdd} v(p1b)=0 v(p1d)={vdd} v(p1db)=0 v(p2)=0 v(p2b)={vdd}

.save v(clk) v(vdd) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) i(vsupply)

.control
set num_threads=1
tran 1n 1m 0 100n

* ---------------------------------------------------------------------------
* edge thresholds
* ---------------------------------------------------------------------------
let supply = v(vdd)[0]
let low    = 0.1*supply
let half   = 0.5*supply
let high   = 0.9*supply

* Measures are sent to /dev/null, so only the figures print as name = number.
* Gaps run from the end of one edge (10% or 90% of the supply, reached
* by both signals of the pair) to the start of the next (90% or 10%,
* left by either signal), so a slow edge shortens its own gap.

* ---------------------------------------------------------------------------
* edges 4 and 5, CLK rise at 500 us
* ---------------------------------------------------------------------------
meas tran p2_off     trig at=500u  targ v(p2)    val=low   fall=1  td=490u  > /dev/null
meas tran p2b_off    trig at=500u  targ v(p2b)   val=high  rise=1  td=490u  > /dev/null
meas tran p1_on      trig at=500u  targ v(p1)    val=low   rise=1  td=490u  > /dev/null
meas tran p1b_on     trig at=500u  targ v(p1b)   val=high  fall=1  td=490u  > /dev/null
meas tran p1d_on     trig at=500u  targ v(p1d)   val=low   rise=1  td=490u  > /dev/null
meas tran p1db_on    trig at=500u  targ v(p1db)  val=high  fall=1  td=490u  > /dev/null

* ---------------------------------------------------------------------------
* edges 1 to 3, CLK fall at 750 us
* ---------------------------------------------------------------------------
meas tran p1_off     trig at=750u  targ v(p1)    val=low   fall=1  td=740u  > /dev/null
meas tran p1b_off    trig at=750u  targ v(p1b)   val=high  rise=1  td=740u  > /dev/null
meas tran p1d_start  trig at=750u  targ v(p1d)   val=high  fall=1  td=740u  > /dev/null
meas tran p1db_start trig at=750u  targ v(p1db)  val=low   rise=1  td=740u  > /dev/null
meas tran p1d_off    trig at=750u  targ v(p1d)   val=low   fall=1  td=740u  > /dev/null
meas tran p1db_off   trig at=750u  targ v(p1db)  val=high  rise=1  td=740u  > /dev/null
meas tran p2_on      trig at=750u  targ v(p2)    val=low   rise=1  td=740u  > /dev/null
meas tran p2b_on     trig at=750u  targ v(p2b)   val=high  fall=1  td=740u  > /dev/null
meas tran p1_top     trig at=750u  targ v(p1)    val=high  fall=1  td=740u  > /dev/null
meas tran p1_mid     trig at=750u  targ v(p1)    val=half  fall=1  td=740u  > /dev/null
meas tran p1b_mid    trig at=750u  targ v(p1b)   val=half  rise=1  td=740u  > /dev/null
meas tran p1b_bottom trig at=750u  targ v(p1b)   val=low   rise=1  td=740u  > /dev/null

* ---------------------------------------------------------------------------
* supply current over the second frame
* ---------------------------------------------------------------------------
meas tran charge integ i(vsupply) from=500u to=1m > /dev/null

* ---------------------------------------------------------------------------
* figures
* ---------------------------------------------------------------------------
let gap12_ns        = (min(p1d_start, p1db_start) - max(p1_off, p1b_off))*1e9
let gap23_ns        = (min(p2_on, p2b_on) - max(p1d_off, p1db_off))*1e9
let gap45_ns        = (min(min(p1_on, p1b_on), min(p1d_on, p1db_on)) - max(p2_off, p2b_off))*1e9
let p1_fall_ns      = (p1_off - p1_top)*1e9
let p1b_rise_ns     = (p1b_off - p1b_bottom)*1e9
let p1b_lag_ns      = (p1b_mid - p1_mid)*1e9
let i_avg_na        = -charge/500u*1e9
let lower_p1p2      = v(p1)*(v(p1) le v(p2)) + v(p2)*(v(p1) gt v(p2))
let lower_p1dp2     = v(p1d)*(v(p1d) le v(p2)) + v(p2)*(v(p1d) gt v(p2))
let overlap_p1p2_v  = vecmax(lower_p1p2)
let overlap_p1dp2_v = vecmax(lower_p1dp2)

print gap12_ns gap23_ns gap45_ns p1_fall_ns p1b_rise_ns p1b_lag_ns i_avg_na overlap_p1p2_v overlap_p1dp2_v
.endc

.end
