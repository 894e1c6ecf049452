* ---------------------------------------------------------------------------
* routes.sp   wire loads of the routes between cells, generated
* ---------------------------------------------------------------------------
* Written by scripts/route_loads.py (make routes), so rerun it rather
* than edit:
*   python3 scripts/route_loads.py --top build/extracted/dalia.spice --leaves build/extracted --schematic spice/dalia.sp --routes spice/routes.sp --out FILE
* Each load is the top level's wiring capacitance on the net less the
* leaves' own on their ports. Coupling between two route nets stays
* between them from 0.050f up; coupling to other nets is lumped
* to VSS. Extractions read:
*   build/extracted/dalia.spice
*   build/extracted/clockgen.spice
*   build/extracted/bias.spice
*   build/extracted/ota.spice
*   build/extracted/cmfb.spice
*   build/extracted/rangectl.spice
*   build/extracted/network.spice

.subckt routes XP XN OUTP OUTN VCM CMC VBP VBPC VBN VBT P1 P1B P1D P1DB P2 P2B GO GOB GV GVB VSS

cwxp    XP    VSS  4.982f     $ 127.985f in dalia.spice less 6.522f in ota.spice, 112.805f in network.spice, 3.676f kept as coupling
cwxn    XN    VSS  4.954f     $ 129.146f in dalia.spice less 7.709f in ota.spice, 112.807f in network.spice, 3.676f kept as coupling
cwoutp  OUTP  VSS  5.859f     $ 70.559f in dalia.spice less 4.153f in ota.spice, 0.891f in cmfb.spice, 56.379f in network.spice, 3.275f kept as coupling
cwoutn  OUTN  VSS  5.515f     $ 70.684f in dalia.spice less 4.153f in ota.spice, 0.891f in cmfb.spice, 56.415f in network.spice, 3.710f kept as coupling
cwvcm   VCM   VSS  22.763f    $ 64.638f in dalia.spice less 14.718f in bias.spice, 8.532f in cmfb.spice, 6.976f in network.spice, 11.649f kept as coupling
cwcmc   CMC   VSS  1.322f     $ 17.121f in dalia.spice less 14.233f in ota.spice, 0.573f in cmfb.spice, 0.993f kept as coupling
cwvbp   VBP   VSS  3.096f     $ 87.040f in dalia.spice less 13.918f in bias.spice, 63.179f in ota.spice, 6.847f kept as coupling
cwvbpc  VBPC  VSS  5.170f     $ 76.425f in dalia.spice less 27.167f in bias.spice, 36.452f in ota.spice, 7.635f kept as coupling
cwvbn   VBN   VSS  5.391f     $ 34.664f in dalia.spice less 9.162f in bias.spice, 2.927f in cmfb.spice, 17.183f kept as coupling
cwvbt   VBT   VSS  3.089f     $ 22.040f in dalia.spice less 4.088f in bias.spice, 11.921f in ota.spice, 2.941f kept as coupling
cwp1    P1    VSS  6.416f     $ 37.455f in dalia.spice less 23.712f in clockgen.spice, 6.891f in network.spice, 0.436f kept as coupling
cwp1b   P1B   VSS  6.389f     $ 20.225f in dalia.spice less 5.937f in clockgen.spice, 6.782f in network.spice, 1.117f kept as coupling
cwp1d   P1D   VSS  5.672f     $ 112.019f in dalia.spice less 19.457f in clockgen.spice, 10.168f in cmfb.spice, 3.760f in rangectl.spice, 19.746f in network.spice, 53.215f kept as coupling
cwp1db  P1DB  VSS  5.715f     $ 93.418f in dalia.spice less 2.406f in clockgen.spice, 8.850f in cmfb.spice, 2.423f in rangectl.spice, 23.795f in network.spice, 50.230f kept as coupling
cwp2    P2    VSS  8.856f     $ 87.689f in dalia.spice less 15.145f in clockgen.spice, 6.853f in cmfb.spice, 1.086f in rangectl.spice, 17.442f in network.spice, 38.308f kept as coupling
cwp2b   P2B   VSS  19.416f    $ 76.065f in dalia.spice less 1.690f in clockgen.spice, 6.546f in cmfb.spice, 23.642f in network.spice, 24.771f kept as coupling
cwgo    GO    VSS  1.228f     $ 25.430f in dalia.spice less 2.753f in rangectl.spice, 11.011f in network.spice, 10.439f kept as coupling
cwgob   GOB   VSS  1.707f     $ 31.252f in dalia.spice less 4.958f in rangectl.spice, 17.699f in network.spice, 6.887f kept as coupling
cwgv    GV    VSS  1.637f     $ 24.879f in dalia.spice less 2.669f in rangectl.spice, 11.172f in network.spice, 9.401f kept as coupling
cwgvb   GVB   VSS  3.135f     $ 30.140f in dalia.spice less 4.368f in rangectl.spice, 17.914f in network.spice, 4.724f kept as coupling

