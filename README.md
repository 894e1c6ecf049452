# Dalia

Dalia is a dual-range, fully differential switched-capacitor amplifier with
correlated double sampling for ECG electrodes, on IHP SG13G2 at 1.2 V. It
samples at 2 kS/s with a gain of 40 or 10 V/V and draws 0.88 uW at typical
(power bench, the drawn top level extracted). Its offset is kept low without
trim by one technique: the reset switch, the only switch that opens onto a summing
node, sees equal hard-wired capacitance on both terminals, so its channel
charge splits evenly whatever the edge rate, and a half-width dummy of the
same length on the complementary phase absorbs the half that lands on the
summing node. The switch and its dummy are PMOS, whose gate tunnels far
less into the summing node at 70 C than an NMOS gate.

## 1. Block diagram

One side is drawn; the other mirrors it.

```
             S_I (P1D)      Cs = 40 Cu         S_R (P1B) + dummy D_R (P1)
  INP ---o/ o---+-----------||-----------+ XN ----o/ o-------+---- OUTP --> next stage (1 pF)
                |                        |                   |
  S_S (P2) to the INN plate              +--||-- Cf  = 1 Cu --+  far plate: VCM in P1D, OUTP in P2
                                         +--||-- Cf2 = 3 Cu --+  far plate: OUTP in P2 at range 10
                                     [OTA -in]               +--||-- C_bo to VSS, hard-wired
  IBIAS --> [bias] --> VBP VBPC VBN VBT, VCM (follower, 2.1 pF)
  CLK, EDGE --> [clockgen] --> P1 P1B P1D P1DB P2 P2B
  [CMFB, two sense pairs in turn] senses OUTP and OUTN, drives CMC of the OTA
```

## 2. Results

The following table gives the rows of the specification at tt (1.2 V,
27 C), ss_cold (1.08 V, 0 C) and ff_hot (1.32 V, 70 C), with the worst
corner shown. The extracted column comes from `signoff run
signoff/dalia.toml`, in which the whole-circuit benches simulate the
flat extraction of the drawn top level (Magic, capacitance only), routes
included. The loop and noise benches, which build the amplifier from its
blocks with its phases held, use the extracted leaves and the route
loads taken from that extraction (`spice/routes.sp`). Its figures are
from the CI run on a fresh clone recorded below. The
schematic column comes from `signoff sim signoff/dalia.toml BENCH
--schematic`, with every block a schematic; it was made before the weak
switches and the next-stage timing of the balance step
(doc/notes/balance-band.rst) and has not been rerun since. The model column comes from
the model bench and the controller's testbench, and the flow rows from
the routed layout of `dalia_ctrl`. The datasheet, `doc/datasheet.rst`,
gives the same figures with plots.

