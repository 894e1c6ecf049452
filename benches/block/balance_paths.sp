* Dalia balance_paths: what each path adds to the terminals of S_R over its band
* ---------------------------------------------------------------------------
* The turn-off band of S_R is measured first, as the balance bench does:
* the P1B rise at both edge settings, on a clock generator driving every
* gate on its phases and their routes. Copies of the held amplifier
* (static_amp), each as just after edge 1, then read the capacitance of
* XN and of OUTP at the band's two ends. Each copy but the first makes one
* path frequency-independent: 1 uF from the node behind the path's
* capacitor (AP for Cs, FN for Cf, GN for Cf2) or behind the switch that
* leads to it (SBP for the CMFB sense pair B) to ground. The difference
* from the design at each end is what the path adds there beyond its flat
* value, and its drop from the bottom to the top is the path's swing over
* the band. One copy lets the next stage track, to show what it would add
* if it did. The routes are flat capacitors (routes.sp) and need no copy.
* On the schematic: the node names behind the paths are the schematic's.
* ---------------------------------------------------------------------------
.include $ROOT/spice/dalia.sp
.include $ROOT/benches/fixture.sp
.options method=gear reltol=1e-4

vdd     vdd   0 {vdd}
vss     vss   0 0
vbody   body  0 0
vrange  range 0 0
vlatch  latch 0 {vdd}
vhold   hold  0 {vdd}
vholdb  holdb 0 0
vtrack  track 0 0
vtrackb trackb 0 {vdd}

* ---------------------------------------------------------------------------
* clock generator at each edge setting, loaded by every gate on its phases
* ---------------------------------------------------------------------------
vclk    clks  0 pulse({vdd} 0 200n 5n 5n 1u 2u)
vmid    mid   0 0.6
vlow    low   0 0.25
xband   clks b1 b4 range mid low vdd vss band_clocks
.nodeset v(xband.a1)={vdd} v(b1)=0 v(xband.d1)={vdd} v(xband.db1)=0 v(xband.c1)=0 v(xband.cb1)={vdd}
.nodeset v(xband.a4)={vdd} v(b4)=0 v(xband.d4)={vdd} v(xband.db4)=0 v(xband.c4)=0 v(xband.cb4)={vdd}

* ---------------------------------------------------------------------------
* amplifier copies as just after edge 1
* ---------------------------------------------------------------------------
vp1     p1    0 0
vp1b    p1b   0 {vdd}
vp1d    p1d   0 {vdd}
vp1db   p1db  0 0
vp2     p2    0 0
vp2b    p2b   0 {vdd}
xd      p1 p1b p1d p1db p2 p2b range latch hold  holdb  body body vdd vss static_amp
xcs     p1 p1b p1d p1db p2 p2b range latch hold  holdb  body body vdd vss static_amp
xcf     p1 p1b p1d p1db p2 p2b range latch hold  holdb  body body vdd vss static_amp
xcg     p1 p1b p1d p1db p2 p2b range latch hold  holdb  body body vdd vss static_amp
xcm     p1 p1b p1d p1db p2 p2b range latch hold  holdb  body body vdd vss static_amp
xns     p1 p1b p1d p1db p2 p2b range latch track trackb body body vdd vss static_amp

* the paths made flat
cflatcs xcs.xnet.ap   0 1u
cflatcf xcf.xnet.fn   0 1u
cflatcg xcg.xnet.gn   0 1u
cflatcm xcm.xcmfb.sbp 0 1u

* probes on XN and OUTP of each copy
ixd     0 xd.xn    dc 0 ac 0
ixcs    0 xcs.xn   dc 0 ac 0
ixcf    0 xcf.xn   dc 0 ac 0
ixcg    0 xcg.xn   dc 0 ac 0
ixcm    0 xcm.xn   dc 0 ac 0
ixns    0 xns.xn   dc 0 ac 0
iod     0 xd.outp  dc 0 ac 0
iocs    0 xcs.outp dc 0 ac 0
iocf    0 xcf.outp dc 0 ac 0
iocg    0 xcg.outp dc 0 ac 0
iocm    0 xcm.outp dc 0 ac 0
ions    0 xns.outp dc 0 ac 0

