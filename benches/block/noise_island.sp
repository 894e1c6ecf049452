* Dalia noise island
* ---------------------------------------------------------------------------
* noise_island.sp   known kT/C answer for the noise bench's method
* ---------------------------------------------------------------------------
.options method=gear reltol=1e-4

* supply, held levels and temperature
vdd     vdd   0 {vdd}
vhold   hold  0 {vdd/2}
vinp    inp   0 dc {vdd/2} ac 1
vinn    inn   0 dc {vdd/2} ac 0
btemp   temp  0 v=temper

* phases: S_R and S_I closed
vr      r     0 {vdd}
vi      i     0 {vdd}

* two islands, crossed as in the network: the plate of INP on XN
* The ideal hold level takes the place of the OTA output, and the rest of
* C_X is one capacitor to ground. S_I is its NMOS alone, because the kit
* gives the PMOS 1.85 times the thermal noise of its channel conductance
* (fnto), even at zero V_DS, which no kT/C answer holds.
xsin    inp   i     ap    0    sg13_lv_nmos w=0.5u l=0.5u    $ S_I
xcsn    xn    ap    cap_cmim   w=20u    l=20u                $ Cs
xcan    ap    0     cap_cmim   w=10u    l=10u                $ plate to ground
xcxn    xn    0     cap_cmim   w=14.14u l=14.14u             $ rest of C_X
xsrn    xn    r     hold  0    sg13_lv_nmos w=1u   l=2u      $ S_R

xsinn   inn   i     an    0    sg13_lv_nmos w=0.5u l=0.5u
xcsp    xp    an    cap_cmim   w=20u    l=20u
xcap    an    0     cap_cmim   w=10u    l=10u
xcxp    xp    0     cap_cmim   w=14.14u l=14.14u
xsrp    xp    r     hold  0    sg13_lv_nmos w=1u   l=2u

* DC paths across S_R, open above 1 Hz as in the fixture
ldcn    xn    hold  1g
ldcp    xp    hold  1g

* capacitance probes and the charge held on X, as in the noise bench
ixp     0     xp    dc 0 ac 0
ixn     0     xn    dc 0 ac 0
esuma   sum   mid   ap an 1
esumx   mid   0     xp xn 1

.control
set num_threads=1
op
let high = v(vdd)
set high = "$&high"
let kelvin = v(temp) + 273.15
set kelvin = "$&kelvin"

* ---------------------------------------------------------------------------
* Capacitances with S_R open
* ---------------------------------------------------------------------------
alter vr dc = 0

alter vinp ac = 0
alter ixp ac = 1
alter ixn ac = -1
ac dec 10 1k 20k
let cx_each = 2*imag(1/v(xp,xn))/(2*pi*real(frequency))
let cx = mean(cx_each)
set cx = "$&cx"

alter ixp ac = 0
alter ixn ac = 0
alter vinp ac = 0.5
alter vinn ac = -0.5
ac dec 10 1k 20k
let ratio_each = -real(v(ap,an)/v(xp,xn))
let ratio = mean(ratio_each)
set ratio = "$&ratio"

* ---------------------------------------------------------------------------
* Noise held when S_R opens
* ---------------------------------------------------------------------------
alter vr dc = $high
alter vinp ac = 1
alter vinn ac = 0
alter esumx gain = $ratio
noise v(sum) vinp dec 20 100 1g
let island = onoise_total*1e6
set island = "$&island"

* ---------------------------------------------------------------------------
* Known answer
* ---------------------------------------------------------------------------
* In thermal equilibrium the charge held on each X has a variance of
* k T C_X, so the difference over Cs is sqrt(2 k T C_X)/Cs, the kT/C of
* Cs^2/(2 C_X).
let cx_pf = $cx*1e12
let cs_pf = $cx/$ratio*1e12
let cx_over_cs = $ratio
let island_uv = $island
let ktc_uv = sqrt(2*1.380649e-23*$kelvin*$cx)/($cx/$ratio)*1e6
let island_over_ktc = island_uv/ktc_uv
print cx_pf cs_pf cx_over_cs island_uv ktc_uv island_over_ktc

if island_over_ktc < 0.9 or island_over_ktc > 1.1
  echo "noise_island: the simulated noise is not within 10 % of kT/C"
  quit 1
end
.endc