| Row | Limit | Schematic | Extracted | Model | Run | Status |
|---|---|---|---|---|---|---|
| Frame error, both ranges | <= 2 % | 0.06 % tt, 0.16 % ff_hot | 0.21 % tt, 0.31 % ff_hot, top level | | amp | met |
| Gain, range 40 | 39.2 to 40.8 | 39.94 tt, 39.86 ff_hot | 39.82 tt, 39.74 ff_hot, top level | 39.82 tt, 39.73 ff_hot | amp, model | met |
| Gain, range 10 | 9.8 to 10.2 | 9.996 tt, 9.991 ff_hot | 9.989 tt, 9.982 ff_hot, top level | | amp | met |
| Offset at gain 40, abs(mean) + 3 sigma, fall 1 and 4 | <= 1000 uV | 26.9 uV tt, 60.1 uV ff_hot | 27.5 uV tt, 38.0 uV ff_hot, top level | | offset, 20 samples | met |
| Offset, stretch | <= 300 uV | as above | as above | | offset, 20 samples | met |
| Settling, range 40 / 10 | <= 0.1 % | 0.008 % / 0.001 % | 0.0038 % / 0.0003 %, top level | | settle | met |
| Phase margin, range 40 / 10 / reset | >= 60 deg | 87.5 deg worst | 89.6 deg worst, leaves and routes | | loop | met |
| Phase margin, common mode | >= 55 deg | 89.2 deg ff_hot | 89.3 deg ff_hot, leaves and routes | | loop | met |
| Start-up common-mode error | <= 20 mV | 6.9 mV ff_hot | 1.8 mV ff_hot, top level | | startup | met |
| Noise at gain 40, estimate | <= 120 uV | 76.5 uV tt, 83.9 uV ff_hot | 67.1 uV tt, 75.5 uV ff_hot, leaves and routes | | noise | met |
| Power at tt | <= 1.5 uW | 0.88 uW | 0.88 uW, top level | | power | met |
| Model gain against transistors | +-0.5 % | | | -0.010 % tt, +0.003 % ff_hot | model | met |
| THD, 40 Hz, 0.8 V peak to peak, stretch | <= -60 dB | | | -88.7 dB tt, -86.7 dB ss_cold | model | met; -76.8 dB at the ss, 1.08 V, 70 C crossing |
| Frame error with `dalia_ctrl` driving RANGE | <= 2 % | | 0.20 % tt, 0.31 % ff_hot, top level | | cosim | met |
| VALID and RANGE errors with `dalia_ctrl` | 0 | | 0 | | cosim | met |
| Controller testbench failures, unknown outputs after reset | 0 | | | 0, 0 | logic | met |
| Flow violations | 0 | | 0, routed | | flow | met |
| Slack at slow / fast with 5 % derate | >= 0 ns | | 0.32 / 0.14 ns, routed | | flow | met |

Each cell is drawn and has a configuration of its own, which requires
zero DRC errors, an LVS match and rows on that cell alone, as the
following table shows; the top level's also checks its LEF and holds the
committed route loads equal to the ones its extraction gives. All seven
pass. The extracted figures come from the CI run recorded below.

| Cell | Configuration | Row | Limit | Extracted | Size |
|---|---|---|---|---|---|
| `dalia` | `signoff/dalia_top.toml` | frame error, both ranges, on the extracted top level | <= 2 % | 0.21 % tt, 0.20 % ss_cold, 0.31 % ff_hot | 340.6 um x 167.2 um |
| | | offset at gain 40 with no mismatch, fall 1 and 4 | +-50 uV | -0.56 uV worst (ss_cold, fall 4) | |
| | | offset at gain 40, abs(mean) + 3 sigma of 20 samples, fall 1 and 4 | <= 1000 uV (300 stretch) | 27.5 uV tt, 38.0 uV ff_hot | |
| `network` | `signoff/network.toml` | worst imbalance of the capacitance on X against the output over the turn-off band of S_R, every leaf extracted with the drawn route loads | +-10 % | -0.27 % tt, -7.54 % ss_cold, +7.55 % ff_hot | 186.5 um x 167.2 um |
| `ota` | `signoff/ota.toml` | lowest gain over VCM +- 0.2 V on each output, loaded as in the loop | >= 78 dB | 89.3 dB tt, 87.6 dB ss_cold, 83.4 dB ff_hot | 46 um x 87 um |
| `cmfb` | `signoff/cmfb.toml` | output common mode against VCM at the end of the last reset and amplify phases, four frames after starting 0.2 V off | <= 10 mV | 3.41 mV tt, 1.05 mV ss_cold, 7.04 mV ff_hot | 76 um x 63 um |
| `clockgen` | `signoff/clockgen.toml` | shortest non-overlap gap, both edge settings | >= 20 ns | 83.4 ns tt, 107.2 ns ss_cold, 77.6 ns ff_hot | 57 um x 15 um |
| | | P1B rise, EDGE high, on the drawn loads | <= 3 ns | 1.78 ns tt, 2.09 ns ss_cold, 1.68 ns ff_hot | |
| | | P1B rise, EDGE low over EDGE high | >= 4 | 4.89 tt, 5.15 ss_cold, 4.86 ff_hot | |
| `bias` | `signoff/bias.toml` | VCM while sourcing the electrodes' 140 nA | 0.52 to 0.70 V | 0.578 V tt, 0.532 V ss_cold, 0.616 V ff_hot | 79 um x 46 um |
| `rangectl` | `signoff/rangectl.toml` | wrong or glitching GO and GV after a RANGE edge in the amplify phase, four frames | 0 | 0 at every corner | 16 um x 21 um |