.control
set num_threads=1
save b1 b4 vdd xd.xn xcs.xn xcf.xn xcg.xn xcm.xn xns.xn xd.outp xcs.outp xcf.outp xcg.outp xcm.outp xns.outp
* Vectors made before the first run stay in reach of every later plot, so
* the figures go into these: index 2 k + e for copy k (d cs cf cg cm ns)
* at band end e (bottom, top).
let c_x = vector(12)
let c_o = vector(12)
let band = vector(2)

* uic as in the balance bench: the copies solve their own operating point
* in the .ac runs
tran 20p 260n 150n uic
let high = v(vdd)[0]
meas tran lo1 when v(b1)=$&high*0.1 rise=1 > /dev/null
meas tran hi1 when v(b1)=$&high*0.9 rise=1 > /dev/null
meas tran lo4 when v(b4)=$&high*0.1 rise=1 > /dev/null
meas tran hi4 when v(b4)=$&high*0.9 rise=1 > /dev/null
let rise1 = hi1 - lo1
let rise4 = hi4 - lo4
if rise1 <= 0 or rise4 <= rise1
  echo "Error: balance_paths: P1B rise times of $&rise1 s and $&rise4 s do not make a band"
  quit 1
end
let band[0] = 1/(2*pi*rise4)
let band[1] = 10/(2*pi*rise1)
let band_lo_mhz = band[0]/1e6
let band_hi_mhz = band[1]/1e6
echo "band_lo_mhz = $&band_lo_mhz"
echo "band_hi_mhz = $&band_hi_mhz"

* ---------------------------------------------------------------------------
* both band ends, XN probed, then OUTP
* ---------------------------------------------------------------------------
foreach copy d cs cf cg cm ns
  alter ix{$copy} ac = 1
end
let e = 0
while e < 2
  let f = band[e]
  ac lin 1 $&f $&f
  let w = 2*pi*real(frequency)
  let c_x[e] = imag(1/v(xd.xn))/w*1e15
  let c_x[2 + e] = imag(1/v(xcs.xn))/w*1e15
  let c_x[4 + e] = imag(1/v(xcf.xn))/w*1e15
  let c_x[6 + e] = imag(1/v(xcg.xn))/w*1e15
  let c_x[8 + e] = imag(1/v(xcm.xn))/w*1e15
  let c_x[10 + e] = imag(1/v(xns.xn))/w*1e15
  let e = e + 1
end
foreach copy d cs cf cg cm ns
  alter ix{$copy} ac = 0
  alter io{$copy} ac = 1
end
let e = 0
while e < 2
  let f = band[e]
  ac lin 1 $&f $&f
  let w = 2*pi*real(frequency)
  let c_o[e] = imag(1/v(xd.outp))/w*1e15
  let c_o[2 + e] = imag(1/v(xcs.outp))/w*1e15
  let c_o[4 + e] = imag(1/v(xcf.outp))/w*1e15
  let c_o[6 + e] = imag(1/v(xcg.outp))/w*1e15
  let c_o[8 + e] = imag(1/v(xcm.outp))/w*1e15
  let c_o[10 + e] = imag(1/v(xns.outp))/w*1e15
  let e = e + 1
end

* ---------------------------------------------------------------------------
* figures: the design at both ends, then each path at both ends and its
* swing; the tracking next stage adds what its copy reads above the design
* ---------------------------------------------------------------------------
foreach side x o
  let c = c_{$side}
  let lo = c[0]
  let hi = c[1]
  echo "c_{$side}_lo_ff = $&lo"
  echo "c_{$side}_hi_ff = $&hi"
  let k = 1
  foreach copy cs cf cg cm ns
    let add_lo = c[0] - c[2*k]
    let add_hi = c[1] - c[2*k + 1]
    if k = 5
      let add_lo = -add_lo
      let add_hi = -add_hi
    end
    let swing = add_lo - add_hi
    echo "{$copy}_{$side}_lo_ff = $&add_lo"
    echo "{$copy}_{$side}_hi_ff = $&add_hi"
    echo "{$copy}_{$side}_swing_ff = $&swing"
    let k = k + 1
  end
end
.endc

.end
