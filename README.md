# baotrip

baotrip is a brown-out and power-on-reset detector for SKY130. It watches the 3.3 V rail of
an industrial or automotive microcontroller from -40 to 125 C and pulls an open-drain RESETN
low while the rail is below 2.70 V. The trip holds within 2% after one trim at 27 C. It runs
from 1.5 to 5.5 V on g5v0d10v5 devices and has no bandgap and no reference loop: a delta-VBE
stage of two pnp_05v5 devices at 1:8 is its own reference. With DLY tied high, RESETN stays
low for about 1 ms after every return of the rail, so a microcontroller restarts only once
its rail and clock have settled. With SEL5 tied high it watches a 5 V rail instead, and its
falling trip moves to 4.30 V, within 2% after one trim at 27 C in that mode.

## How it works

A res_xhigh_po string divides VDD. Its tap drives Q1 and eight Q8 units through equal
resistors R1, with R2 over Q8, and the stage balances when

    VDD_trip = (VBE + K * dVBE) / k,   K = (R1 + 2 Rth) / R2,   dVBE = (kT/q) ln 8

K = 9.96 cancels the linear slope of VBE with the kit card's xhigh_po temperature
coefficient, so the balance sits at 1.202 V and k = 0.4452.
Trim, hysteresis and test mode move resistance between the two ends of the string, so k
changes and Rth stays put. SEL5 adds 222 kohm to the upper leg and shorts 70 kohm of the
lower one, so k falls to 0.2800 for the 4.30 V trip while Rth, and with it K, stays within
1.1% (divider block runs of run D at tt, schematic).

The power-on delay charges C_T with a stack of sixteen unit PMOS on VBP and compares it
with the drop of one unit in R_T, so the bias current cancels:

    t_POD = M * R_T * C_T + t_cmp,   M = I_R / I_C, about 19

R_T is 2.6 Mohm of res_high_po and C_T 19.7 pF of stacked MIM, for 1.0 ms at tt.

```
        TRIM[4:0] TM  SEL5
                |    |    |
          +-----v----v----v--+   TAP   +-----------+  A, B  +------------+  BELOW  +------------+
 VDD -----+ baotrip_divider  +-------->+ baotrip_  +------->+ baotrip_   +-------->+ baotrip_   +--> RESETN
          |  TAP1 / TAP2     |         | stage     |        | comparator |    |    | output     +--> TRIP
          |  (drawn)         |         | Q1 : 8xQ8 |        | (drawn)    |    |    | deglitch,  +--> RST
          +--------^---------+         | (drawn)   |        +-----^------+    |    | open drain |
                   |                   +-----------+              | VBP, VBN  |    | (drawn)    |
                   |                                              |           |    +-^---^----+-+
                   +--------------- HYST (BELOW) -----------------|-----------+      |   |    | RST
                                                            +-----+--------+  BIASOK |   |RSTD|
                                                            | baotrip_bias +---------+   |    |
                                                            | (drawn)      +-- VBP --+ +-+----v--------+
                                                            +--------------+         +>+ baotrip_delay +<-- DLY
                                                                                       +---------------+
```
| block | file | content | drawn |
|---|---|---|---|
| divider | spice/baotrip_divider.spice | 689 kohm string (836 kohm with SEL5 high), five two's-complement trim pairs, hysteresis pair, TAP2 for test mode, tap select, SEL5 segments, keepers on the static inputs | 316.6 x 73.0 um, 23116 um2 |
| stage | spice/baotrip_stage.spice | Q1, eight Q8 units and 16 dummies, R1, R1 and R2 as 34, 34 and 5 segments of 14.51 um at W = 1.41 um | 177.3 x 34.7 um, 6151 um2 |
| bias | spice/baotrip_bias.spice | weak-inversion beta multiplier with a 1:9 pair, start-up, BIASOK | 120.8 x 37.8 um, 4565 um2 |
| comparator | spice/baotrip_comparator.spice | PMOS pair with clamped first stage, NMOS second stage, leaker, small output hysteresis | 108.5 x 56.6 um, 6135 um2 |
| output | spice/baotrip_output.spice | RC deglitch, Schmitt trigger, open-drain RESETN on RST and a second one on RSTD, TRIP driver, RST | 67.6 x 52.3 um, 3534 um2 |
| delay | spice/baotrip_delay.spice | power-on delay: C_T of 19.7 pF charged by a sixteen-unit stack on VBP against one unit in a 2.6 Mohm R_T, comparator, end-of-delay latch, RSTD, keeper on DLY | no |
| analog top | spice/baotrip_analog.spice | the six blocks, ports VDD VSS RESETN TRIP TRIM4..TRIM0 TM RST DLY SEL5 | no |
| level shifters | spice/baotrip_levelshift.spice | VCCD-present detector, down-shifter of the controller's reset, up-shifter of TM forced low from the VDD side | no |
| controller | rtl/baotrip_testctl.sv | 16-bit key on TEST and TCLK, runs on VCCD, 21 sky130_fd_sc_hd cells | routed by the stock flow |
| top cell | spice/baotrip.spice | baotrip_analog, the level shifters and the controller's synthesised netlist | no |