![top-level layout](doc/layout_dalia.png)

Magic writes the top level's LEF abstract (`build/layout/dalia.lef`), a
block of 340.6 um by 167.2 um with every layer under obstruction but its
pins, which the following table lists in the top cell's own
coordinates, with the network's origin at (0, 0).

| Pin | Layer | Centre (um) | Size (um) |
|---|---|---|---|
| `INP`, `INN` | Metal5 | 74.99, +-10.10 | 1.0 x 1.0 |
| `OUTP`, `OUTN` | Metal4 | 205.00, +-10.00 | 1.0 x 1.0 |
| `VCM` | Metal5 | 187.00, -27.30 | 53.8 x 0.3 |
| `CLK` | Metal4 | 123.20, -42.48 | 0.6 x 0.6 |
| `EDGE` | Metal4 | 122.60, -44.90 | 0.6 x 0.6 |
| `RANGE` | Metal4 | 112.00, 37.50 | 0.6 x 0.6 |
| `IBIAS` | Metal4 | 133.00, -66.48 | 0.6 x 0.6 |
| `VDD` | Metal5 | 169.85, 21.00 | 90.3 x 0.8 |
| `VSS` | Metal5 | 158.80, 19.60 | 96.2 x 0.8 |

![network layout](doc/layout_network.png) ![OTA layout](doc/layout_ota.png)
![CMFB layout](doc/layout_cmfb.png) ![bias layout](doc/layout_bias.png)
![clock generator layout](doc/layout_clockgen.png) ![range latch layout](doc/layout_rangectl.png)

Five planted faults, each a patch in `tests/faults/` that sign-off
applies to a copy of the project, must each turn a passing row into a
failing one. They are listed in the following table.

| Fault | Slip | Caught by |
|---|---|---|
| `dummy_on_wrong_phase` | the XP dummy D_R has its gate on P1B, the phase of S_R, instead of P1 (schematic and layout) | `offset_nominal` in `signoff/dalia.toml`: 397.8 uV at tt, 198.8 uV at ss_cold and 904.5 uV at ff_hot against +-50 uV in the fault run of the CI run, extracted top level |
| `inputs_crossed` | the top level lands XP on the OTA's INN gate line and XN on its INP line | LVS in `signoff/dalia_top.toml` |
| `cs_column_on_wrong_side` | one Cs column of the layout on the other side | LVS in `signoff/network.toml` |
| `cascode_bias_wide` | the PMOS cascode bias device of the bias cell ten times too wide | the OTA gain row in `signoff/ota.toml`; it also takes the model's range-40 gain from 39.94 to 39.34 at tt (`signoff sim signoff/dalia.toml model --corner tt` on a patched copy, network and OTA extracted) |
| `single_flop_sync` | RANGE taken from the first synchroniser flop | `logic_bench` in `signoff/dalia.toml` |

Each row still open stands in `signoff/pending` with its reason. The
crossings of the ranges (ss and ff at 1.08 V and 70 C, and passives
against transistors) are run by `make crossings` outside CI and recorded
in `doc/block_runs.rst`. The design review is in `doc/design_review.rst`,
and each design failure met so far in `doc/notes/`.

## 3. Cells, ports and timing

The cells are hand-written SPICE subcircuits in `spice/` on sg13_lv_nmos,
sg13_lv_pmos and cap_cmim. The following table lists them.

