* Dalia loop: phase margins of the differential and common-mode loops
* ---------------------------------------------------------------------------
* The blocks are wired as in dalia with a probe between each OTA output and
* its output net, and the phase nets are held at their levels. Each loop is
* measured by Middlebrook's method, T = (Tv Ti - 1)/(Tv + Ti + 2), from a
* copy with a voltage injection and a copy with a current injection, for
* the differential (antiphase) and the common-mode (in phase) loop.
* Bench-only DC paths define the operating point: 1 GH inductors across
* the reset and input switches, and a DC model of the CMFB charge on CMC
* behind one more. They are shorts at DC and open above 1 Hz; resistors of
* 100 GOhm would leave the operating point to the pA leakage of the kit. The range latch node is held at the level that RANGE sets.
* ---------------------------------------------------------------------------
.include spice/dalia.sp
.include benches/fixture.sp
.options method=gear reltol=1e-4

.subckt probe_loop P1 P1B P1D P1DB P2 P2B RANGE LATCH VDD VSS params: vinj=0 iinj=0 sign=1
ibias   VDD  ibias 50n
xbias   ibias vbp vbpc vbn vbnc vbt vcm VDD VSS bias
xota    xp xn oap oan cmc vbp vbpc vbnc vbt VDD VSS ota
xcmfb   outp outn cmc vcm vbn P1D P1DB P2 P2B VDD VSS cmfb
xnet    inp inn xp xn outp outn vcm RANGE P1 P1B P1D P1DB P2 P2B VDD VSS network
cwop    outp VSS 10f
cwon    outn VSS 10f
cwvcm   vcm  VSS 40f

* probes
vtp     outp oap  dc 0 ac {vinj}
vtn     outn oan  dc 0 ac {vinj*sign}
itp     0    outp dc 0 ac {iinj}
itn     0    outn dc 0 ac {iinj*sign}

* electrodes and the tracking next stage
vbody   body 0 0
xep     body inp vcm electrode vhc=0.20
xen     body inn vcm electrode vhc=0.25
xcnp    outp VSS cap_cmim w=25.82u l=25.82u
xcnn    outn VSS cap_cmim w=25.82u l=25.82u

* bench-only DC paths
rlatch  LATCH xnet.ld 10k
ldcxn   xn    outp 1g
ldcxp   xp    outn 1g
ldcap   inp   xnet.ap 1g
ldcan   inn   xnet.an 1g
ecmfb   cmdc  0 vol='v(vbn) + (v(outp) + v(outn))/2 - v(vcm)'
ldccm   cmdc  cmc 1g
.ends probe_loop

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

xdv     p1 p1b p1d p1db p2 p2b range latch vdd vss probe_loop vinj=1 sign=-1
xdi     p1 p1b p1d p1db p2 p2b range latch vdd vss probe_loop iinj=1 sign=-1
xcv     p1 p1b p1d p1db p2 p2b range latch vdd vss probe_loop vinj=1 sign=1
xci     p1 p1b p1d p1db p2 p2b range latch vdd vss probe_loop iinj=1 sign=1

.control
set num_threads=1
op
let highv = v(vdd)
set high = "$&highv"

* case 0 amplify at gain 40, case 1 amplify at gain 10, case 2 reset at gain 40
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