## Ports of baotrip

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.5 to 5.5 V, monitored rail |
| VCCD | supply | 1.62 to 1.98 V, core rail of the test-mode controller only |
| RESETN | output | open drain, low while VDD is below the trip; 10 kohm pull-up on the board |
| TRIM4..TRIM0 | input | static trim code, two's complement, 0 is the centre, the trip rises with the code |
| TEST, TCLK | input | test-mode key, VCCD levels, shifted in on rising TCLK edges |
| TRIP | output | push-pull, the undeglitched comparator output in test mode, low otherwise |
| DLY | input | static, VDD levels: 1 holds RESETN low for the power-on delay after every reset, 0 releases at once |
| SEL5 | input | static, VDD levels: 1 moves the falling trip to 4.30 V for a 5 V rail, 0 keeps 2.70 V |

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the electrical table, the power-on
delay, the trim procedure and the test-mode screen.

## Results

The stage, the bias cell and the comparator are simulated extracted from their layout
(capacitance only) in every row below, and the divider, the output stage and the power-on
delay from their schematics with estimated wire loads. The three rows of the drawn blocks
alone are judged in their own configurations, on the extracted block. Figures come from
`signoff run` on each configuration in signoff/ as `make test` runs them, in the clean-clone
run of `bash .ci/run` at commit 6056f26 (run D), which ended SIGNOFF PASS on all four
configurations. Each is the worst over the corners and temperatures that its row names.
Rows marked 5 V run with SEL5 high and power up to 5.0 V at every corner.

The divider and the output stage are now drawn too (section Drawn blocks). The clean-clone
run E at a352e18, the first with all five analog blocks extracted, met every row it measured,
but four runs gave no value (two on the xhigh_po false branch, two stopped on a time step too
small) and the divider's lower-leg fault stopped a run instead of failing its row (the fault
is now drawn so that its row fails, checked at tt). It took
57 min 53 s on 8 cores with 426 min of CPU time, and it ended SIGNOFF FAIL. Those items stand
in signoff/pending, the design notes give the run, and the table below stays run D's until a
run with the five blocks ends SIGNOFF PASS.

