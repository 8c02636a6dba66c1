# baotrip datasheet

baotrip is a brown-out and power-on-reset detector for SKY130. It watches a 3.3 V rail
from -40 to 125 C and holds an open-drain reset low while the rail is below 2.70 V. A
delta-VBE stage of two pnp_05v5 devices at 1:8 is its own reference, so there is no bandgap
and no reference loop. One trim at 27 C holds the falling trip within 2% at every corner.
The cell runs from 1.5 to 5.5 V on g5v0d10v5 devices, and a key on the core rail opens a
test mode that raises the trip by 12.5%, so production can read it from a 3.3 to 2.95 V
swing. With DLY tied high, RESETN stays low for a power-on delay of about 1 ms after every
return of the rail. With SEL5 tied high, it watches a 5 V rail instead and trips at 4.30 V,
within 2% after one trim at 27 C in that mode.

## Block diagram

```
         TRIM[4:0]  SEL5              TM
                |     |                |
            +---v-----v------+  TAP  +-v--------+  A, B  +------------+  BELOW  +-----------+
   VDD -----+ divider        +------>+ stage    +------->+ comparator +----+--->+ output    +--> RESETN
            | TAP1 / TAP2    |       | Q1 : 8xQ8|        +-----^------+    |    | deglitch, +--> TRIP
            +-------^--------+       +----------+              | VBP, VBN  |    | open drain+--+
                    |                                    +-----+-----+     |    +--^--^--^--+  | RST
                    +------------- HYST (BELOW) ----------------------------+       |  |  |     |
                                                         | bias      +-- BIASOK ----+  |  |RSTD |
                                                         |           +-- VBP -+        |  |     |
                                                         +-----------+        |  +-----+--+--+  |
                                                                              +->+ delay     +<-+
                                                                         DLY --->+ M R_T C_T |  |
                                                                                 +-----------+  |
            VDD domain                                                                          |
   ---------------------------------------------------------------------------------------------|----
            +----------------------------------+  TM (VDD)                                      |
            | level shifters, VCCD detector    +<-----------------------------------------------+
            +------^-----------------+---------+
      test_mode    |                 | rst_n
            +------+-----------------v---+
   TEST --->+ test-mode controller       |   VCCD domain (1.8 V core rail)
   TCLK --->+ 16-bit key, sky130_fd_sc_hd|
            +----------------------------+
```

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDD | supply | 1.5 to 5.5 V | supply and monitored rail |
| VSS | supply | 0 V | ground and substrate |
| VCCD | supply | 1.62 to 1.98 V | core rail, used by the test-mode controller only |
| RESETN | output | open drain | low while VDD is below the trip; 10 kohm pull-up to VDD on the board |
| TRIM4..TRIM0 | input | VDD | static trim code, two's complement, 0 is the centre and the trip rises with the code |
| TEST | input | VCCD | test-mode key data |
| TCLK | input | VCCD | tester clock of the key, rising edges |
| TRIP | output | VDD | push-pull, the undeglitched comparator output in test mode, low otherwise |
| DLY | input | VDD | static; 1 holds RESETN low for the power-on delay after every reset, 0 releases at once |
| SEL5 | input | VDD | static; 1 moves the falling trip to 4.30 V for a 5 V rail, 0 keeps 2.70 V |

The static inputs TRIM4..TRIM0, DLY and SEL5 each have a keeper, a weak NMOS to VSS that is on
while the pin reads low. An undriven pin, left open or driven from a domain that is not up yet,
reads low, so the detector runs at code 0 with no delay and the 2.70 V threshold, and the pin
draws no current. A driver overrides the keeper, which turns off once the pin reads high.

| parameter | condition | min | max | unit |
|---|---|---|---|---|
| input low level V_IL | VDD 3.0 to 5.5 V, every corner | | 0.5 VDD | V |
| input high level V_IH | VDD 3.0 to 5.5 V, every corner | 0.8 VDD | | V |
| keeper current a driver must source to pass V_IH | VDD 5.5 V, every corner | | 40 | uA |
| level of an undriven pin, half of VDD through 1 Mohm | every corner | | 0.18 | V |
| supply current added by undriven inputs | every corner | | 0.02 | uA |

The input thresholds lie between 0.58 VDD (ss, 3.0 V, -40 C) and 0.76 VDD (ff, 5.5 V,
125 C), and the keeper's current peaks at 39.5 uA (ss, 5.5 V, -40 C), from DC sweeps of
one trim input on the divider schematic. The last two rows come from the open_inputs bench
(`signoff sim signoff/baotrip.toml open_inputs` at each corner, core extracted, divider,
output stage and timer as schematics), which also finds the falling trip unchanged within
0.1 uV of the same pins tied low.

