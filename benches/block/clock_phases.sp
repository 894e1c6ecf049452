* Dalia clock_phases: phase order, gaps, edges and current of clockgen
* ---------------------------------------------------------------------------
* The clock generator drives every gate of the amplifier on its phases: the
* network, the CMFB and the range latch, with their signal nodes held at
* the reset level, and the routes of the phases (phase_load in the
* fixture). It runs two frames at each edge setting, EDGE high for fall 1
* and low for fall 4.
* ---------------------------------------------------------------------------
.include $ROOT/spice/dalia.sp
.include $ROOT/benches/fixture.sp
* The hold-off switching of the extracted clock generator left the time
* step stuck 84 ns after a CLK fall at ff_hot; the charge error held to
* 0.1 fC, as in the offset bench, carries it through.
.options method=gear reltol=1e-4 chgtol=1e-16
.param fall=1

* ---------------------------------------------------------------------------
* supplies, CLK and EDGE
* ---------------------------------------------------------------------------
vsupply  vdd         0    {vdd}
vrest    vdd_rest    0    {vdd}
vclk     clk_source  0    pulse({vdd} 0 250u 5n 5n {250u-5n} 500u)
rclk     clk_source  clk  1k
xedge    edge        0    edgepin fall={fall}

* ---------------------------------------------------------------------------
* generator and the amplifier's phase loads
* ---------------------------------------------------------------------------
xclock  clk edge p1 p1b p1d p1db p2 p2b vdd 0 clockgen

vmid     mid   0  0.6
vlow     low   0  0.25
vrange   range 0  0
xload    p1 p1b p1d p1db p2 p2b range mid low vdd_rest 0 phase_load

* Start in the reset phase. Without these the operating point falls back
* to source stepping at some corners.
.nodeset v(p1)={vdd} v(p1b)=0 v(p1d)={vdd} v(p1db)=0 v(p2)=0 v(p2b)={vdd}

.save v(clk) v(vdd) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) i(vsupply)

