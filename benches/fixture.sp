* ---------------------------------------------------------------------------
* fixture.sp   electrode, next stage, testbed and static amplifier
* ---------------------------------------------------------------------------

* The route loads between cells, which the benches that build the
* amplifier from its blocks place; dalia itself is drawn with its routes.
.include ../spice/routes.sp

* ---------------------------------------------------------------------------
* Electrode, AC-coupled off chip
* ---------------------------------------------------------------------------
* SIG is the body potential. The half-cell potential never reaches the pin
* because of the coupling capacitor; 10 MOhm biases the pin to VCM. The
* series elements are listed from the source side with the coupling
* capacitor first: the pin sees the same chain, and ngspice's matrix stays
* well conditioned with 1 uF next to an ideal source.
.subckt electrode SIG PIN VCM params: vhc=0.2
vhc     SIG  HC   {vhc}                                 $ half-cell potential
cc      HC   CC   1u                                    $ coupling capacitor, off chip
rs      CC   SK   1k                                    $ lead and gel
rct     SK   PIN  51k                                   $ skin charge transfer
cdl     SK   PIN  47n                                   $ skin double layer
rb      PIN  VCM  10meg                                 $ input bias to VCM
.ends electrode

* ---------------------------------------------------------------------------
* Next stage: 1 pF sampler
* ---------------------------------------------------------------------------
* It tracks the output only inside the amplify phase, from 5 us after the
* CLK fall to the CLK rise, where it samples. It is then disconnected when
* the reset switch opens, and its 1 pF behind the gate's on-resistance
* (1.7 to 20 kOhm, a corner inside the turn-off band) never reaches the
* balance at S_R. Its gate is of minimum area: a larger gate leaks into the
* output at 70 C and lowers the OTA gain.
.subckt nextstage OUT HOLD HOLDB VDD VSS
xsn     OUT  HOLDB SAMP VSS sg13_lv_nmos w=0.15u l=0.13u $ sampling gate
xsp     OUT  HOLD  SAMP VDD sg13_lv_pmos w=0.3u  l=0.13u
xcs     SAMP VSS   cap_cmim w=25.82u l=25.82u           $ 1 pF
.ends nextstage

* ---------------------------------------------------------------------------
* EDGE pin driver
* ---------------------------------------------------------------------------
* The pin is tied through 1 kOhm to the supply for fall 1 and to ground
* for fall 4. Any other fall divides by zero, which stops the run.
.subckt edgepin EDGE VSS params: fall=1
vedge   level VSS {fall == 1 ? vdd : (fall == 4 ? 0 : 1/(fall - fall))}
redge   level EDGE 1k
.ends edgepin

* ---------------------------------------------------------------------------
* Load on the phases
* ---------------------------------------------------------------------------
* Every gate that the clock generator drives (the network, the CMFB and the
* range latch) with the routes of the phases, the signal nodes held at
* their reset levels by the bench: MID near VCM, LOW at the CMC and VBN
* level.
.subckt phase_load P1 P1B P1D P1DB P2 P2B RANGE MID LOW VDD VSS
xnet    MID MID MID MID MID MID MID go gob gv gvb P1 P1B P1D P1DB P2 P2B VDD VSS network
xcmfb   MID MID LOW MID LOW P1D P1DB P2 P2B VDD VSS cmfb
xrange  RANGE P1D P1DB P2 go gob gv gvb VDD VSS rangectl
xroute  MID MID MID MID MID LOW MID MID LOW MID P1 P1B P1D P1DB P2 P2B go gob gv gvb VSS routes
.ends phase_load

* ---------------------------------------------------------------------------
* Edges that bound the turn-off band
* ---------------------------------------------------------------------------
* A clock generator at each edge setting, each loaded as in the amplifier.
* P1B1 and P1B4 are their P1B at fall 1 and fall 4.
.subckt band_clocks CLKS P1B1 P1B4 RANGE MID LOW VDD VSS
rclk1   CLKS clk1 1k
rclk4   CLKS clk4 1k
xedge1  edge1 VSS edgepin fall=1
xedge4  edge4 VSS edgepin fall=4
xclock1 clk1 edge1 a1 P1B1 d1 db1 c1 cb1 VDD VSS clockgen
xclock4 clk4 edge4 a4 P1B4 d4 db4 c4 cb4 VDD VSS clockgen
xload1  a1 P1B1 d1 db1 c1 cb1 RANGE MID LOW VDD VSS phase_load
xload4  a4 P1B4 d4 db4 c4 cb4 RANGE MID LOW VDD VSS phase_load
.ends band_clocks

