* ---------------------------------------------------------------------------
* routes.sp   wire loads of the routes between cells, generated
* ---------------------------------------------------------------------------
* Written by scripts/route_loads.py (make routes), so rerun it rather
* than edit:
*   python3 scripts/route_loads.py --top build/extracted/dalia.spice --leaves build/extracted --schematic spice/dalia.sp --routes spice/routes.sp --out FILE
* Each load is the top level's wiring capacitance on the net less the
* leaves' own on their ports. Coupling to other nets, route nets
* included, is lumped to VSS. Extractions read:
*   build/extracted/dalia.spice
*   build/extracted/clockgen.spice
*   build/extracted/bias.spice
*   build/extracted/ota.spice
*   build/extracted/cmfb.spice
*   build/extracted/rangectl.spice
*   build/extracted/network.spice

.subckt routes XP XN OUTP OUTN VCM CMC VBP VBPC VBN VBT P1 P1B P1D P1DB P2 P2B GO GOB GV GVB VSS

cwxp    XP    VSS  8.660f     $ 127.987f in dalia.spice less 6.522f in ota.spice, 112.805f in network.spice
cwxn    XN    VSS  8.633f     $ 129.149f in dalia.spice less 7.709f in ota.spice, 112.807f in network.spice
cwoutp  OUTP  VSS  9.144f     $ 70.931f in dalia.spice less 4.153f in ota.spice, 0.891f in cmfb.spice, 56.743f in network.spice
cwoutn  OUTN  VSS  9.231f     $ 71.053f in dalia.spice less 4.153f in ota.spice, 0.891f in cmfb.spice, 56.778f in network.spice
cwvcm   VCM   VSS  34.275f    $ 64.501f in dalia.spice less 14.718f in bias.spice, 8.532f in cmfb.spice, 6.976f in network.spice
cwcmc   CMC   VSS  2.313f     $ 17.120f in dalia.spice less 14.233f in ota.spice, 0.573f in cmfb.spice
cwvbp   VBP   VSS  9.930f     $ 87.028f in dalia.spice less 13.918f in bias.spice, 63.179f in ota.spice
cwvbpc  VBPC  VSS  12.742f    $ 76.361f in dalia.spice less 27.167f in bias.spice, 36.452f in ota.spice
cwvbn   VBN   VSS  22.546f    $ 34.636f in dalia.spice less 9.162f in bias.spice, 2.927f in cmfb.spice
cwvbt   VBT   VSS  6.013f     $ 22.022f in dalia.spice less 4.088f in bias.spice, 11.921f in ota.spice
cwp1    P1    VSS  7.321f     $ 37.924f in dalia.spice less 23.712f in clockgen.spice, 6.891f in network.spice
cwp1b   P1B   VSS  7.791f     $ 20.510f in dalia.spice less 5.937f in clockgen.spice, 6.782f in network.spice
cwp1d   P1D   VSS  58.795f    $ 111.926f in dalia.spice less 19.457f in clockgen.spice, 10.168f in cmfb.spice, 3.760f in rangectl.spice, 19.746f in network.spice
cwp1db  P1DB  VSS  55.855f    $ 93.328f in dalia.spice less 2.406f in clockgen.spice, 8.850f in cmfb.spice, 2.423f in rangectl.spice, 23.795f in network.spice
cwp2    P2    VSS  47.053f    $ 87.578f in dalia.spice less 15.145f in clockgen.spice, 6.853f in cmfb.spice, 1.086f in rangectl.spice, 17.442f in network.spice
cwp2b   P2B   VSS  44.031f    $ 75.909f in dalia.spice less 1.690f in clockgen.spice, 6.546f in cmfb.spice, 23.642f in network.spice
cwgo    GO    VSS  11.668f    $ 25.431f in dalia.spice less 2.753f in rangectl.spice, 11.011f in network.spice
cwgob   GOB   VSS  8.594f     $ 31.252f in dalia.spice less 4.958f in rangectl.spice, 17.699f in network.spice
cwgv    GV    VSS  11.038f    $ 24.879f in dalia.spice less 2.669f in rangectl.spice, 11.172f in network.spice
cwgvb   GVB   VSS  7.859f     $ 30.140f in dalia.spice less 4.368f in rangectl.spice, 17.914f in network.spice

.ends routes