cwxp_xn       XP    XN    3.135f     $ 37.115f in dalia.spice less 0.486f in ota.spice, 33.493f in network.spice
cwxp_outn     XP    OUTN  0.488f     $ 0.564f in dalia.spice less 0.076f in network.spice
cwxp_vbp      XP    VBP   0.053f     $ 0.055f in dalia.spice less 0.002f in ota.spice
cwxn_outp     XN    OUTP  0.488f     $ 0.564f in dalia.spice less 0.076f in network.spice
cwxn_vbp      XN    VBP   0.053f     $ 0.055f in dalia.spice less 0.002f in ota.spice
cwoutp_cmc    OUTP  CMC   0.379f     $ 0.393f in dalia.spice less 0.014f in ota.spice
cwoutp_vbp    OUTP  VBP   1.605f     $ 1.613f in dalia.spice less 0.008f in ota.spice
cwoutp_vbpc   OUTP  VBPC  0.658f     $ 2.486f in dalia.spice less 1.827f in ota.spice
cwoutp_p1db   OUTP  P1DB  0.059f     $ 0.161f in dalia.spice less 0.029f in cmfb.spice, 0.073f in network.spice
cwoutp_gv     OUTP  GV    0.086f     $ 0.139f in dalia.spice less 0.053f in network.spice
cwoutn_vcm    OUTN  VCM   0.081f     $ 0.321f in dalia.spice less 0.007f in cmfb.spice, 0.233f in network.spice
cwoutn_cmc    OUTN  CMC   0.383f     $ 0.397f in dalia.spice less 0.014f in ota.spice
cwoutn_vbp    OUTN  VBP   1.694f     $ 1.702f in dalia.spice less 0.008f in ota.spice
cwoutn_vbpc   OUTN  VBPC  0.722f     $ 2.549f in dalia.spice less 1.827f in ota.spice
cwoutn_vbn    OUTN  VBN   0.071f     $ 0.071f in dalia.spice
cwoutn_vbt    OUTN  VBT   0.063f     $ 0.063f in dalia.spice
cwoutn_p1db   OUTN  P1DB  0.058f     $ 0.160f in dalia.spice less 0.029f in cmfb.spice, 0.073f in network.spice
cwoutn_p2     OUTN  P2    0.087f     $ 0.214f in dalia.spice less 0.021f in cmfb.spice, 0.106f in network.spice
cwoutn_p2b    OUTN  P2B   0.064f     $ 0.149f in dalia.spice less 0.008f in cmfb.spice, 0.076f in network.spice
cwvcm_cmc     VCM   CMC   0.059f     $ 0.059f in dalia.spice
cwvcm_vbp     VCM   VBP   0.117f     $ 0.169f in dalia.spice less 0.052f in bias.spice
cwvcm_vbpc    VCM   VBPC  0.109f     $ 0.893f in dalia.spice less 0.784f in bias.spice
cwvcm_vbn     VCM   VBN   10.300f    $ 11.748f in dalia.spice less 0.003f in bias.spice, 1.444f in cmfb.spice
cwvcm_p1d     VCM   P1D   0.276f     $ 0.925f in dalia.spice less 0.011f in cmfb.spice, 0.638f in network.spice
cwvcm_p1db    VCM   P1DB  0.116f     $ 0.404f in dalia.spice less 0.161f in cmfb.spice, 0.128f in network.spice
cwvcm_p2      VCM   P2    0.098f     $ 0.322f in dalia.spice less 0.026f in cmfb.spice, 0.197f in network.spice
cwvcm_p2b     VCM   P2B   0.494f     $ 1.304f in dalia.spice less 0.807f in cmfb.spice, 0.004f in network.spice
cwcmc_vbn     CMC   VBN   0.172f     $ 0.172f in dalia.spice
cwvbp_vbpc    VBP   VBPC  0.278f     $ 3.056f in dalia.spice less 2.471f in bias.spice, 0.308f in ota.spice
cwvbp_vbn     VBP   VBN   0.697f     $ 0.697f in dalia.spice
cwvbp_vbt     VBP   VBT   2.351f     $ 2.493f in dalia.spice less 0.136f in bias.spice, 0.006f in ota.spice
cwvbpc_vbn    VBPC  VBN   5.642f     $ 5.642f in dalia.spice
cwvbpc_vbt    VBPC  VBT   0.226f     $ 0.861f in dalia.spice less 0.634f in bias.spice
cwvbn_vbt     VBN   VBT   0.301f     $ 0.301f in dalia.spice
cwp1_p1b      P1    P1B   0.259f     $ 5.002f in dalia.spice less 0.950f in clockgen.spice, 3.793f in network.spice
cwp1_p1db     P1    P1DB  0.059f     $ 0.110f in dalia.spice less 0.051f in clockgen.spice
cwp1_p2       P1    P2    0.068f     $ 0.175f in dalia.spice less 0.106f in clockgen.spice
cwp1_p2b      P1    P2B   0.050f     $ 0.094f in dalia.spice less 0.044f in clockgen.spice
cwp1b_p1d     P1B   P1D   0.733f     $ 0.818f in dalia.spice less 0.081f in clockgen.spice, 0.004f in network.spice
cwp1b_p1db    P1B   P1DB  0.055f     $ 0.288f in dalia.spice less 0.234f in clockgen.spice
cwp1b_p2      P1B   P2    0.071f     $ 0.182f in dalia.spice less 0.111f in clockgen.spice
cwp1d_p1db    P1D   P1DB  20.092f    $ 22.701f in dalia.spice less 0.921f in clockgen.spice, 0.258f in cmfb.spice, 1.010f in rangectl.spice, 0.420f in network.spice
cwp1d_p2      P1D   P2    31.525f    $ 47.121f in dalia.spice less 2.488f in clockgen.spice, 3.825f in cmfb.spice, 0.178f in rangectl.spice, 9.106f in network.spice
cwp1d_p2b     P1D   P2B   0.140f     $ 0.161f in dalia.spice less 0.013f in clockgen.spice, 0.008f in cmfb.spice
cwp1d_go      P1D   GO    0.082f     $ 0.178f in dalia.spice less 0.090f in rangectl.spice, 0.006f in network.spice
cwp1d_gob     P1D   GOB   0.138f     $ 0.419f in dalia.spice less 0.281f in rangectl.spice
cwp1d_gv      P1D   GV    0.104f     $ 0.120f in dalia.spice less 0.016f in network.spice
cwp1d_gvb     P1D   GVB   0.124f     $ 0.189f in dalia.spice less 0.065f in rangectl.spice
cwp1db_p2     P1DB  P2    0.768f     $ 1.271f in dalia.spice less 0.061f in clockgen.spice, 0.164f in cmfb.spice, 0.122f in rangectl.spice, 0.156f in network.spice
cwp1db_p2b    P1DB  P2B   23.840f    $ 39.634f in dalia.spice less 0.172f in clockgen.spice, 3.459f in cmfb.spice, 12.162f in network.spice
cwp1db_gob    P1DB  GOB   1.735f     $ 1.805f in dalia.spice less 0.008f in rangectl.spice, 0.061f in network.spice
cwp1db_gv     P1DB  GV    3.374f     $ 5.563f in dalia.spice less 2.189f in network.spice
cwp1db_gvb    P1DB  GVB   0.074f     $ 0.276f in dalia.spice less 0.202f in network.spice
cwp2_p2b      P2    P2B   0.183f     $ 1.211f in dalia.spice less 0.925f in clockgen.spice, 0.083f in cmfb.spice, 0.020f in network.spice
cwp2_go       P2    GO    4.663f     $ 10.072f in dalia.spice less 5.410f in network.spice
cwp2_gob      P2    GOB   0.694f     $ 0.740f in dalia.spice less 0.046f in rangectl.spice
cwp2_gv       P2    GV    0.069f     $ 0.092f in dalia.spice less 0.023f in network.spice
cwp2_gvb      P2    GVB   0.083f     $ 0.083f in dalia.spice
cwgo_gob      GO    GOB   0.556f     $ 0.825f in dalia.spice less 0.260f in rangectl.spice, 0.008f in network.spice
cwgo_gv       GO    GV    4.924f     $ 9.069f in dalia.spice less 4.145f in network.spice
cwgo_gvb      GO    GVB   0.214f     $ 0.694f in dalia.spice less 0.472f in rangectl.spice, 0.008f in network.spice
cwgob_gv      GOB   GV    0.190f     $ 0.191f in dalia.spice less 0.001f in network.spice
cwgob_gvb     GOB   GVB   3.574f     $ 10.844f in dalia.spice less 0.002f in rangectl.spice, 7.268f in network.spice
cwgv_gvb      GV    GVB   0.655f     $ 1.211f in dalia.spice less 0.306f in rangectl.spice, 0.251f in network.spice

.ends routes