| row | limit | worst | where | netlist |
|---|---|---|---|---|
| trimmed falling trip | 2.646 to 2.754 V | 2.6788 V (2.6788 to 2.7074) | fast_hot, 125 C | extracted core |
| trimmed falling trip, card coefficient restored (project row) | 2.646 to 2.754 V | 2.6938 V (2.6938 to 2.7048) | fast_hot, 125 C | extracted core, card coefficient restored |
| hysteresis | 40 to 70 mV | 63.85 mV (49.54 to 63.85) | slow_cold, -40 C | extracted core |
| hysteresis, card coefficient restored (project row) | 40 to 70 mV | 65.94 mV (44.38 to 65.94) | slow_cold, -40 C | extracted core, card coefficient restored |
| untrimmed spread, mean -/+ 3 sigma from 2.70 V | 0.162 V | -0.102 / +0.103 V | tt, 40 samples | extracted core |
| trim range down / up | 8% | 8.59% / 9.52% | tt | extracted core |
| every trim step positive, SEL5 low (project row) | > 0 | smallest step 13.4 mV | tt, 32 codes | extracted core |
| supply current | 12 uA | 8.91 uA | tt | extracted core |
| reset response | 20 us | 8.50 us (5.63 to 8.50) | slow_cold | extracted core |
| reset response, ff, high R and C, -40 C, from 5.5 V (project row) | 20 us | 13.09 us | fast_hot devices at -40 C | extracted core |
| reset response at -40 C, card coefficient restored (project row) | 20 us | 11.86 us (8.78 to 11.86) | fast_hot, -40 C | extracted core, card coefficient restored |
| power-up hold | 0.3 V | 0.057 V | fast_hot | extracted core |
| power-up hold, ss at 125 C (project row) | 0.3 V | 0.070 V | slow_cold at 125 C | extracted core |
| test-mode ratio error | -1 to 1% | -0.32% (-0.32 to +0.10) | fast_hot, code +7 | extracted core |
| test-mode ratio error, every mismatch sample | -1 to 1% | -0.17% (-0.17 to +0.03) | tt, 40 samples, code 0 | extracted core |
| whole detector trip on RESETN | 2.538 to 2.862 V | 2.6964 V | tt | extracted core |
| whole detector function | 1 | 1 | all corners | extracted core |
| chatter, extra BELOW edges | 0 | 0 | all corners | extracted core |
| bias start-up VDD | 2.3 V | 1.249 V | slow_cold | extracted core |
| bias start after a 10 us ramp | 50 us | 0 us (half current before the ramp ends) | all corners | extracted core |
| model against transistors | 10 mV | 2.01 mV (1.36 to 2.01) | slow_cold | model and extracted core |
| model's centre-code trip (project row) | 2.538 to 2.862 V | 2.7013 V | tt | model |
| trip noise, estimate from .noise (stretch) | 1 mV | 0.86 mV (0.82 to 0.86) | tt | estimate from .noise, extracted core |
| trimmed drift, box method (stretch) | 60 ppm/C | 59.0 ppm/C (55.5 to 59.0) | slow_cold | extracted core, divider and output stage schematics (missed with five drawn blocks, below) |
| trimmed drift, card coefficient restored (stretch, project row) | 60 ppm/C | 13.2 ppm/C (10.3 to 13.2) | slow_cold | extracted core, divider and output stage schematics, card coefficient restored |
| 5 V trimmed falling trip, SEL5 high (project row) | 4.214 to 4.386 V | 4.2523 V (4.2523 to 4.3103) | fast_hot, 125 C | extracted core |
| 5 V trimmed falling trip, card coefficient restored (project row) | 4.214 to 4.386 V | 4.2672 V (4.2672 to 4.3001) | fast_hot, 125 C | extracted core, card coefficient restored |
| 5 V hysteresis (project row) | 65 to 130 mV | 113.6 mV (83.1 to 113.6) | slow_cold, -40 C | extracted core |
| 5 V rising trip after trim (project row) | 4.47 V | 4.4240 V (4.3354 to 4.4240) | slow_cold, -40 C | extracted core |
| every trim step positive, SEL5 high (project row) | > 0 | smallest step 24.9 mV | tt, 32 codes | extracted core |
| 5 V centre-code trip (project row) | 4.042 to 4.558 V | 4.2523 V (4.2523 to 4.3103) | fast_hot | extracted core |
| 5 V untrimmed spread, mean -/+ 3 sigma from 4.30 V (project row) | 0.258 V | -0.174 / +0.159 V | tt, 40 samples | extracted core |
| 5 V trim range down / up (project rows) | 8% | 10.28% / 12.14% | tt | extracted core |
| 5 V reset response from 5.0 V (project row) | 20 us | 9.37 us (4.49 to 9.37) | slow_cold | extracted core |
| 5 V power-up hold, 1 ms ramp to 5.0 V (project row) | 0.3 V | 0.063 V (0.044 to 0.063) | fast_hot | extracted core |
| 5 V supply current at 5.0 V (project row) | 12 uA | 10.38 uA | tt | extracted core |
| 5 V test-mode ratio error, codes -8, -1, 0, +7 (project row) | -1 to 1% | +0.12% (-0.07 to +0.12) | slow_cold | extracted core |
| 5 V model against transistors (project row) | 16 mV | 2.96 mV (1.99 to 2.96) | fast_hot | model and extracted core |
| 5 V trip at the code that trims 2.70 V (figure, no limit) | | 4.2943 V at code 0 (4.2901 to 4.2981) | tt, 27 C (fast_hot, slow_cold) | extracted core |
| power-on delay, DLY high (project row) | 0.5 to 2.0 ms | 0.766 ms (0.766 to 1.328) | fast_hot, -40 C | extracted core, timer schematic |
| model against transistors on the delay (project row) | -10 to 10% | +3.07% (-0.64 to +3.07) | fast_hot, -40 C | model and extracted core |
| RESETN low after a 50 us dip, after 100 us at 0.7 V, after 20 us at 0 V (project rows) | 0.5 ms | 0.720 ms or more (read to the end of a 0.72 ms window) | every corner | extracted core, timer schematic |
| power-up hold until the delay ends (project row) | 0.3 V | 0.117 V | fast_hot | extracted core, timer schematic |
| reset response with DLY high (project row) | 20 us | 8.44 us (5.69 to 8.44) | slow_cold | extracted core, timer schematic |
| supply current with DLY high (project row) | 12 uA | 9.10 uA | tt | extracted core, timer schematic |
| controller bench failures | 0 | 0 | Icarus | RTL |
| unknown outputs after reset | 0 | 0 | Icarus | RTL |
| flow violations | 0 | 0 | routed controller | stock flow |
| setup / hold slack, 5% derate | 0 ns | 39.23 / 0.20 ns | slow / fast corner | stock flow |
| level-shifter delay, up / down (project rows) | 100 ns | 41.3 / 3.9 ns | slow_cold, VDD 1.5 V | schematic |
| level-shifter static states (project row) | 1 | 1 | every corner, VDD 1.5 and 5.5 V | schematic |
| VCCD-present threshold (project row) | 1.54 V | 1.427 V (0.958 to 1.427) | slow_cold | schematic |
| VCCD threshold above the flip-flop's lowest supply (project row) | 0.2 V | 0.415 V | slow_cold | schematic |
| TM with VCCD absent (project row) | 0.33 V | 0.144 V | slow_cold | extracted core |
| trip shift with VCCD absent (project row) | 2 mV | 0.006 mV | slow_cold | extracted core |
| level-shifter current from VDD (project row) | 600 nA | 76.6 nA | tt | schematic |
| test-mode trip through the key, top cell (project row) | -1 to 1% | -0.21% | fast_hot | extracted core, controller in transistors |
| TRIP pulse in test mode (project row) | 2 us | 2.59 us | fast_hot | extracted core, controller in transistors |
| mode cleared by the trip / partial key keeps TRIP low (project rows) | 1 / 0 | 1 / 0 | every corner | extracted core, controller in transistors |
| TM / TRIP with VCCD 1 ms late (project rows) | 0.33 / 0.3 V | 0.015 / 0.001 V | slow_cold | extracted core, controller in transistors |
| trip shift with VCCD 1 ms late (project row) | 3 mV | 0.005 mV | slow_cold | extracted core, controller in transistors |
| drawn stage balance, divider at code 0 | 2.538 to 2.862 V | 2.6842 V (2.6842 to 2.7120) | tt, 125 C | extracted stage |
| drawn bias cell start-up VDD | 2.3 V | 1.251 V | slow_cold | extracted bias cell |
| drawn comparator response | 20 us | 3.49 us | slow_cold | extracted comparator |

