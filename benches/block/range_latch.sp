* Dalia range_latch: RANGE latch and Cf2 gating through RANGE edges
* ---------------------------------------------------------------------------
* RANGE moves in the middle of every amplify phase. The latch must keep
* the range taken in the reset phase before, so GO and GV may neither
* change nor glitch until the next reset. Four frames, each checked 200 us
* and 249 us into its amplify phase, and for glitches from the RANGE edge
* to the end of the phase.
* ---------------------------------------------------------------------------
.include $ROOT/spice/rangectl.sp
.options method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* supply, phases and RANGE
* ---------------------------------------------------------------------------
* P1D high in reset, P2 high in amplify, 200 ns apart, 2 kS/s, each
* through 5 kOhm, about the on-resistance of the clock generator's drivers
vdd      vdd    0  {vdd}
vp1d     p1d_source  0  pulse(0 {vdd} 0    5n 5n 249.8u 500u)
vp1db    p1db_source 0  pulse({vdd} 0 0    5n 5n 249.8u 500u)
vp2      p2_source   0  pulse(0 {vdd} 250u 5n 5n 249.8u 500u)
rp1d     p1d_source  p1d   5k
rp1db    p1db_source p1db  5k
rp2      p2_source   p2    5k
vrange   range_pin 0 pulse(0 {vdd} 375u 5n 5n 500u 1000u)
rrange   range_pin range 1k

xdut     range p1d p1db p2 go gob gv gvb vdd 0 rangectl

* the network's S_G gates and the routes to them
cgo      go   0  20f
cgob     gob  0  20f
cgv      gv   0  20f
cgvb     gvb  0  20f

.save v(vdd) v(go) v(gv) v(gob) v(gvb) v(range)

.control
set num_threads=1
tran 20n 2m 0 200n

let supply = v(vdd)[0]
let half   = 0.5*supply
let errors = 0
let worst  = 0

* RANGE is low in the reset of frames 0 and 2 and high in frames 1 and 3
let k = 0
while k < 4
  let level  = k - 2*floor(k/2)
  let edge   = 500u*k + 375u
  let late   = 500u*k + 450u
  let last   = 500u*k + 499u
  meas tran go_late  find v(go) at=$&late  > /dev/null
  meas tran gv_late  find v(gv) at=$&late  > /dev/null
  meas tran go_last  find v(go) at=$&last  > /dev/null
  meas tran gv_last  find v(gv) at=$&last  > /dev/null
  meas tran go_high  max v(go)  from=$&edge to=$&last > /dev/null
  meas tran go_low   min v(go)  from=$&edge to=$&last > /dev/null
  meas tran gv_high  max v(gv)  from=$&edge to=$&last > /dev/null
  meas tran gv_low   min v(gv)  from=$&edge to=$&last > /dev/null

  * range 10 (RANGE high) puts Cf2 on the output in amplify: GO high, GV low
  let go_want = level*supply
  let gv_want = supply - go_want
  if abs(go_late - go_want) > half
    let errors = errors + 1
  end
  if abs(go_last - go_want) > half
    let errors = errors + 1
  end
  if abs(gv_late - gv_want) > half
    let errors = errors + 1
  end
  if abs(gv_last - gv_want) > half
    let errors = errors + 1
  end
  let swing = max(abs(go_high - go_want), abs(go_low - go_want))
  let swing = max(swing, max(abs(gv_high - gv_want), abs(gv_low - gv_want)))
  if swing > 0.1*supply
    let errors = errors + 1
  end
  if swing > worst
    let worst = swing
  end
  let k = k + 1
end

let glitch_mv = worst*1000
echo "hold_errors = $&errors"
echo "glitch_mv = $&glitch_mv"
.endc

.end