| Cell | Function |
|---|---|
| `dalia` | top cell, ports in the table below; drawn in `layout/dalia.tcl` |
| `ota` | NMOS-input folded cascode in weak inversion with boosted NMOS cascodes; drawn in `layout/ota.tcl` |
| `cmfb` | switched-capacitor common-mode feedback, two sense pairs of 2 Cu; drawn in `layout/cmfb.tcl` |
| `network` | Cs, Cf, Cf2, C_bo, switches and dummies; drawn in `layout/network.tcl` |
| `rangectl` | RANGE latch and Cf2 gating; drawn in `layout/rangectl.tcl` |
| `clockgen` | non-overlapping and delayed phases from CLK, with the edge-rate input; drawn in `layout/clockgen.tcl` |
| `bias` | cascode mirror of the 50 nA IBIAS, VCM follower and decoupling; drawn in `layout/bias.tcl` |
| `cap_arrays` | unit-capacitor arrays, written by `scripts/cap_arrays.py` |
| `routes` | wire loads of the routes between the cells, generated by `scripts/route_loads.py` from the top level's extraction (`make routes`), for the benches that build the amplifier from its blocks |

The ports of the top cell `dalia` are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| `INP`, `INN` | input | electrode inputs, AC-coupled off chip and biased to VCM |
| `OUTP`, `OUTN` | output | differential output, valid at the end of each amplify phase |
| `VCM` | output | common-mode level, about two fifths of the supply, for the electrode bias resistors |
| `CLK` | input | 2 kHz, 50 % duty; high for the reset phase, low for the amplify phase |
| `EDGE` | input | static edge rate of the P1B rise that opens the reset switch: tied high in the product (nominal edge); low slows that edge about five times, for characterisation |
| `RANGE` | input | low for gain 40, high for gain 10; latched in each reset |
| `IBIAS` | input | 50 nA bias current into the pin |
| `VDD`, `VSS` | supply | 1.08 V to 1.32 V |

RANGE is latched during each reset, so a change anywhere in a frame acts
from the next reset. The benches name the two EDGE settings by the fall
parameter of the specification's offset row: fall 1 ties EDGE high and
fall 4 ties it low. With the PMOS reset switch the edge that opens it is a
rise of P1B, and P1 falls after it to turn the dummy on.

The controller `dalia_ctrl` (`rtl/dalia_ctrl.sv`, synthesisable
SystemVerilog) drives RANGE from an asynchronous request and tells the
receiver which output samples to use. Its ports are listed in the
following table.

| Port | Direction | Function |
|---|---|---|
| `clk` | input | the amplifier's CLK, 2 kHz; a rise starts each frame and its reset phase |
| `rst_n` | input | asynchronous reset, active low; range 0 and valid 0 while low |
| `range_req` | input | asynchronous range request: 0 for gain 40, 1 for gain 10 |
| `range` | output | to the RANGE pin; it follows `range_req` through two flip-flops on the CLK rise, so it changes only at the start of a reset phase, two rises after the request |
| `valid` | output | high when the frame that starts at this CLK rise gives a valid sample; low in the eight frames after reset and in any frame at whose start `range` changed |

The receiver samples `valid` together with the output at the CLK rise
that ends the frame. A reset released within a flip-flop's recovery time
of a CLK rise may start the count of eight frames at that rise or at the
next one.

The next stage tracks each output only from 5 us after the CLK fall to
the CLK rise, where it samples, and holds otherwise: it is disconnected
when S_R opens, shortly after the CLK fall. Every bench's testbed gives
its 1 pF sampler that timing. Only capacitance hard-wired to the output
then counts in the balance of the reset switch, read over the turn-off
band from 1 / (2 pi t_r) at fall 4 to 10 / (2 pi t_r) at fall 1, with t_r
the rise time of P1B, which opens it: 18.3 to 894 MHz at tt, 14.8 to
762 MHz at ss_cold and 19.4 to 944 MHz at ff_hot (balance bench of
`signoff run signoff/network.toml`, every leaf extracted with the route
loads of the drawn top level). A next
stage that tracks through the CLK fall would add its capacitance behind
its switch inside that band, 58 fF at the band's bottom at tt for the
testbed's sampler (`make balance-paths`, schematic), and upset the
balance. Its switch must be of minimum gate area (0.15 um / 0.13 um NMOS
with a 0.3 um PMOS, as in the testbed), because gate tunnelling at 70 C
loads the output and lowers the OTA gain.