## Operation

A res_xhigh_po string divides VDD. Its tap drives Q1 and eight Q8 units through equal
resistors R1, with R2 over Q8, and the stage balances when

    VDD_trip = (V_BE + K dV_BE + V_os + V_ramp) / k,   K = (R1 + 2 Rth) / R2,   dV_BE = (kT/q) ln 8

K = 9.96 cancels the linear slope of V_BE with the kit card's xhigh_po temperature
coefficient, and k = 0.4452 at code 0. The comparator decides on the sign of A - B, which
moves by about 35 mV per volt of VDD near the trip. Its output BELOW goes through an RC
deglitch filter and a Schmitt trigger to the open-drain NMOS on RESETN. BELOW also switches a hysteresis segment pair in the divider,
so the rising trip lies about 55 mV above the falling one.

Reset is held while the bias cell has not started (BIASOK low), and the open-drain NMOS
holds RESETN low from VDD = 1.5 V. The trim code and test mode move resistance between
the two ends of the string, so k changes and Rth stays put, and the temperature
coefficient does not move with the code.

The test-mode controller runs on VCCD. A VDD-domain detector clears it, and forces TM low
on the VDD side, while VCCD is absent. The detector's deglitched reset, shifted down to
VCCD, clears it too.

With DLY high, the power-on delay holds RESETN low after the deglitched reset RST has
released, for M R_T C_T, about 1 ms. Any reset restarts it from an empty capacitor.
Assertion does not pass through the timer: RST drives its own open-drain NMOS on RESETN,
and the timer's output RSTD a second one beside it. RST clears the test-mode controller at
once, whatever DLY is.

With SEL5 high, 222 kohm join the upper leg of the string and 70 kohm of the lower leg are
shorted, so k falls to 0.2800 at code 0 and the falling trip moves to 4.30 V, with Rth
within 1.1% of its value with SEL5 low. Trim, hysteresis and test mode work as with SEL5
low, and the output stage also holds reset during a power-up until the tap can turn the
stage on (section "5 V threshold").

## Electrical characteristics

VDD = 3.3 V, VCCD = 1.8 V, 27 C and typical devices, unless a row names its conditions.
The corners are tt (3.3 V, 27 C), slow_cold (ss, high R and C, 3.0 V, -40 C) and fast_hot
(ff, low R and C, 5.5 V, 125 C). Thresholds are the comparator's falling trip on a 1 V/ms
ramp.

