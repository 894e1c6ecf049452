* Dalia charge: charge left on the summing node by S_R and D_R against fall
* ---------------------------------------------------------------------------
* The network in reset, with the clock generator driving P1 and P1B only
* and the other phases held at their reset levels, so the input and far
* plate switches stay closed onto ideal levels. The OTA is replaced by its
* input gate (84 fF from the OTA block run) on X and a 10 MOhm hold on the
* output, which is open at the time scale of the edge. After the P1 fall
* X is isolated, and its step times C_X is the charge the reset switch and
* its dummy leave there. The output step times its 1.03 pF is the charge
* sent to the output.
* ---------------------------------------------------------------------------
.include spice/dalia.sp
.param fall=1
.options method=gear reltol=1e-4

vdd     vdd   0 {vdd}
vss     vss   0 0
vcm     vcm   0 0.6
vin     pin   0 0.6
vrange  range 0 0

xclock  clk p1 p1b spare_p1d spare_p1db spare_p2 spare_p2b vdd vss clockgen fall={fall}
vclk    clks  0 pulse({vdd} 0 2u 5n 5n 10u 20u)
rclk    clks  clk 1k

vp1d    p1d   0 {vdd}
vp1db   p1db  0 0
vp2     p2    0 0
vp2b    p2b   0 {vdd}

xnet    pin pin xp xn outp outn vcm range p1 p1b p1d p1db p2 p2b vdd vss network
cgp     xp    vss 84f
cgn     xn    vss 84f
cop     outp  vss 15f
con     outn  vss 15f
xnsp    outp  vss cap_cmim w=25.82u l=25.82u
xnsn    outn  vss cap_cmim w=25.82u l=25.82u
rhp     outp  vcm 10meg
rhn     outn  vcm 10meg

.nodeset v(p1)={vdd} v(p1b)=0 v(spare_p1d)={vdd} v(spare_p1db)=0 v(spare_p2)=0 v(spare_p2b)={vdd}

.control
set num_threads=1
* C_X: 50 units of 151.6 fF, the OTA gate, 20 fF of wire and 5 fF of junctions
let cx = 50*151.6f + 84f + 20f + 5f
set cxv = "$&cx"
foreach f 1 2 3 4
  alterparam fall = $f
  reset
  tran 0.1n 4u 1.5u 10n
  meas tran x_before find v(xn) at=1.9u
  meas tran x_after find v(xn) at=3.9u
  meas tran out_before find v(outp) at=1.9u
  meas tran out_after find v(outp) at=2.2u
  let q_x = (x_after - x_before)*$cxv*1e15
  let q_out = (out_after - out_before)*1.03e-12*1e15
  echo "fall $f: q_x_fc $&q_x q_out_fc $&q_out"
end
.endc