"Extracted core" means the stage, the bias cell and the comparator extracted from their
layout, with the divider, the output stage, the power-on delay and the level shifters as
schematics. "Card coefficient restored" means that every xhigh_po body length of the
detector was scaled by the kit's model-card factor at the run's temperature, because ngspice
drops that resistor's temperature coefficient (see the datasheet). Run D took 32 min 24 s on
8 cores with 239 min of CPU time, over the 30 min aim; the 5 V benches take 76 min of it,
and the design notes give the time of each bench. A later clean-clone run at a2b9cd4, with
the same circuits and benches, gave the same figures in every row and took 36 min 12 s with
264 min, on a machine that was partly busy for its first 7 min; a third at e4c606c, on an
idle machine, also gave them and took 37 min 39 s with 278 min. The test-mode mismatch
samples run the centre code only, and the design notes give the reason. The mismatch samples
differ from those of earlier runs, because the divider's devices changed and each takes its
own draw.

The divider is centred on the card: with the card's coefficient restored the trimmed drift
is 10 to 13 ppm/C, while the simulator, which holds the xhigh_po body flat, reads 55 to
59 ppm/C, within the 60 ppm/C of the stretch row (run D, divider and output stage as
schematics). With all five analog blocks extracted the simulated drift misses the stretch
row at slow_cold, 62.3 ppm/C (`signoff sim` of the drift bench at commit 6741da1). At tt and
fast_hot it reads 59.2 and 57.7 ppm/C, within the row. A stretch row gates nothing. The
datasheet gives both curves of run D.