Every figure comes from the clean-clone run of `bash .ci/run` at commit 6056f26 (run D),
which ended SIGNOFF PASS on all four configurations, unless a row names `make
model-report`. "Extracted" means the stage, the bias cell and the comparator extracted from
their layout (capacitance only), with the divider, the output stage, the power-on delay and
the level shifters as schematics with estimated wire loads. DLY is low unless a row names
it. The rows of the top cell run the controller as its
21-cell netlist in transistors.

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| falling trip after one trim at 27 C | every corner, -40 to 125 C | 2.6788 | 2.7010 | 2.7074 | V | extracted, run D |
| falling trip after one trim at 27 C, card coefficient restored | every corner, -40 to 125 C | 2.6938 | 2.7010 | 2.7048 | V | extracted, card coefficient restored, run D |
| hysteresis (rising minus falling trip) | every corner, -40 to 125 C | 49.5 | 61.6 | 63.9 | mV | extracted, run D |
| hysteresis, card coefficient restored | every corner, -40 to 125 C | 44.4 | 61.6 | 65.9 | mV | extracted, card coefficient restored, run D |
| untrimmed falling trip, mean -/+ 3 sigma from 2.70 V | 40 mismatch samples, code 0 | -102 | | +103 | mV | extracted, run D |
| trim range below / above code 0 | codes -16 and +15 | 8.59 | | 9.52 | % | extracted, run D |
| trim step | codes -16 to +15 | 0.55 | 0.59 | 0.63 | % | model, make model-report |
| smallest trim step, 32 codes | tt, 27 C | 13.4 | | | mV | extracted, run D |
| trimmed drift, box method, card coefficient restored | after one trim at 27 C, every corner | 10.3 | 10.3 | 13.2 | ppm/C | extracted, divider and output stage schematics, card coefficient restored, run D |
| trimmed drift, box method, as simulated | after one trim at 27 C, every corner | 55.5 | 56.3 | 59.0 | ppm/C | extracted, divider and output stage schematics, run D (five drawn blocks: section "Resistor temperature coefficient") |
| supply current, baotrip_analog | reset released, test mode off, DLY low | | 8.91 | | uA | extracted, run D |
| supply current, baotrip_analog, DLY high | reset released after the delay, test mode off | | 9.10 | | uA | extracted, timer schematic, run D |
| supply current, level shifters and VCCD detector, from VDD | | | 0.077 | | uA | schematic, run D |
| reset response | VDD steps from the corner supply to 50 mV below the trip, DLY low or high | 5.6 | | 8.5 | us | extracted, run D |
| reset response, ff devices, high R and C, -40 C | VDD steps from 5.5 V to 50 mV below the trip | | | 13.1 | us | extracted, run D |
| reset response at -40 C, card coefficient restored | VDD steps from the corner supply to 50 mV below the trip | 8.8 | | 11.9 | us | extracted, card coefficient restored, run D |
| RESETN during a 1 ms power-up, 1.5 V to the rising trip | every corner, and ss at 125 C | | 0.049 | 0.070 | V | extracted, run D |
| RESETN during a 1 ms power-up, DLY high, 1.5 V until the delay ends | every corner | | 0.071 | 0.117 | V | extracted, timer schematic, run D |
| bias start-up, VDD at half current | 1 ms and 10 ms ramps, every corner | 1.03 | 1.13 | 1.25 | V | extracted, run D |
| test-mode trip against 1.125 x normal trip | codes -8, 0 and +7, every corner | -0.32 | -0.08 | +0.10 | % | extracted, run D |
| test-mode trip against 1.125 x normal trip | 40 mismatch samples, code 0 | -0.17 | | +0.03 | % | extracted, run D |
| model against transistors, falling trip | codes -16, 0, +15 at -40, 27, 125 C | | 1.36 | 2.01 | mV | model and extracted, run D |
| trip noise, rms referred to VDD | estimate from .noise, every corner | 0.82 | 0.86 | 0.86 | mV | estimate from .noise, extracted, run D |
| VCCD-present threshold, rising | every corner | 0.96 | 1.23 | 1.43 | V | schematic, run D |
| up-shifter delay (TM) | VDD 1.5 to 5.5 V, every corner | | | 41.3 | ns | schematic, run D |
| down-shifter delay (controller reset) | VDD 1.5 to 5.5 V, every corner | | | 3.9 | ns | schematic, run D |
| TM while VCCD is absent | VDD ramp 0 to 3.3 V, every corner | | | 0.144 | V | extracted, run D |
| test-mode trip through the key, against 1.125 x normal trip | key on TEST and TCLK, VDD swung from 3.3 V, every corner | -0.21 | -0.08 | +0.01 | % | extracted, run D |
| TRIP pulse width in test mode | every corner | 2.59 | 3.25 | 4.55 | us | extracted, run D |
| TM while VCCD rises 1 ms after VDD | every corner | | | 0.015 | V | extracted, run D |
| trip shift with VCCD rising 1 ms after VDD | every corner | | 0.000 | 0.005 | mV | extracted, run D |

The test-mode controller meets its timing in the stock OpenROAD flow of the kit's
sky130hd library, routed with no violation, with 39.2 ns of setup slack and 0.20 ns of
hold slack at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) corners with a 5%
derate, at a TCLK period of 100 ns (run D).

## Power-on delay

With DLY tied high, RESETN stays low after every reset until the power-on delay has passed.
The deglitched reset RST starts the delay as it releases, so the delay follows the rising
trip on a power-up and the return of the rail after a brown-out. RST empties the timing
capacitor C_T whenever it is asserted, so every delay starts from an empty capacitor,
whatever a short supply loss left on it. Assertion does not pass through the timer, and
the reset response is the same with DLY low or high.

A stack of sixteen unit PMOS on VBP charges C_T (19.7 pF of stacked MIM), and a small
comparator releases the timer's output RSTD once C_T reaches the drop of one unit current
in R_T (2.6 Mohm of res_high_po). So

    t_POD = M R_T C_T + t_cmp,   M = I_R / I_C, about 19

and the bias current cancels. Once the delay has ended, C_T is held a threshold above V_R,
so the end of the delay holds until the next reset. With DLY low, the timer stands still
and draws nothing.

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| power-on delay, BELOW's fall to RESETN at half of VDD | rising 1 V/ms ramp, every corner, -40 to 125 C | 0.766 | 1.005 | 1.328 | ms | extracted, timer schematic, run D |
| RESETN below 0.3 V after VDD is back above the rising trip | 50 us dip to 50 mV below the falling trip, 100 us at 0.7 V, or 20 us at 0 V, every corner | 0.720 | | | ms | extracted, timer schematic, run D (read to the end of a 0.72 ms window) |
| model against transistors, delay | every corner, -40 to 125 C | -0.64 | -0.62 | +3.07 | % | model and extracted, run D |
| supply current added by DLY high | reset released after the delay, tt | | 0.19 | | uA | extracted, timer schematic, run D |

