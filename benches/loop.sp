* Dalia loop: phase margins of the differential and common-mode loops
* ---------------------------------------------------------------------------
* The amplifier with its phases held (static_amp in the fixture). Each loop
* is measured by Middlebrook's method, T = (Tv Ti - 1)/(Tv + Ti + 2), from
* a copy with a voltage injection and a copy with a current injection, for
* the differential (antiphase) and the common-mode (in phase) loop.
* ---------------------------------------------------------------------------
.include spice/dalia.sp
.include benches/fixture.sp
.options method=gear reltol=1e-4

vdd     vdd   0 {vdd}
vss     vss   0 0
vp1     p1    0 0
vp1b    p1b   0 {vdd}
vp1d    p1d   0 0
vp1db   p1db  0 {vdd}
vp2     p2    0 {vdd}
vp2b    p2b   0 0
vrange  range 0 0
vlatch  latch 0 {vdd}
vbody   body  0 0
vhold   hold  0 0
vholdb  holdb 0 {vdd}

xdv     p1 p1b p1d p1db p2 p2b range latch hold holdb body body vdd vss static_amp vinj=1 sign=-1
xdi     p1 p1b p1d p1db p2 p2b range latch hold holdb body body vdd vss static_amp iinj=1 sign=-1
xcv     p1 p1b p1d p1db p2 p2b range latch hold holdb body body vdd vss static_amp vinj=1 sign=1
xci     p1 p1b p1d p1db p2 p2b range latch hold holdb body body vdd vss static_amp iinj=1 sign=1

* Operating-point hints: at ss_cold the range-10 case otherwise found a
* state with the summing nodes near ground.
.nodeset v(xdv.outp)=0.58 v(xdv.outn)=0.58 v(xdv.xp)=0.58 v(xdv.xn)=0.58 v(xdv.cmc)=0.28
.nodeset v(xdi.outp)=0.58 v(xdi.outn)=0.58 v(xdi.xp)=0.58 v(xdi.xn)=0.58 v(xdi.cmc)=0.28
.nodeset v(xcv.outp)=0.58 v(xcv.outn)=0.58 v(xcv.xp)=0.58 v(xcv.xn)=0.58 v(xcv.cmc)=0.28
.nodeset v(xci.outp)=0.58 v(xci.outn)=0.58 v(xci.xp)=0.58 v(xci.xn)=0.58 v(xci.cmc)=0.28

.control
set num_threads=1
op
let highv = v(vdd)
set high = "$&highv"

* case 0 amplify at gain 40, case 1 amplify at gain 10, both with the next
* stage tracking; case 2 reset at gain 40, with the next stage holding
foreach case 0 1 2
  if $case = 1
    alter vrange dc = $high
    alter vlatch dc = 0
  end
  if $case = 2
    alter vrange dc = 0
    alter vlatch dc = $high
    alter vp1 dc = $high
    alter vp1b dc = 0
    alter vp1d dc = $high
    alter vp1db dc = 0
    alter vp2 dc = 0
    alter vp2b dc = $high
    alter vhold dc = $high
    alter vholdb dc = 0
  end

  op
  let deviation = vector(4)
  let deviation[0] = abs(v(xdv.outp) - v(xdv.vcm))
  let deviation[1] = abs(v(xdv.outn) - v(xdv.vcm))
  let deviation[2] = abs(v(xdv.xp) - v(xdv.vcm))
  let deviation[3] = abs(v(xdv.xn) - v(xdv.vcm))
  let operr = maximum(deviation)
  set operr$case = "$&operr"
  echo "operating point $case: vcm $&v(xdv.vcm) outp $&v(xdv.outp) outn $&v(xdv.outn) xp $&v(xdv.xp) xn $&v(xdv.xn) cmc $&v(xdv.cmc)"

  ac dec 40 10 100meg
  let tv = -(v(xdv.oap) - v(xdv.oan))/(v(xdv.outp) - v(xdv.outn))
  let iab = i(v.xdi.vtp) - i(v.xdi.vtn)
  let ti = iab/(2 - iab)
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  let loopdb = db(loopgain)
  let loopdeg = 180/pi*cph(loopgain)
  set wr_singlescale
  set wr_vecnames
  wrdata loop_{$case}.txt loopdb loopdeg
  meas ac fcross_diff when loopdb=0
  meas ac phase_diff find loopdeg at=fcross_diff
  let pmd = 180 + phase_diff - 360*ceil(phase_diff/360)
  set pmd$case = "$&pmd"

  let tvc = -(v(xcv.oap) + v(xcv.oan))/(v(xcv.outp) + v(xcv.outn))
  let iabc = (i(v.xci.vtp) + i(v.xci.vtn))/2
  let tic = iabc/(1 - iabc)
  let cmgain = (tvc*tic - 1)/(tvc + tic + 2)
  let cmdb = db(cmgain)
  let cmdeg = 180/pi*cph(cmgain)
  meas ac fcross_cm when cmdb=0
  meas ac phase_cm find cmdeg at=fcross_cm
  let pmc = 180 + phase_cm - 360*ceil(phase_cm/360)
  set pmc$case = "$&pmc"
end

let pm40_deg = $pmd0
let pm10_deg = $pmd1
let pm_reset_deg = $pmd2
let pm_cm_deg = min(min($pmc0, $pmc1), $pmc2)
let op_error_mv = max(max($operr0, $operr1), $operr2)*1e3
print pm40_deg pm10_deg pm_reset_deg pm_cm_deg op_error_mv
if op_error_mv > 10
  echo "Error: loop operating point more than 10 mV from VCM"
end
.endc
