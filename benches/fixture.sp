* ---------------------------------------------------------------------------
* fixture.sp   electrode model and next-stage sampler for the benches
* ---------------------------------------------------------------------------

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
* It holds from the CLK rise (end of amplify) for its conversion and tracks
* the output again from 100 us into reset, so it is connected when the
* reset switch opens.
.subckt nextstage OUT HOLD HOLDB VDD VSS
xsn     OUT  HOLDB SAMP VSS sg13_lv_nmos w=1u l=0.13u   $ sampling gate
xsp     OUT  HOLD  SAMP VDD sg13_lv_pmos w=2u l=0.13u
xcs     SAMP VSS   cap_cmim w=25.82u l=25.82u           $ 1 pF
.ends nextstage