* ---------------------------------------------------------------------------
* Testbed: the amplifier on its board
* ---------------------------------------------------------------------------
* The electrodes, the next stage on each output and the 1 kOhm series
* resistors of the CLK, EDGE and RANGE pins, around the top cell. Each
* bench brings its own supply, bias current and ideal waveforms: SIGP and
* SIGN are the body potentials, CLKS and RANGES the pin drivers, HOLD and
* HOLDB the next stage's phases.
.subckt testbed SIGP SIGN CLKS RANGES HOLD HOLDB IBIAS OUTP OUTN VCM VDD VSS params: fall=1
xdut    inp  inn  OUTP OUTN VCM clk edge range IBIAS VDD VSS dalia
xep     SIGP inp  VCM electrode vhc=0.20
xen     SIGN inn  VCM electrode vhc=0.25
xnsp    OUTP HOLD HOLDB VDD VSS nextstage
xnsn    OUTN HOLD HOLDB VDD VSS nextstage
rclk    CLKS clk   1k
rrange  RANGES range 1k
xedge   edge VSS edgepin fall={fall}
.ends testbed

* ---------------------------------------------------------------------------
* Amplifier with its phases held, for .ac and .noise
* ---------------------------------------------------------------------------
* The blocks are wired as in dalia, with the same routes and a probe
* between each OTA output and its output net. The phase nets and the next
* stage's HOLD and HOLDB come from the bench. Bench-only DC paths define
* the operating point: 1e15 H inductors across the reset and input
* switches and the next stage's gates, and a DC model of the CMFB charge
* on CMC behind one more. They are shorts at DC and open at every
* frequency a bench reads; resistors of 100 GOhm would leave the
* operating point to the pA leakage of the kit. At 1 GH they bent the
* noise bench's reading of C_X between 100 Hz and 1 kHz
* (doc/notes/holding-next-stage.rst). LATCH holds the range latch node at
* the level that RANGE sets.
.subckt static_amp P1 P1B P1D P1DB P2 P2B RANGE LATCH HOLD HOLDB SIGP SIGN VDD VSS params: vinj=0 iinj=0 sign=1
ibias   VDD  ibias 50n
xbias   ibias vbp vbpc vbn vbt vcm VDD VSS bias
xota    xp xn oap oan cmc vbp vbpc vbt VDD VSS ota
xcmfb   outp outn cmc vcm vbn P1D P1DB P2 P2B VDD VSS cmfb
xrange  RANGE P1D P1DB P2 go gob gv gvb VDD VSS rangectl
xnet    inp inn xp xn outp outn vcm go gob gv gvb P1 P1B P1D P1DB P2 P2B VDD VSS network
xroute  xp xn outp outn vcm cmc vbp vbpc vbn vbt P1 P1B P1D P1DB P2 P2B go gob gv gvb VSS routes

* probes: a voltage injection in series, a current injection in shunt
vtp     outp oap  dc 0 ac {vinj}
vtn     outn oan  dc 0 ac {vinj*sign}
itp     0    outp dc 0 ac {iinj}
itn     0    outn dc 0 ac {iinj*sign}

* electrodes and the next stage
xep     SIGP inp vcm electrode vhc=0.20
xen     SIGN inn vcm electrode vhc=0.25
xnsp    outp HOLD HOLDB VDD VSS nextstage
xnsn    outn HOLD HOLDB VDD VSS nextstage

* bench-only DC paths
rlatch  LATCH xrange.ld 10k noisy=0
ldcxn   xn    outp 1e15
ldcxp   xp    outn 1e15
ldcap   inp   xnet.ap 1e15
ldcan   inn   xnet.an 1e15
ldcsp   outp  xnsp.samp 1e15
ldcsn   outn  xnsn.samp 1e15
ecmfb   cmdc  0 vol='v(vbn) + (v(outp) + v(outn))/2 - v(vcm)'
ldccm   cmdc  cmc 1e15
.ends static_amp