The block benches were also run outside CI at the crossings of the ranges (`make
crossings`). In the first such run, before the power-on delay was added, the reset response
missed its 20 us with ff devices, high R and C, -40 C and a step from 5.5 V (29.25 us). A
2.1 pF MIM capacitor from VBP to VDD in the bias cell mends it, and the project row
reset_response_ff_cold_rchigh now holds that crossing in CI. The latest run, with all five
analog blocks extracted, meets every row at every crossing but one: the whole-detector run
at ff, high R and C, 125 C and 5.5 V has no figure after its 50 us dip (listed in
signoff/pending). `make trimmed-mismatch` trims 40 mismatch samples in each mode at 27 C, and
every sample stays within 2% at -40 and 125 C (2.6705 to 2.7171 V and 4.2372 to 4.3255 V,
five blocks extracted). The design notes give these runs in full.

![Whole detector at tt](doc/system_tt.png)

![Falling trip against code](doc/trim_codes.png) ![Trimmed falling trip](doc/trimmed_trip.png)

![Trimmed trip, simulated and card-restored](doc/drift_card.png)

![Power-up and brown-out with DLY low and high](doc/delay_tt.png)

The plots are written by doc/plots.py from the raw files of the same run, and the model's
curves in the datasheet by doc/model_report.py from `make model-report`.

## Drawn blocks

One klayout.db script a block (layout/divider.py, stage.py, bias.py, comparator.py and
output.py, with the shapes they share in layout/shapes.py) draws each block by hand into
build/gds/, reading the kit's pnp_05v5 W3p40L3p40 cell from the kit's GDS at run time. Each
block has its own configuration (signoff/baotrip_divider.toml, baotrip_stage.toml,
baotrip_bias.toml, baotrip_comparator.toml and baotrip_output.toml), which requires zero DRC
errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and its row on the
extracted block. The divider, bias cell, comparator and output stage each lie under one HVI
box that reaches at least 0.18 um beyond their outermost diffusion and tap, as the periphery
rule diff/tap.22 asks of every diffusion and tap inside HVI; the stage has no HVI. The power-on
delay timer and the level shifters are still schematics.