The delay spreads with R_T (res_high_po, whose temperature coefficient ngspice keeps) and
C_T over the corners. The model takes V_R, the charging slope and the comparator's delay
from a run of the timer with the bias cell, and R_T and C_T from a run of the timer's own
passives, at each corner and temperature:

| corner | temperature | V_R | M | R_T | C_T | delay, model | delay, detector |
|---|---|---|---|---|---|---|---|
| tt | -40 / 27 / 125 C | 0.244 / 0.285 / 0.352 V | 19.1 / 19.3 / 19.7 | 2.53 / 2.61 / 2.77 Mohm | 19.7 pF | 0.962 / 0.999 / 1.082 ms | 0.968 / 1.005 / 1.087 ms |
| slow_cold | -40 / 27 / 125 C | 0.239 / 0.278 / 0.340 V | 19.0 / 19.2 / 19.6 | 2.79 / 2.87 / 3.05 Mohm | 22.0 pF | 1.176 / 1.223 / 1.324 ms | 1.181 / 1.228 / 1.328 ms |
| fast_hot | -40 / 27 / 125 C | 0.281 / 0.326 / 0.401 V | 20.0 / 20.0 / 20.3 | 2.23 / 2.30 / 2.44 Mohm | 17.5 pF | 0.790 / 0.811 / 0.873 ms | 0.766 / 0.794 / 0.862 ms |

![Power-up and brown-out at tt with DLY low and high, run D](delay_tt.png)

DLY is meant to be tied. A run at tt with DLY driven from VDD (`make dly-change`) shows
what a change during operation does:

* Raising DLY while RESETN is high starts a delay from an empty C_T: RESETN is low for
  1.00 ms.
* Lowering DLY during a delay releases RESETN 4.7 us after DLY starts to fall.
* Raising DLY again during the same delay holds RESETN for the rest of it.

## Trim procedure

The trip is trimmed once, at 27 C, through the test mode, so the rail never has to go below
2.95 V on the tester.

1. Hold TRIM4..TRIM0 at 00000 (code 0), power VDD at 3.3 V and VCCD at 1.8 V, and wait for
   RESETN to rise.
2. Enter the key and swing VDD from 3.3 V down to 2.95 V at 1 V/ms, as in the test-mode
   screen below. Capture the VDD at which TRIP rises, V_T. The normal falling trip at code 0
   is then V_0 = V_T / 1.125. This swing reads a part whose V_0 lies between 2.622 and
   2.933 V (2.95 / 1.125 and 3.3 / 1.125). If TRIP has not risen by 2.95 V, V_0 is lower:
   bring VDD back to 3.3 V, apply code +8 (01000), swing again, and take
   V_0 = V_T / (1.125 r(+8)), with r(+8) = 1.0488 from the table below. The test mode is
   still open, as no trip has reset it and TCLK stays low, and code +8 differs from code 0
   in one bit, so no other code is passed on the way. The second swing reads V_0 down to
   2.500 V (2.95 / (1.125 x 1.0488)), 7.4% below 2.70 V, beyond the 6% at 3 sigma that the
   specification allows before trim.
3. Compute the code that brings V_0 nearest 2.70 V. Each code moves the trip by the ratio in
   the table below, so the code is the one whose V_0 x r(code) lies nearest 2.70 V. Near the
   centre one code is about 0.59% (16 mV), and the steps grow to about 0.63% (19 mV) at the
   high end.
4. Program the code on TRIM4..TRIM0 as a static two's-complement word in the VDD domain (for
   example from the fuse register of the microcontroller).
5. Repeat step 2 with the code applied. V_T / 1.125 must lie within 2.70 V plus or minus
   9.3 mV, half of the largest step (18.6 mV, from +14 to +15).

The ratio r(code) of the falling trip at each code to the trip at code 0 comes from the
model at tt and 27 C (`make model-report`, parameters from block runs of the extracted
core). TRIM4..TRIM0 is given in brackets.

