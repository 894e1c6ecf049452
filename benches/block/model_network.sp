* Dalia model_network: capacitances of the network in use
* ---------------------------------------------------------------------------
* Each figure is the differential charge Q(XP) - Q(XN) per volt of a
* differential drive, read from the currents into the held summing nodes
* from 100 Hz to 2 kHz. benches/model.py reads them into the channel model.
* ---------------------------------------------------------------------------
.include $ROOT/spice/dalia.sp
.include $ROOT/spice/routes.sp

* VCM at the level of the bias cell, set once the operating point is known
vdd     vdd    0 {vdd}
ibias   vdd    ibias 50n
xbias   ibias  vbp vbpc vbn vbt vcmbias vdd 0 bias
vvcm    vcm    0 {vdd/2}

* phases just after the P1 fall: S_R open, dummy on, S_I and S_F on VCM
vp1     p1     0 0
vp1b    p1b    0 {vdd}
vp1d    p1d    0 {vdd}
vp1db   p1db   0 0
vp2     p2     0 0
vp2b    p2b    0 {vdd}
vgo     go     0 0
vgob    gob    0 {vdd}
vgv     gv     0 {vdd}
vgvb    gvb    0 0

* every port held at VCM, each one driven in turn
vinp    inp    vcm dc 0 ac 0
vinn    inn    vcm dc 0 ac 0
vxp     xp     vcm dc 0 ac 0
vxn     xn     vcm dc 0 ac 0
voutp   outp   vcm dc 0 ac 0
voutn   outn   vcm dc 0 ac 0
xnet    inp inn xp xn outp outn vcm go gob gv gvb p1 p1b p1d p1db p2 p2b vdd 0 network
* the routes of the top level, whose coupling between X and the outputs
* adds to Cf
vcmc    cmc    0 0
xroute  xp xn outp outn vcm cmc vbp vbpc vbn vbt p1 p1b p1d p1db p2 p2b go gob gv gvb 0 routes

* The input plates float while S_S is on: 1e15 H gives them their DC
* level and is open at every frequency read here. The reads run from
* 100 Hz to 2 kHz, where S_I (up to 0.7 MOhm) still holds the plates it
* closes.
ldcap   vcm    xnet.ap 1e15
ldcan   vcm    xnet.an 1e15

.control
set num_threads=1
op
let level = v(vcmbias)
set level = "$&level"
let high = v(vdd)
set high = "$&high"
alter vvcm dc = $level

* Values pass between analyses as variables, since each analysis makes a
* plot of its own.

* ---------------------------------------------------------------------------
* Sample: input pins, outputs and X itself
* ---------------------------------------------------------------------------
* read cs
* S_I (up to 0.7 MOhm) is not small against Cs at 2 kHz, so Cs is read
* as a series capacitance
alter vinp ac = 0.5
alter vinn ac = -0.5
ac dec 10 100 2k
let c_each = -1/(2*pi*real(frequency)*imag(1/(i(vxn) - i(vxp))))
let c_mean = mean(c_each)*1e15
set cs = "$&c_mean"
let c_spread = abs(vecmax(c_each) - vecmin(c_each))/abs(mean(c_each))*100
set spread = "$&c_spread"
if $spread > 1
  echo "cs is not flat from 100 Hz to 2 kHz ($spread %)"
  quit 1
end
alter vinp ac = 0
alter vinn ac = 0

* read couple
* only a fraction of a fF, so its flatness is not checked
alter voutp ac = 0.5
alter voutn ac = -0.5
ac dec 10 100 2k
let c_each = imag(i(vxn) - i(vxp))/(2*pi*real(frequency))
let c_mean = mean(c_each)*1e15
set couple = "$&c_mean"
alter voutp ac = 0
alter voutn ac = 0

* read cx_sample
alter vxp ac = 0.5
alter vxn ac = -0.5
ac dec 10 100 2k
let c_each = imag(i(vxn) - i(vxp))/(2*pi*real(frequency))
let c_mean = mean(c_each)*1e15
set cx_sample = "$&c_mean"
let c_spread = abs(vecmax(c_each) - vecmin(c_each))/abs(mean(c_each))*100
set spread = "$&c_spread"
if $spread > 1
  echo "cx_sample is not flat from 100 Hz to 2 kHz ($spread %)"
  quit 1
end
alter vxp ac = 0
alter vxn ac = 0

* ---------------------------------------------------------------------------
* Amplify at range 40: Cf on the outputs, input plates shorted
* ---------------------------------------------------------------------------
alter vp1d dc = 0
alter vp1db dc = $high
alter vp2 dc = $high
alter vp2b dc = 0

* read cfb40
alter voutp ac = 0.5
alter voutn ac = -0.5
ac dec 10 100 2k
let c_each = imag(i(vxn) - i(vxp))/(2*pi*real(frequency))
let c_mean = mean(c_each)*1e15
set cfb40 = "$&c_mean"
let c_spread = abs(vecmax(c_each) - vecmin(c_each))/abs(mean(c_each))*100
set spread = "$&c_spread"
if $spread > 1
  echo "cfb40 is not flat from 100 Hz to 2 kHz ($spread %)"
  quit 1
end
alter voutp ac = 0
alter voutn ac = 0

* read cx_amplify
alter vxp ac = 0.5
alter vxn ac = -0.5
ac dec 10 100 2k
let c_each = imag(i(vxn) - i(vxp))/(2*pi*real(frequency))
let c_mean = mean(c_each)*1e15
set cx_amplify = "$&c_mean"
let c_spread = abs(vecmax(c_each) - vecmin(c_each))/abs(mean(c_each))*100
set spread = "$&c_spread"
if $spread > 1
  echo "cx_amplify is not flat from 100 Hz to 2 kHz ($spread %)"
  quit 1
end

* Re(Y) = G + R (w C)^2 through the switches, so G is taken at f -> 0
ac lin 4 100 400
let g_each = real(i(vxn) - i(vxp))
let g_zero = (4*g_each[0] - g_each[1])/3*1e9
set gx_network = "$&g_zero"
alter vxp ac = 0
alter vxn ac = 0

* ---------------------------------------------------------------------------
* Amplify at range 10: Cf2 joins Cf
* ---------------------------------------------------------------------------
alter vgo dc = $high
alter vgob dc = 0
alter vgv dc = 0
alter vgvb dc = $high
* read cfb10
alter voutp ac = 0.5
alter voutn ac = -0.5
ac dec 10 100 2k
let c_each = imag(i(vxn) - i(vxp))/(2*pi*real(frequency))
let c_mean = mean(c_each)*1e15
set cfb10 = "$&c_mean"
let c_spread = abs(vecmax(c_each) - vecmin(c_each))/abs(mean(c_each))*100
set spread = "$&c_spread"
if $spread > 1
  echo "cfb10 is not flat from 100 Hz to 2 kHz ($spread %)"
  quit 1
end

echo "vcm_v = $level"
echo "cs_ff = $cs"
echo "couple_ff = $couple"
echo "cfb40_ff = $cfb40"
echo "cfb10_ff = $cfb10"
echo "cx_sample_ff = $cx_sample"
echo "cx_amplify_ff = $cx_amplify"
echo "gx_network_ns = $gx_network"
.endc
.end