The network is drawn as a 10 x 13 array of unit capacitors in a ring of
dummies, with both Cs interleaved about the centre and the switches to its
right. The OTA is drawn as two mirrored columns about a common-centroid
input pair with end dummies. The CMFB's two sense pairs are mirrored about
the cell's axis, and their capacitors are units of Cu in a ring of dummy
units. The bias cell's NMOS and PMOS mirrors are interdigitated rows with
end dummies, and the five divider PMOS stand in equal wells of their own.
The clock generator and the range latch are rows of NMOS and PMOS about a
channel of tracks, with the five P1B pull-up legs side by side between two
dummies and the three hold-off stages drawn alike. The top level places
the OTA and the CMFB on the amplifier's axis right of the network's
switch band, the clock generator below the band, the range latch above
it and the bias below the OTA. XP and XN run mirrored on TopMetal2 over a
grounded TopMetal1 shield, and every phase that crosses an output sheet
does so at a right angle over a grounded Metal3 strip. Each cell's note
in `doc/notes/` describes its floor plan, the top level's in
`doc/notes/top-level-layout.rst`.

## 4. Use

`signoff` is a tool the project needs: it runs the benches at every corner
and judges each figure against the locked limits in
`signoff/dalia.limits.toml`. Only a last line of SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that fails is on the pending list.
The project also needs ngspice with its d_cosim code model and Icarus
library, Magic, Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts
under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3
with numpy, scipy, pytest and klayout (matplotlib for the datasheet's
plots only).

| Command | What it does |
|---|---|
| `make sim` | the cells drawn first, then the whole amplifier, extracted, at tt: gain and offset in both ranges |
| `make test` | pytest, the layout rule scripts, then `signoff run` on every configuration in `signoff/`, whole |
| `make layout` | the leaf cells, then the top cell `dalia` that places them, under `build/layout` (Magic) |
| `make layout-leaves`, `make layout-top` | the two steps of `make layout`, the top one after a check that every cell placed in `dalia` is drawn |
| `make routes` | the route loads of `spice/routes.sp` from the extractions of the top level and the leaves, after a change of layout |
| `make rules` | LU.b and wide-line spacing scripts on every drawn cell, the top level included |
| `make crossings` | every bench of `benches/crossings.toml` at the four crossings |
| `make offset-tt` | offset at tt over 20 mismatch samples, fall 1 and 4 |
| `make charge`, `make ron`, `make ota`, `make vcm`, `make clock`, `make cmfb`, `make latch`, `make balance-paths`, `make noise-island` | block runs on schematics, `CORNER=tt` by default |
| `make frame-time` | CPU time of ten frames of the whole circuit |
| `make model` | the model bench at one corner: block runs, model against the transistor gain, THD |
| `make logic` | the controller's testbench around the model and its reset test, in Icarus |
| `make flow` | `dalia_ctrl` through the stock OpenROAD flow under `build/flow`, with its violations and slack |
| `make datasheet` | the datasheet's plots in `doc/plots/`, from the last `make signoff` and a few sweeps of its own |

`make sim` prints `gain40`, `gain10`, `offset40_uv` and `offset10_uv` among
the amp bench's figures. Every target that reads the drawn cells draws
them first. `.ci/run` installs the Python packages and runs `make sim` on
the fresh checkout, then `make test`, and prints the wall time of each.
On a machine of 8 cores, on a fresh clone of commit 6080a04 beside
`../shared` with an empty HOME, `make sim` took 39 s and `make test`
737 s (12 min 57 s for the whole of `.ci/run`): 231 pytest cases passed,
and each of the eight configurations ended in SIGNOFF PASS. `.ci/run`
then prints `signoff/pending`, which holds the later steps of the plan
beyond the specification (the views and names, and the EEG release,
`doc/design_review.rst`, section 8) and the catch of the planted dummy
fault at ss_cold, 3.98 times the nominal offset row's bound against the
four of R5-1. `make frame-time` ran ten frames of
the extracted top level in 33.6 s on one core of that machine, 3.4 s a
frame against the 10 s of the plan.