| block | size | area | matching |
|---|---|---|---|
| divider | 316.6 x 73.0 um | 23116 um2 | one xhigh_po row a width (1.41 and 5.73 um) at one pitch, a dummy at both ends of each, every segment under the same met3 line; folded resistors drawn as their schematic segments; TAP1 and TAP2 on one track span; PMOS switches, NMOS switches and drivers in their own rings |
| stage | 177.3 x 34.7 um | 6151 um2 | Q1 in the centre of a 3 x 3 core of pnp units, 16 dummies around it; R1, R1 and R2 interleaved in one row of 75 segments, symmetric about the middle, dummy at each end |
| bias | 120.8 x 37.8 um | 4565 um2 | 1:9 pair as twenty half units in two mirrored rows with a common centroid; PMOS units side by side with dummies; R1 and R2 as ABBA segments |
| comparator | 108.5 x 56.6 um | 6135 um2 | input pair AABB over BBAA in its own n-well on TAIL; NMOS mirror crossed; VBP units in three rows with a common centroid |
| output stage | 67.6 x 52.3 um | 3534 um2 | 35 filter segments in one row under the 31 x 31 um MIM; PMOS in their own n-well; the open-drain pair in its own p-tap ring |

![Stage](doc/baotrip_stage_layout.png)

![Bias cell](doc/baotrip_bias_layout.png) ![Comparator](doc/baotrip_comparator_layout.png)

![Divider](doc/baotrip_divider_layout.png)

![Output stage](doc/baotrip_output_layout.png)

doc/layout_pictures.py writes the pictures from the built GDS.

## Set-up and use

`signoff` is a tool this project needs. It is installed on the project's machines, not in
this repository, and only a last line of `SIGNOFF PASS` is signed off. ngspice, Magic,
netgen, KLayout with its Python module (`$PYTHON_EXE`), Icarus Verilog, Yosys, OpenROAD
with the stock flow in `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT` are needed too.
The Python packages are listed in requirements.txt. On a fresh machine two commands set up
and run everything:

    make setup sim         # Python packages, then the whole detector at typical (system vfall)
    bash .ci/run           # packages as in CI, then pytest and signoff on every configuration

Other targets:

    make test              # pytest, then the layout, the controller's netlist and signoff
    make layout            # the drawn blocks into build/gds
    make testctl           # the controller through the flow's synthesis, as an ngspice netlist
    make logic             # the controller's Icarus bench and reset test
    make flow              # the controller through the whole stock flow into build/flow
    make model-report      # model at twelve temperatures on each corner, the datasheet's curves
    make crossings         # block benches at the crossings of the ranges, outside CI
    make trimmed-mismatch  # 40 samples trimmed at 27 C and measured at -40 and 125 C, outside CI
    make dly-change        # DLY raised and lowered while the detector runs, at typical, outside CI

`make test` first prints signoff/pending, the list of open items. `.ci/run` installs
make, patch and git and the packages of requirements.txt, checks the EDA tools, and runs
`make test`.

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one hand-written subcircuit a block |
| layout/ | one klayout.db script a drawn block and the shapes they share |
| benches/ | ngspice decks and the Python that reads their raw files |
| baotrip/ | the threshold extractor, the model and the netlist converter, product code with their own tests |
| rtl/ | the test-mode controller and its Icarus benches |
| flow/ | the stock OpenROAD flow's configuration, constraints and its one script |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | pytest tests, tests/cases/ written by tests/make_cases.py, tests/faults/ planted bugs |
| doc/ | design notes, the design review, and the scripts of the plots and layout pictures |