| code | r | code | r | code | r | code | r |
|---|---|---|---|---|---|---|---|
| -16 (10000) | 0.9137 | -8 (11000) | 0.9551 | +0 (00000) | 1.0000 | +8 (01000) | 1.0488 |
| -15 (10001) | 0.9187 | -7 (11001) | 0.9605 | +1 (00001) | 1.0059 | +9 (01001) | 1.0552 |
| -14 (10010) | 0.9238 | -6 (11010) | 0.9660 | +2 (00010) | 1.0118 | +10 (01010) | 1.0617 |
| -13 (10011) | 0.9289 | -5 (11011) | 0.9715 | +3 (00011) | 1.0178 | +11 (01011) | 1.0683 |
| -12 (10100) | 0.9340 | -4 (11100) | 0.9771 | +4 (00100) | 1.0239 | +12 (01100) | 1.0749 |
| -11 (10101) | 0.9392 | -3 (11101) | 0.9827 | +5 (00101) | 1.0300 | +13 (01101) | 1.0817 |
| -10 (10110) | 0.9445 | -2 (11110) | 0.9884 | +6 (00110) | 1.0362 | +14 (01110) | 1.0885 |
| -9 (10111) | 0.9498 | -1 (11111) | 0.9942 | +7 (00111) | 1.0425 | +15 (01111) | 1.0954 |

## Test-mode screen

In test mode the divider selects its second tap, so the falling trip rises by 12.5%, to
about 3.04 V, and TRIP carries the comparator's own output. A swing that stays above 2.95 V
therefore reads the trip without resetting the microcontroller.

1. Power VDD at 3.3 V and VCCD at 1.62 to 1.98 V. Wait for RESETN to rise, and hold TCLK
   low.
2. Shift the key B36D (1011 0011 0110 1101) into TEST, most significant bit first, one bit
   on each rising edge of TCLK. TEST may change only from 10 ns to 60 ns after a rising
   edge. The controller is timed with a TCLK period of 100 ns, and any longer period works.
3. Swing VDD from 3.3 V down to 2.95 V at 1 V/ms. TRIP rises when VDD crosses the test
   trip, V_T = 1.125 times the normal falling trip, within 1%.
4. Capture the rising edge of TRIP, not its level. The trip also asserts the detector's
   deglitched reset, which clears the test mode and sends TRIP low again. The pulse lasts
   at least 2 us (2.59 us at fast_hot in run D), so a tester that strobes TRIP every
   microsecond sees it. RESETN falls with it. Enter the key again for another reading.

Any edge of TCLK that breaks the key clears the mode, and fewer than 16 bits after a reset
never open it. While VCCD is absent or below its threshold, or while the detector holds
its reset, TM is forced low from the VDD side and the controller is held cleared.

A screen at -40 or 125 C accepts V_T / 1.125 between 2.646 and 2.754 V. The swing stops
at 2.95 V, below the lowest test trip of a trimmed part (2.977 V).

## 5 V threshold (SEL5)

With SEL5 tied high, the detector watches a 5 V rail: the falling trip moves to 4.30 V and
holds within 2% after one trim at 27 C in that mode. SEL5 changes only the divider's ratio
(k from 0.4452 to 0.2800 at code 0) and keeps its Thevenin resistance within 1.1%, so the
trip's temperature slope, the trim code's word and the test mode stay as they are. DLY and
SEL5 are independent, and TM works in both modes. Tie SEL5 to VSS or to VDD; it is a static
pin and has no pull-down yet.

Every 5 V figure comes from a run that powers up to 5.0 V at every corner, since a 5 V rail
is watched at every corner, except where a row names 5.5 V. The figures come from run D, as
in the electrical characteristics, unless a row names `make model-report`.

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| falling trip after one trim at 27 C | every corner, -40 to 125 C | 4.2523 | 4.2943 | 4.3103 | V | extracted, run D |
| falling trip after one trim at 27 C, card coefficient restored | every corner, -40 to 125 C | 4.2672 | 4.2943 | 4.3001 | V | extracted, card coefficient restored, run D |
| hysteresis (rising minus falling trip) | every corner, -40 to 125 C | 83.1 | 107.4 | 113.6 | mV | extracted, run D |
| hysteresis, card coefficient restored | every corner, -40 to 125 C | 75.6 | 107.4 | 116.6 | mV | extracted, card coefficient restored, run D |
| rising trip after one trim at 27 C | every corner, -40 to 125 C | 4.3354 | 4.4016 | 4.4240 | V | extracted, run D |
| centre-code (untrimmed) falling trip, no mismatch | every corner at its temperature, 1 V/ms from 5.0 V | 4.2523 | 4.2943 | 4.3103 | V | extracted, run D |
| untrimmed falling trip, mean -/+ 3 sigma from 4.30 V | 40 mismatch samples, code 0 | -174 | | +159 | mV | extracted, run D |
| trim range below / above code 0 | codes -16 and +15 | 10.28 | | 12.14 | % | extracted, run D |
| trim step | codes -16 to +15 | 0.64 | 0.72 | 0.81 | % | model, make model-report |
| smallest trim step, 32 codes | tt, 27 C | 24.9 | | | mV | extracted, run D |
| supply current, baotrip_analog | VDD 5.0 V, reset released, test mode off, DLY low | | 10.38 | | uA | extracted, run D |
| reset response | VDD steps from 5.0 V to 50 mV below the trip | 4.5 | 7.0 | 9.4 | us | extracted, run D |
| RESETN during a 1 ms power-up to 5.0 V, 1.5 V to the rising trip | every corner | | 0.050 | 0.063 | V | extracted, run D |
| test-mode trip against 1.125 x normal trip | codes -8, -1, 0 and +7, every corner, test ramp from 5.5 V | -0.07 | +0.03 | +0.12 | % | extracted, run D |
| model against transistors, falling trip | codes -16, 0, +15 at -40, 27, 125 C | | 2.50 | 2.96 | mV | model and extracted, run D |
| falling trip at the code that trims 2.70 V | 27 C, every corner, no mismatch (code 0 in both modes) | 4.2901 | 4.2943 | 4.2981 | V | extracted, run D |

