* Dalia charge: charge left on the summing nodes by S_R and D_R against fall
* ---------------------------------------------------------------------------
* The whole amplifier on its board (testbed in the fixture), with its next
* stage tracking through its own switch, runs one reset phase. Each summing
* node is isolated once P1 has fallen, and its step across the fall, times
* C_X, is the charge that S_R and its dummy leave there. C_X is measured on
* the same node from the step that a known 2 fC pulse into XP makes
* 40 ns after the CLK fall, before P1D falls. The reset phase lasts 30 us
* from typed initial conditions, long enough for X and the outputs.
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
vhold   hold  0 0
vholdb  holdb 0 {vdd}
vclk    clks  0 pwl(0 {vdd}  30u {vdd}  30.005u 0)
vrange  ranges 0 0

* known charge into XP: 2 uA for 1 ns, 45 ns after the CLK fall
iknown  0 xh.xdut.xp pwl(0 0  30.045u 0  30.0451u 2u  30.0461u 2u  30.0462u 0)

.ic v(xh.xdut.cmc)=0.25 v(outp)=0.6 v(outn)=0.6
.nodeset v(xh.xdut.p1)={vdd} v(xh.xdut.p1b)=0 v(xh.xdut.p1d)={vdd} v(xh.xdut.p1db)=0 v(xh.xdut.p2)=0 v(xh.xdut.p2b)={vdd}

.control
set num_threads=1
save xh.xdut.xn xh.xdut.xp xh.xdut.p1 xh.xdut.p1d
foreach f 1 4
  alterparam fall = $f
  reset
  tran 0.05n 30.3u 0 2n
  meas tran t_p1 when v(xh.xdut.p1)=0.1 fall=1
  meas tran t_p1d when v(xh.xdut.p1d)=0.6 fall=1
  let t_before = t_p1 - 20n
  let t_open = 30.04u
  let t_known = 30.06u
  meas tran xn_before find v(xh.xdut.xn) at=$&t_before
  meas tran xn_open find v(xh.xdut.xn) at=$&t_open
  meas tran xp_before find v(xh.xdut.xp) at=$&t_before
  meas tran xp_open find v(xh.xdut.xp) at=$&t_open
  meas tran xp_known find v(xh.xdut.xp) at=$&t_known
  if t_p1 > 30.035u or t_p1d < 30.065u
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
