* ---------------------------------------------------------------------------
* cmfb.sp   switched-capacitor common-mode feedback, two sense pairs
* ---------------------------------------------------------------------------
* Pair A senses the outputs in amplify and is refreshed to VCM - VBN in
* reset; pair B does the opposite. One pair is always freshly charged when
* it reaches CMC, so the output common mode is right from the first
* amplify phase after power-up and no refresh has to converge.
* Junction areas of every MOS: computed by the kit model (as=ad=0).

.subckt cmfb OUTP OUTN CMC VCM VBN P1D P1DB P2 P2B VDD VSS

* ---------------------------------------------------------------------------
* Pair A: senses in P2, refreshed in P1D
* ---------------------------------------------------------------------------
xcap1   SAP  BA   cap_cmim w=10u l=10u                  $ 2 Cu, large against the sink gates on CMC: two units of the network's Cu, drawn in a dummy ring
xcap2   SAP  BA   cap_cmim w=10u l=10u                  $ as xcap1
xcan1   SAN  BA   cap_cmim w=10u l=10u                  $ as xcap1
xcan2   SAN  BA   cap_cmim w=10u l=10u                  $ as xcap1
xaopn   SAP  P2   OUTP VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum gate area: at 70 C a larger gate leaks into CMC
xaopp   SAP  P2B  OUTP VDD sg13_lv_pmos w=0.3u l=0.13u    $ twice the NMOS
xaonn   SAN  P2   OUTN VSS sg13_lv_nmos w=0.15u l=0.13u   $ as xaopn
xaonp   SAN  P2B  OUTN VDD sg13_lv_pmos w=0.3u l=0.13u    $ as xaopp
xabn    BA   P2   CMC  VSS sg13_lv_nmos w=0.15u l=0.13u   $ CMC and VBN sit low: NMOS alone, minimum area
xavpn   SAP  P1D  VCM  VSS sg13_lv_nmos w=0.15u l=0.13u   $ refresh
xavpp   SAP  P1DB VCM  VDD sg13_lv_pmos w=0.3u l=0.13u    $ twice the NMOS
xavnn   SAN  P1D  VCM  VSS sg13_lv_nmos w=0.15u l=0.13u   $ as xavpn
xavnp   SAN  P1DB VCM  VDD sg13_lv_pmos w=0.3u l=0.13u    $ as xavpp
xabvn   BA   P1D  VBN  VSS sg13_lv_nmos w=0.15u l=0.13u   $ as xabn

* ---------------------------------------------------------------------------
* Pair B: senses in P1D, refreshed in P2
* ---------------------------------------------------------------------------
xcbp1   SBP  BB   cap_cmim w=10u l=10u                  $ as xcap1
xcbp2   SBP  BB   cap_cmim w=10u l=10u                  $ as xcap1
xcbn1   SBN  BB   cap_cmim w=10u l=10u                  $ as xcap1
xcbn2   SBN  BB   cap_cmim w=10u l=10u                  $ as xcap1
xbopn   SBP  P1D  OUTP VSS sg13_lv_nmos w=0.15u l=8u      $ weak (0.17 MOhm or more at the three corners): pair B's 0.3 pF stays hidden from the output over the turn-off band of S_R
xbopp   SBP  P1DB OUTP VDD sg13_lv_pmos w=0.15u l=8u      $ as the NMOS
xbonn   SBN  P1D  OUTN VSS sg13_lv_nmos w=0.15u l=8u      $ as xbopn
xbonp   SBN  P1DB OUTN VDD sg13_lv_pmos w=0.15u l=8u      $ as xbopp
xbbn    BB   P1D  CMC  VSS sg13_lv_nmos w=0.15u l=0.13u   $ as xabn
xbvpn   SBP  P2   VCM  VSS sg13_lv_nmos w=0.15u l=0.13u   $ as xavpn
xbvpp   SBP  P2B  VCM  VDD sg13_lv_pmos w=0.3u l=0.13u    $ as xavpp
xbvnn   SBN  P2   VCM  VSS sg13_lv_nmos w=0.15u l=0.13u   $ as xavpn
xbvnp   SBN  P2B  VCM  VDD sg13_lv_pmos w=0.3u l=0.13u    $ as xavpp
xbbvn   BB   P2   VBN  VSS sg13_lv_nmos w=0.15u l=0.13u   $ as xabn

.ends cmfb