With SEL5 high the output stage also holds its deglitch filter in reset until the tap has
passed the threshold of an NMOS against one unit current, about 0.85 V of tap (near 3 V of
VDD) at ss and -40 C. Below that the stage carries no current and BELOW follows only the
comparator's offset. The hold draws one unit current (about 0.1 uA) with SEL5 high and
nothing with SEL5 low.

### Changing SEL5 during operation

SEL5 is meant to be tied. A run at tt with SEL5 driven from VDD and DLY low (`make
sel5-change`, extracted core) shows what a change during operation does:

* On a 5.0 V rail, above both rising trips, raising and lowering SEL5 leave RESETN high; its
  lowest is 4.996 V.
* On a 3.6 V rail, between the two thresholds, raising SEL5 asserts RESETN 4.2 us after SEL5
  crosses half of VDD, as a brown-out would, and lowering it releases RESETN 4.1 us after
  SEL5 crosses half of VDD. With DLY high that release starts the power-on delay, as every
  release does; the run does not show it.

### Trim in each mode

A part is trimmed in the mode it will run in, with SEL5 tied as in the application, by the
procedure of the trim section with these values:

| | SEL5 low | SEL5 high |
|---|---|---|
| target V_0 | 2.70 V | 4.30 V |
| test trip at code 0, V_T = 1.125 V_0 | about 3.04 V | about 4.84 V |
| swing for the trim reading | 3.3 V down to 2.95 V | 5.5 V down to 4.60 V |
| V_0 that the swing at code 0 reads | 2.622 to 2.933 V | 4.089 to 4.889 V |
| lowest V_0 that the swing at code +8 reads, r(+8) | 2.500 V (7.4% low), 1.0488 | 3.854 V (10.4% low), 1.0610 |
| one code near the centre | 0.59% (15.9 mV) | 0.72% (31.0 mV) |
| accept after trim, V_T / 1.125, half the largest step (+14 to +15) | 2.70 V +/- 9.3 mV | 4.30 V +/- 19.4 mV |

The ratios r(code) with SEL5 high, from the model at tt and 27 C (`make model-report`):

| code | r | code | r | code | r | code | r |
|---|---|---|---|---|---|---|---|
| -16 (10000) | 0.8974 | -8 (11000) | 0.9459 | +0 (00000) | 1.0000 | +8 (01000) | 1.0610 |
| -15 (10001) | 0.9032 | -7 (11001) | 0.9523 | +1 (00001) | 1.0072 | +9 (01001) | 1.0691 |
| -14 (10010) | 0.9090 | -6 (11010) | 0.9589 | +2 (00010) | 1.0145 | +10 (01010) | 1.0774 |
| -13 (10011) | 0.9150 | -5 (11011) | 0.9655 | +3 (00011) | 1.0220 | +11 (01011) | 1.0858 |
| -12 (10100) | 0.9211 | -4 (11100) | 0.9723 | +4 (00100) | 1.0296 | +12 (01100) | 1.0945 |
| -11 (10101) | 0.9272 | -3 (11101) | 0.9791 | +5 (00101) | 1.0373 | +13 (01101) | 1.1032 |
| -10 (10110) | 0.9333 | -2 (11110) | 0.9860 | +6 (00110) | 1.0451 | +14 (01110) | 1.1121 |
| -9 (10111) | 0.9396 | -1 (11111) | 0.9930 | +7 (00111) | 1.0530 | +15 (01111) | 1.1211 |

Without mismatch the code that trims 2.70 V, code 0, also trims 4.30 V (4.2901 to 4.2981 V
at 27 C, run D). On real parts the two codes differ: over 40 mismatch samples (`make
trimmed-mismatch`) the 5 V trip at the 2.70 V code keeps an rms error of 17.0 mV about
4.30 V, 31% of the 55.3 mV at code 0, and its worst sample is 49 mV low. A part that runs
with SEL5 high is therefore trimmed with SEL5 high, and it then stays within 4.2446 to
4.3387 V from -40 to 125 C in the same run.

