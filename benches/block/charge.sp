* Dalia charge: charge left on the summing nodes by S_R and D_R against fall
* ---------------------------------------------------------------------------
* The whole amplifier on its board (testbed in the fixture), with its next
* stage tracking inside the amplify phases only, runs a short frame of 40 us and
* a half, so the CMFB has set the common mode before the second CLK fall
* is measured.
* Each summing node is isolated once P1B has risen and P1 has fallen, and
* its step across the two edges, times C_X, is the charge that S_R and its
* dummy leave there.
* C_X is measured on the same node from the step that a known 2 fC pulse
* into XP makes before P1D falls. Both steps are read 20 ns after their
* cause, because the charge on X spreads into Cs through S_I for tens of
* ns, and at ss_cold its step passes near zero about 9 ns after the pulse.
* ---------------------------------------------------------------------------
.include $ROOT/spice/dalia.sp
.include $ROOT/benches/fixture.sp
.param fall=1
.options method=gear reltol=1e-4

vdd     vdd   0 {vdd}
vss     vss   0 0
ibias   vdd   ibias 50n
vbody   body  0 0
xh      body body clks ranges hold holdb ibias outp outn vcm vdd vss testbed fall={fall}
* the next stage tracks from 5 us after each CLK fall to the CLK rise
vhold   hold  0 pulse({vdd} 0 25u 5n 5n 15u 40u)
vholdb  holdb 0 pulse(0 {vdd} 25u 5n 5n 15u 40u)
vclk    clks  0 pulse({vdd} 0 20u 5n 5n 20u 40u)
vrange  ranges 0 0

* known charge into XP: 2 uA for 1 ns, 28 ns after the second CLK fall
iknown  0 xh.xdut.xp pwl(0 0  60.028u 0  60.0281u 2u  60.0291u 2u  60.0292u 0)

* the next stage starts holding, its capacitors near VCM
.ic v(xh.xdut.cmc)=0.25 v(outp)=0.6 v(outn)=0.6 v(xh.xnsp.samp)=0.6 v(xh.xnsn.samp)=0.6
.nodeset v(xh.xdut.p1)={vdd} v(xh.xdut.p1b)=0 v(xh.xdut.p1d)={vdd} v(xh.xdut.p1db)=0 v(xh.xdut.p2)=0 v(xh.xdut.p2b)={vdd}

.control
set num_threads=1
save xh.xdut.xn xh.xdut.xp xh.xdut.p1 xh.xdut.p1b xh.xdut.p1d
foreach f 1 4
  alterparam fall = $f
  reset
  tran 1n 60.1u 0 2n
  let t_end = time[length(time) - 1]
  if t_end < 60.09u
    echo "the transient stopped early"
    quit 1
  end
  meas tran t_p1b when v(xh.xdut.p1b)=0.1 rise=2
  meas tran t_p1 when v(xh.xdut.p1)=0.1 fall=2
  meas tran p1d_after find v(xh.xdut.p1d) at=60.05u
  let p1d_high = 0.9*v(vdd)[0]
  let t_before = t_p1b - 20n
  let t_open = 60.025u
  let t_known = 60.048u
  meas tran xn_before find v(xh.xdut.xn) at=$&t_before
  meas tran xn_open find v(xh.xdut.xn) at=$&t_open
  meas tran xp_before find v(xh.xdut.xp) at=$&t_before
  meas tran xp_open find v(xh.xdut.xp) at=$&t_open
  meas tran xp_known find v(xh.xdut.xp) at=$&t_known
  * P1D may fall after the end of the run at ss and 1.08 V, which is
  * fine: it must only still be high when the known charge is read.
  if t_p1 > 60.02u or p1d_after < p1d_high
    echo "the P1 fall or the P1D fall is outside the measuring window"
    quit 1
  end
  let cx = 2e-15/(xp_known - xp_open)
  let cx_pf = cx*1e12
  let q_xn_fc = (xn_open - xn_before)*cx*1e15
  let q_xp_fc = (xp_open - xp_before)*cx*1e15
  echo "fall $f: cx_pf $&cx_pf q_xn_fc $&q_xn_fc q_xp_fc $&q_xp_fc"
end
.endc