.control
set num_threads=1
* Vectors made inside the loop belong to that run's plot, so every figure
* is made here first.
let rise_ns    = vector(2)
let gap_ns     = vector(2)
let i_na       = vector(2)
let gap12_ns   = 0
let gap23_ns   = 0
let gap45_ns   = 0
let p1_fall_ns = vector(2)
let p1_lag_ns  = 0
let overlap_v  = 0
let k = 0
foreach f 1 4
  alterparam fall = $f
  reset
  tran 1n 1m 0 100n

  * edge thresholds
  let supply = v(vdd)[0]
  let low    = 0.1*supply
  let half   = 0.5*supply
  let high   = 0.9*supply

  * Measures are sent to /dev/null, so only the figures print as name =
  * number. Gaps run from the end of one edge (10% or 90% of the supply,
  * reached by both signals of the pair) to the start of the next (90% or
  * 10%, left by either signal), so a slow edge shortens its own gap.

  * edges 4 and 5, CLK rise at 500 us
  meas tran p2_off     trig at=500u  targ v(p2)    val=low   fall=1  td=490u  > /dev/null
  meas tran p2b_off    trig at=500u  targ v(p2b)   val=high  rise=1  td=490u  > /dev/null
  meas tran p1_on      trig at=500u  targ v(p1)    val=low   rise=1  td=490u  > /dev/null
  meas tran p1b_on     trig at=500u  targ v(p1b)   val=high  fall=1  td=490u  > /dev/null
  meas tran p1d_on     trig at=500u  targ v(p1d)   val=low   rise=1  td=490u  > /dev/null
  meas tran p1db_on    trig at=500u  targ v(p1db)  val=high  fall=1  td=490u  > /dev/null

  * edges 1 to 3, CLK fall at 750 us
  meas tran p1_off     trig at=750u  targ v(p1)    val=low   fall=1  td=740u  > /dev/null
  meas tran p1b_off    trig at=750u  targ v(p1b)   val=high  rise=1  td=740u  > /dev/null
  meas tran p1d_start  trig at=750u  targ v(p1d)   val=high  fall=1  td=740u  > /dev/null
  meas tran p1db_start trig at=750u  targ v(p1db)  val=low   rise=1  td=740u  > /dev/null
  meas tran p1d_off    trig at=750u  targ v(p1d)   val=low   fall=1  td=740u  > /dev/null
  meas tran p1db_off   trig at=750u  targ v(p1db)  val=high  rise=1  td=740u  > /dev/null
  meas tran p2_on      trig at=750u  targ v(p2)    val=low   rise=1  td=740u  > /dev/null
  meas tran p2b_on     trig at=750u  targ v(p2b)   val=high  fall=1  td=740u  > /dev/null
  meas tran p1b_bottom trig at=750u  targ v(p1b)   val=low   rise=1  td=740u  > /dev/null
  meas tran p1b_mid    trig at=750u  targ v(p1b)   val=half  rise=1  td=740u  > /dev/null
  meas tran p1_mid     trig at=750u  targ v(p1)    val=half  fall=1  td=740u  > /dev/null
  meas tran p1_top     trig at=750u  targ v(p1)    val=high  fall=1  td=740u  > /dev/null

  * supply current of the generator over the second frame
  meas tran charge integ i(vsupply) from=500u to=1m > /dev/null

  let gap12 = min(p1d_start, p1db_start) - max(p1_off, p1b_off)
  let gap23 = min(p2_on, p2b_on) - max(p1d_off, p1db_off)
  let gap45 = min(min(p1_on, p1b_on), min(p1d_on, p1db_on)) - max(p2_off, p2b_off)
  let rise_ns[k] = (p1b_off - p1b_bottom)*1e9
  let p1_fall_ns[k] = (p1_off - p1_top)*1e9
  let gap_ns[k]  = min(gap12, min(gap23, gap45))*1e9
  let i_na[k]    = -charge/500u*1e9

  * P1 and P2, and P1D and P2, must never be high together
  let lower_p1p2  = v(p1)*(v(p1) le v(p2)) + v(p2)*(v(p1) gt v(p2))
  let lower_p1dp2 = v(p1d)*(v(p1d) le v(p2)) + v(p2)*(v(p1d) gt v(p2))
  let overlap = vecmax(lower_p1p2)
  if vecmax(lower_p1dp2) > overlap
    let overlap = vecmax(lower_p1dp2)
  end
  if k eq 0
    let gap12_ns[0]   = gap12*1e9
    let gap23_ns[0]   = gap23*1e9
    let gap45_ns[0]   = gap45*1e9
    let p1_lag_ns[0]  = (p1_mid - p1b_mid)*1e9
  end
  if overlap > overlap_v
    let overlap_v[0] = overlap
  end
  let k = k + 1
end

* ---------------------------------------------------------------------------
* figures
* ---------------------------------------------------------------------------
* p1b_rise is the edge that opens the reset switch; edge_ratio is its
* slow setting over its nominal one.
* The figures live in two plots, so they are echoed by name.
let rise_fall1 = rise_ns[0]
let rise_fall4 = rise_ns[1]
let edge_ratio = rise_ns[1]/rise_ns[0]
let gap_min    = vecmin(gap_ns)
let i_avg      = i_na[0]
echo "gap12_ns = $&gap12_ns"
echo "gap23_ns = $&gap23_ns"
echo "gap45_ns = $&gap45_ns"
echo "gap_min_ns = $&gap_min"
echo "p1b_rise_fall1_ns = $&rise_fall1"
echo "p1b_rise_fall4_ns = $&rise_fall4"
echo "edge_ratio = $&edge_ratio"
let p1_fall1 = p1_fall_ns[0]
let p1_fall4 = p1_fall_ns[1]
echo "p1_fall_fall1_ns = $&p1_fall1"
echo "p1_fall_fall4_ns = $&p1_fall4"
echo "p1_lag_ns = $&p1_lag_ns"
echo "i_avg_na = $&i_avg"
echo "overlap_v = $&overlap_v"
.endc

.end