### Test-mode screen at 5 V

With SEL5 high the test trip is 1.125 times the 4.30 V trip, about 4.84 V. Enter the key as
in the test-mode screen above with VDD at 5.5 V, and swing VDD from 5.5 V down through the
test trip at 1 V/ms. A trimmed part's test trip lies between 4.741 and 4.934 V (1.125 times
4.214 and 4.386 V), so a swing that stops at 4.70 V reads it without taking VDD near the
4.30 V trip. The screen accepts V_T / 1.125 between 4.214 and 4.386 V at any temperature.

### Curves with SEL5 high

From `make model-report`, with the model's terms from block runs of the extracted core. Like
the simulator, the model holds the xhigh_po body flat, so the trimmed trip falls by about
50 mV from -40 to 125 C here (box 69 to 72 ppm/C); with the card coefficient restored the
transistors hold it within 4.2672 to 4.3001 V (run D, table above).

![Model trip against temperature for every code, SEL5 high](model_trip_5v.png)

![Model trip after one trim at 27 C, SEL5 high](model_trimmed_5v.png)

## Resistor temperature coefficient

The stage current dV_BE/R2 rests on the absolute value of the xhigh_po resistors, and so
does the trip's temperature slope. ngspice simulates the xhigh_po body as a behavioural
resistor and drops its temperature coefficient, so a body reads the same from -40 to
125 C. The kit's model card gives it tc1 = -1.47e-3 - 5e-7 x R_sheet (-2.47e-3 /K at
2000 ohm/sq) and tc2 = 2.7e-6 /K2 about 25 C, which puts it at 1.178 times its 27 C value
at -40 C and 0.784 times at 125 C. On silicon the stage current therefore rises faster with
temperature than in simulation, and K must be smaller than the simulator alone suggests.

We design to the card, because it describes the resistor, and the simulator's flat body
is a gap in the model. The card-restored rows scale every xhigh_po body length of the
detector (the body goes as (l - 0.0592 um) / w) by the card's factor at the run's
temperature against 27 C, with the sheet resistance of the run's corner. K is set through
the divider's Thevenin resistance so that the trimmed trip with the card restored is
flattest. The rows of the specification are judged as ngspice runs them, and they are met
both ways.

| corner | temperature | trimmed trip, as simulated | trimmed trip, card coefficient restored |
|---|---|---|---|
| tt | -40 / 27 / 125 C | 2.7053 / 2.7010 / 2.6803 V | 2.6972 / 2.7010 / 2.7018 V |
| slow_cold | -40 / 27 / 125 C | 2.7074 / 2.7026 / 2.6811 V | 2.6989 / 2.7026 / 2.7048 V |
| fast_hot | -40 / 27 / 125 C | 2.7033 / 2.6995 / 2.6788 V | 2.6956 / 2.6995 / 2.6938 V |
| box drift, tt / slow_cold / fast_hot | -40 to 125 C, 13 points | 56.3 / 59.0 / 55.5 ppm/C | 10.3 / 13.2 / 13.0 ppm/C |

All figures of the table are from run D, with the stage, the bias cell and the comparator
extracted and the divider and the output stage as schematics. There the simulated drift
stays within the 60 ppm/C of the stretch row, at 59.0 ppm/C at slow_cold, after K was raised
by 0.1% for it (design notes). With all five analog blocks drawn and extracted, the
simulated drift misses the stretch row at slow_cold: 62.3 ppm/C, a box of 27.8 mV from
2.7080 V at -25 C to 2.6802 V at 125 C (`signoff sim` of the drift bench at commit 6741da1,
timer schematic). At tt and fast_hot the same bench reads 59.2 and 57.7 ppm/C, within the
row. A stretch row gates nothing. With the card coefficient restored the five drawn blocks
read 10.5 to 13.8 ppm/C (clean-clone run of `bash .ci/run` at b664437, run H).

![Trimmed trip, simulated and with the card coefficient restored, run D](drift_card.png)

Other figures rest on absolute xhigh_po values too, and the simulated rows see them at
their 27 C value at every temperature:

* the bias current (R1 of the beta multiplier), and with it the comparator's speed, its
  ramp delay and the part of the hysteresis that the ramp delay adds,
* the deglitch time of the output stage, and with it the reset response.

