# baotrip

baotrip is a brown-out and power-on-reset detector for SKY130. It watches the 3.3 V rail of
an industrial or automotive microcontroller from -40 to 125 C and pulls an open-drain RESETN
low while the rail is below 2.70 V. The trip holds within 2% after one trim at 27 C. It runs
from 1.5 to 5.5 V on g5v0d10v5 devices and has no bandgap and no reference loop: a delta-VBE
stage of two pnp_05v5 devices at 1:8 is its own reference.

## How it works

A res_xhigh_po string divides VDD. Its tap drives Q1 and eight Q8 units through equal
resistors R1, with R2 over Q8, and the stage balances when

    VDD_trip = (VBE + K * dVBE) / k,   K = (R1 + 2 Rth) / R2,   dVBE = (kT/q) ln 8

K = 10.5 cancels the linear slope of VBE, so the balance sits at 1.232 V and k = 0.4563.
Trim, hysteresis and test mode move resistance between the two ends of the string, so k
changes and Rth stays put.

```
            TRIM[4:0]  TM
                |       |
          +-----v-------v----+   TAP   +-----------+  A, B  +------------+  BELOW  +------------+
 VDD -----+ baotrip_divider  +-------->+ baotrip_  +------->+ baotrip_   +-------->+ baotrip_   +--> RESETN
          |  TAP1 / TAP2     |         | stage     |        | comparator |    |    | output     +--> TRIP
          +--------^---------+         | Q1 : 8xQ8 |        +-----^------+    |    | deglitch,  +--> RST
                   |                   +-----------+              | VBP, VBN  |    | open drain |
                   +--------------- HYST (BELOW) -----------------|-----------+    +-----^------+
                                                            +-----+--------+             |
                                                            | baotrip_bias +-- BIASOK ---+
                                                            +--------------+
```

| block | file | content |
|---|---|---|
| divider | spice/baotrip_divider.spice | 800 kohm string, five two's-complement trim pairs, hysteresis pair, TAP2 for test mode, tap select |
| stage | spice/baotrip_stage.spice | Q1, eight Q8 units and 16 dummies, R1, R1 and R2 at W = 1.41 um |
| bias | spice/baotrip_bias.spice | weak-inversion beta multiplier, start-up, BIASOK |
| comparator | spice/baotrip_comparator.spice | PMOS pair with clamped first stage, NMOS second stage, leaker, small output hysteresis |
| output | spice/baotrip_output.spice | RC deglitch, Schmitt trigger, open-drain RESETN, TRIP driver, RST |
| analog top | spice/baotrip_analog.spice | the five blocks, ports VDD VSS RESETN TRIP TRIM4..TRIM0 TM RST |

## Ports of baotrip_analog

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.5 to 5.5 V, monitored rail |
| RESETN | output | open drain, low while VDD is below the trip; 10 kohm pull-up on the board |
| TRIP | output | push-pull, the undeglitched comparator output while TM is high, low otherwise |
| RST | output | deglitched reset, high while reset is asserted, for the test-mode controller |
| TRIM4..TRIM0 | input | static trim code, two's complement, 0 is the centre, the trip rises with the code |
| TM | input | test mode, selects TAP2 for a trip 12.5% higher |

## Results

All figures come from the schematic (no layout yet) in `signoff run signoff/baotrip.toml`
as run by `make test` in CI. Each is the worst over the corners and temperatures that its row
names.

| row | limit | worst | where |
|---|---|---|---|
| trimmed falling trip | 2.646 to 2.754 V | 2.6866 V (2.6866 to 2.7034) | fast_hot, -40 C |
| hysteresis | 40 to 70 mV | 45.8 mV (45.8 to 56.3) | fast_hot, 125 C |
| untrimmed spread, mean -/+ 3 sigma from 2.70 V | 0.162 V | -0.094 / +0.099 V | tt, 40 samples |
| trim range down / up | 8% | 8.34% / 9.36% | tt |
| supply current | 12 uA | 7.35 uA | tt |
| reset response | 20 us | 11.3 us | fast_hot |
| power-up hold | 0.3 V | 0.156 V | fast_hot |
| power-up hold, ss at 125 C (project row) | 0.3 V | 0.196 V | slow_cold at 125 C |
| test-mode ratio error | -1 to 1% | -0.39% | fast_hot |
| whole detector trip on RESETN | 2.538 to 2.862 V | 2.6954 V | tt |
| whole detector function | 1 | 1 | all corners |
| chatter, extra BELOW edges | 0 | 0 | all corners |
| bias start-up VDD | 2.3 V | 1.24 V | slow_cold |
| bias start after a 10 us ramp | 50 us | 0 us (half current before the ramp ends) | all corners |

![Whole detector at tt](doc/system_tt.png)

![Falling trip against code](doc/trim_codes.png) ![Trimmed falling trip](doc/trimmed_trip.png)

The plots are written by doc/plots.py from the files of the same run.

The model, the drawn core, the test-mode controller with its level shifters and its flow,
and the stretch rows are not built yet. They stand in signoff/pending, which CI prints.

## Set-up and use

`signoff` is a tool this project needs. It is installed on the project's machines, not in
this repository, and only a last line of `SIGNOFF PASS` is signed off. ngspice and the
SKY130 kit under `$PDK_ROOT` are needed too.

    make sim     # whole detector at typical, prints its falling trip (system vfall)
    make test    # pytest, then signoff run on every configuration

`make test` first prints signoff/pending, the list of open items. `.ci/run` installs what
the tests use and runs `make test`.

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one hand-written subcircuit a block |
| benches/ | ngspice decks and the Python that reads their raw files |
| baotrip/ | the threshold extractor, product code with its own tests |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | pytest tests, tests/cases/ written by tests/make_cases.py, tests/faults/ planted bugs |
| doc/ | design notes and the design review |