At -40 C, where the card puts the bodies 18% high, the bias current is lowest and the
deglitch filter slowest. The reset response there with the card restored is 8.8, 10.0 and
11.9 us at tt, slow_cold and fast_hot (run D), against the 20 us limit. At 125 C the
faster comparator adds less to the divider's step, and the hysteresis with the card restored
falls to 48.0, 50.8 and 44.4 mV at tt, slow_cold and fast_hot (run D).

## Curves

The model takes every term of the trip equation from block runs of the extracted core at
each corner and temperature, and agrees with the whole detector within 2.01 mV at codes
-16, 0 and +15 and at -40, 27 and 125 C (run D), and within 2.96 mV with SEL5 high. `make model-report` runs the blocks at
twelve temperatures and draws the trip at every code, and the trimmed trip at each corner.
Code 0 is the trimmed code at every corner. The model, like the simulator, holds the
xhigh_po body flat, so its trimmed box is 55.0, 57.7 and 54.4 ppm/C at tt, slow_cold and
fast_hot, against 56.3, 59.0 and 55.5 ppm/C from the transistors in run D (divider and
output stage as schematics). With SEL5 high
it is 68.8, 71.6 and 70.9 ppm/C, where the transistors with the card coefficient restored
hold the trimmed trip within 4.2672 to 4.3001 V (run D). The card-restored curves of the
section above are the ones the design is centred on.

![Model trip against temperature for every code](model_trip.png)

![Model trip after one trim at 27 C](model_trimmed.png)

![Trimmed falling trip of the extracted core, run D](trimmed_trip.png)

![Whole detector at tt, run D](system_tt.png)

The drawn blocks, from `make layout`:

| block | size | area |
|---|---|---|
| resistor divider | 316.6 x 73.0 um | 23116 um2 |
| delta-VBE stage | 177.3 x 34.7 um | 6151 um2 |
| bias cell | 120.8 x 37.8 um | 4565 um2 |
| comparator | 108.5 x 56.6 um | 6135 um2 |
| output stage | 67.6 x 52.3 um | 3534 um2 |

![Stage layout](baotrip_stage_layout.png)

![Divider layout](baotrip_divider_layout.png)

![Output stage layout](baotrip_output_layout.png)

## Noise

The trip noise is an estimate from .noise, 0.86 mV rms at tt and 0.82 to 0.86 mV over
the corners (run D). It is the noise at the comparator's first stage, referred to VDD and
integrated from 1 Hz to 1/(2 x ramp delay), about 80 kHz. The kit's xhigh_po body makes no
noise in ngspice, so the estimate adds each resistor's thermal noise back, and it feeds
the stage from a switch-free resistor divider of the same ratio, because a fully-on
g5v0d10v5 switch gives negative noise. The 1/f noise of the resistors is not in the kit's
model and is not included. The stage's pnp devices give about half of the total.

## Not covered

* The power-on delay timer and the level shifters are not drawn, and they are simulated as
  schematics with estimated wire loads. The controller is simulated as its synthesised
  netlist of kit cells, not its routed one.
* The extraction is capacitance only.
* The rows are judged without mismatch, except the untrimmed spread and the test-mode
  ratio, which run 40 samples at tt. A trimmed mismatch run at -40 and 125 C is recorded
  in the design notes (`make trimmed-mismatch`).
* ngspice drops the xhigh_po body's temperature coefficient. The card-restored rows put
  it back by scaling body lengths, which leaves the voltage coefficient and the parasitic
  capacitance of each body at their simulated values. Rows without "card coefficient
  restored" are as ngspice simulates them.
* The supply current row measures baotrip_analog. The level shifters add 0.077 uA from VDD,
  and 0.16 to 0.35 uA from VCCD. The controller's leakage on VCCD is not measured.
* Noise is an estimate from .noise. ngspice has no noise in transient runs.
* With SEL5 high the hysteresis shares of the divider still move with their switches' gate
  drive, and XRH5 takes the difference back out at the 5 V trips only (review P3, open in
  signoff/pending). The 5 V test trip at code +15, near 5.42 V, is too close to the top of
  the supply range for a test swing and is not run.
* The 5 V trimmed mismatch run and the crossings of the 5 V benches are make targets outside
  CI, recorded in the design notes.
* The power-on delay is a schematic, and no mismatch run of it has been made. Its pair's
  offset, estimated by hand from the kit's matching at about 3 mV sigma, is about 1% of V_R.
* DLY has no pull-down yet, and an open DLY pin draws current through the gates it drives.
* The restart rows read RESETN to the end of a 0.72 ms window after the rail returns, so
  they show that the delay holds for 0.5 ms, not its whole length. The power-on delay of
  the same run, from the rising trip on a 1 ms ramp to the end of the delay, is 1.00 ms at
  tt, 1.18 ms at slow_cold and 0.91 ms at fast_hot.
