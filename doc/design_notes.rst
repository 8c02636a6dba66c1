Design notes
============

These notes keep each design failure met while building the detector, with its cause and
the fix, and each recorded attempt at a missed limit. Figures are from the schematic,
simulated in ngspice with the kit's models, unless a note says otherwise.

Delta-VBE stage
---------------

The stage is sized from a balance sweep of Q1 and eight Q8 units fed from an ideal tap with
ideal resistors at -40 to 125 C. R2 = 107.5 kohm gives 0.5 uA a branch at 27 C, and
R1 + 2 Rth = 1.13 Mohm (K = 10.5) gives the smallest box over temperature, 7.4 mV at the tap
(about 16 mV of VDD), at a balance voltage of 1.232 V. That sets k = 0.4563 for 2.70 V.

* **B on the wrong node.** The first stage netlist put B at the emitters of Q8 instead of at
  the top of R2. The balance sweep showed VA - VB fixed at 54 mV, the bare delta-VBE, for
  every tap voltage. B was moved to the top of R2.

Divider
-------

* **Trim steps not binary.** The first sizing took each segment as its moved share plus the
  switch's on-resistance. A shorted segment is R || Ron, not Ron, so the LSB moved 18% too
  much and the code -1 to 0 step was 10 mV against 15 mV at code 0 to 1. Each segment is now
  sized so that R - R || Ron equals its share, and the steps are 14.0, 15.7 and 18.5 mV at
  codes -1 to 0, 0 to 1 and 14 to 15.
* **Down range at the edge.** With a 0.56% centre step the range at code -16 was 8.06% in a
  stage-only sweep, too close to the 8% limit. The step was raised to 0.58% of k. The
  ``trim_range`` bench now gives 8.34% down, 9.36% up and an 18.8 mV largest step at tt.
* **False solution of res_xhigh_po.** In the first full-detector runs node B of the stage
  jumped to 1280 V, and later TAP to 4 V at slow_cold and 125 C, within one time step. The
  kit's xhigh_po body resistance falls with the field across it and turns negative near
  7 V per um of length, which is only 2.8 V across the 0.38 um segments of the first cut.
  A Newton step that overshoots into that region never comes back. The fix
  has three parts: no divider segment is shorter than 2 um (small shares take a longer
  segment and a weaker switch), the transient runs at reltol = 1e-4, and every bench refuses
  a run in which a saved node leaves the supply range by more than 0.5 V.
* **Operating point at VDD = 0.** The deglitch chain floats when VDD is 0, gmin stepping
  drove one of its resistors out of range and ngspice stopped. Every bench now starts from
  0 V with ``uic``, which is also the real power-up.
* **Chatter at both trips.** BELOW switched three times at each trip on the slow ramp
  (six edges where two were expected), and fourteen times with the divider hysteresis off.
  The comparator had no hysteresis of its own, and the gate charge of the hysteresis
  switches kicked the tap against the new state. The comparator now sinks 1/36 of a bias
  unit from its first stage while BELOW is high (about 10 mV of trip), and the hysteresis
  switches are small (W = 4 um or less) and driven through a slow inverter. The ``system``
  bench shows two edges at every corner.
* **Hysteresis near its floor at fast_hot.** With a 1.33% divider step the hysteresis was
  42.8 mV at fast_hot and 125 C against the 40 mV limit. The divider step was raised to
  1.45%, which gives 45.8 to 56.3 mV over all corners and temperatures.

Re-centring K on the card coefficient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice gives the xhigh_po body no temperature coefficient, while the kit's model card gives
it -0.247%/K. The stage current dV_BE/R2 therefore rises faster with temperature on silicon
than in simulation, and V_BE's slope is over-compensated. With every xhigh_po length scaled
by the card's factor (``drift_card``), the trimmed trip at tt climbed 42.6 mV from -40 to
125 C, 95.6 ppm/C, against 29 ppm/C simulated. We lowered K through Rth, which is the only
part of K that the divider holds.

The card-restored benches (benches/card.py) copy the run's netlist and scale each xhigh_po
body, l - 0.0592 um, by the card's factor at the run's temperature against 27 C. The factor
takes tc1 from the sheet resistance of the corner's parameter file (2000, 2300 and 1700
ohm/sq at tt, slow_cold and fast_hot), and a bench fails where the header or a netlist line
cannot be read. On the old divider at tt the trimmed trip read 2.6807, 2.7000 and 2.7233 V
at -40, 27 and 125 C, against 2.6803, 2.7000 and 2.7242 V from the review's own scaling
with the nominal coefficient at every corner. The scaling leaves each body's voltage
coefficient and parasitic capacitance at their simulated values.

Every xhigh_po body of the divider was scaled by one factor s and every switch width by 1/s,
so each segment keeps its share R - R || Ron of a string that is s times as long, and k, the
trim steps and the test tap keep their ratios. We swept s at tt:

=====  ==================  ===========  ==========  ===========
s      Rth at code 0       card box     card drift  code at tt
=====  ==================  ===========  ==========  ===========
1.00   200.0 kohm          42.6 mV      95.6 ppm/C  0
0.85   170.3 kohm          3.1 mV       7.1 ppm/C   +4
0.80   160.4 kohm          14.7 mV      33.0 ppm/C  +6
=====  ==================  ===========  ==========  ===========

The runs are ``signoff sim signoff/baotrip.toml drift_card --corner tt`` on the extracted
core, and Rth comes from an operating point of the divider alone at 2.7 V. A quadratic
through the three points puts the smallest box at s = 0.845. At s = 0.85 the same bench
gave 8.0 ppm/C at slow_cold and 16.6 ppm/C at fast_hot, where the trip at 125 C lies
5.7 mV below the one at 115 C, a bend that no tilt removes. We took s = 0.85.

Lowering Rth also lowers the balance voltage V_BE + K dV_BE, from 1.2326 to 1.2021 V, and the
code 0 trip fell to 2.634 V. k was brought back to 0.4452 by moving resistance from XRTF to
the fixed lower leg, keeping the total, so code 0 again trips at 2.70 V at tt. The string is
now about 685 kohm and Rth 169.5 kohm at code 0 (tt, 27 C). K fell from 10.53 to 9.96
(``model_centre`` at tt). The lower leg is 2.5% shorter against the string, so every trim step
is 2.5% larger relative to the trip.

The test tap's ratio was worked out again from the full trip equation. Test mode moves Rth
from 169.49 to 163.58 kohm at code 0, which with R2 = 107.4 kohm and dV_BE = 54.44 mV gives
k1/k2 = 1.125 x 1.2021 / 1.1961 = 1.1306. The smaller Rth is offset by a larger fall in test
mode at the lower k, so the ratio is unchanged within 0.002% and the 0.115 : 0.885 split
stays as it was. The divider alone gives 1.13085, 1.13062 and 1.13014 at codes -8, 0 and +7.

Simulated (``trim`` bench) and with the card coefficient restored (``trim_card``, a bench of
its own then, whose figures the ``trim`` bench now gives as ``vfall_card``), each
``signoff sim signoff/baotrip.toml BENCH --corner CORNER`` on the extracted core, the falling
trip after one trim at 27 C before and after the change:

==========  =====  ==============  ==============  ==================  ==================
corner      temp   simulated       simulated       card restored       card restored
                   before          after           before              after
==========  =====  ==============  ==============  ==================  ==================
tt          -40 C  2.6888 V        2.7029 V        2.6807 V            2.6944 V
            27 C   2.7000 V        2.6991 V        2.7000 V            2.6991 V
            125 C  2.7015 V        2.6780 V        2.7233 V            2.7005 V
slow_cold   -40 C  2.6908 V        2.7048 V        2.6824 V            2.6960 V
            27 C   2.7015 V        2.7006 V        2.7015 V            2.7006 V
            125 C  2.7018 V        2.6783 V        2.7259 V            2.7032 V
fast_hot    -40 C  2.6870 V        2.7012 V        2.6791 V            2.6930 V
            27 C   2.6986 V        2.6979 V        2.6986 V            2.6979 V
            125 C  2.7005 V        2.6770 V        2.7153 V            2.6927 V
==========  =====  ==============  ==============  ==================  ==================

Drift by the box method over 13 temperatures after a trim at 27 C (``drift`` and
``drift_card``, extracted core):

==========  ==============  ==============  ==================  ==================
corner      simulated       simulated       card restored       card restored
            before          after           before              after
==========  ==============  ==============  ==================  ==================
tt          29.0 ppm/C      56.5 ppm/C      95.6 ppm/C          13.6 ppm/C
slow_cold   26.9 ppm/C      59.9 ppm/C      97.8 ppm/C          16.1 ppm/C
fast_hot    32.4 ppm/C      55.0 ppm/C      88.7 ppm/C          13.5 ppm/C
==========  ==============  ==============  ==================  ==================

The sweep ran at codes +4 and +6, where the trim landed while k was kept, and the
re-centred divider at code 0 reads 13.6 ppm/C at tt against 7.1 ppm/C at s = 0.85 and code
+4. The difference lies in the divider. The shares that a switch's on-resistance sets follow
the MOS model, while the card moves only the bodies, so the tap ratio moves with temperature
by an amount that depends on which switches are on. An operating point of the divider alone
at tt with the card restored puts this at -2.7 and +5.3 mV of trip at -40 and 125 C for
code 0, -1.0 and +2.9 mV for code +4 and +0.1 and +1.3 mV for code -4 (-2.4 and +4.8 mV at
code 0 before the change). The card-restored drift of a part therefore moves with its code by
a few ppm/C. At code 0 an s near 0.84 would suit tt and slow_cold and a larger one fast_hot,
so we kept 0.85.

The simulated drift grows, as expected, because the simulator's flat body now sees a K that
is too small. It stays within the 60 ppm/C of its stretch row, by 0.1 ppm/C at slow_cold.
The other rows that the string touches, on the extracted core at tt unless named:

=====================================  ======================  ======================
figure                                 before                  after
=====================================  ======================  ======================
trim range down / up                   8.34 / 9.36%            8.49 / 9.66%
largest trim step                      18.8 mV                 19.7 mV
supply current                         8.21 uA                 8.93 uA
model's centre trip                    2.7002 V                2.6993 V
K in the model                         10.525                  9.956
whole detector trip, ``system``        2.6953 V                2.6944 V
test-mode ratio error, tt              +0.02 / -0.05 / -0.28%  0.00 / -0.04 / -0.28%
test-mode ratio error, slow_cold       +0.08 / +0.07 / -0.23%  +0.05 / +0.07 / -0.24%
test-mode ratio error, fast_hot        -0.08 / -0.23 / -0.39%  -0.10 / -0.23 / -0.38%
=====================================  ======================  ======================

The test-mode errors are at codes -8, 0 and +7 (``testmode`` at each corner). The centre trip
and K come from the model (``model_centre``). The "before" figures of the trim range, supply
current, model and whole-detector trip are those of the clean-clone CI run at commit 76e8522,
and every other figure comes from runs of this change.

* **Short segments under the floor.** Scaling by 0.85 put XRT0, XRU0 to XRU3, XRUH and XRL0
  at 7.2 um and 2.5 kohm, under the 8.43 um that keeps the body positive below 59 V. These
  keep 8.43 um at W = 5.73 and take a weaker switch, sized from their on-resistance in place.
  XRL3 stays at W = 1.41 with 8.645 um.
* **Narrow switches off their L/W.** The weaker switches were first sized by scaling W/L with
  the on-resistance, which left the shares above TAP2 4 to 12% short, because devices of
  W = 0.42 to 0.9 um do not follow L/W. One correction from an operating point of the divider
  at 2.7 V and tt brought every share within 0.5% of s times its old value.
* **Centre trip fell with Rth.** The first runs kept k and tripped at 2.634 V at code 0 and tt.
  The trim met 2.70 V at code +4, which leaves four codes fewer for a part that trips low, so
  k was re-centred as above.
* **Model sweep window.** The model bench aims its stage sweep at the design balance of
  1.232 V, 30 mV above the new one, which would have put the 1 V/ms part of its ramp only a few
  millivolts past the trip. ``BALANCE`` is now 1.202 V.

Hysteresis centring
~~~~~~~~~~~~~~~~~~~

The hysteresis ran from 45.0 to 57.5 mV in the simulated runs, and the card-restored runs
read lower at 125 C, down to 40.4 mV at fast_hot, so the range sat low in its 40 to 70 mV
window. With the string re-centred and the hysteresis shares only scaled with it, ``trim``
and ``trim_card`` at each corner (extracted core) gave 45.3 to 58.7 mV simulated and 40.7 to
60.5 mV card restored. The divider's step was then 1.49% of k, and the comparator added 0.4
to 20 mV above it. It adds least at fast_hot and 125 C with the card, where the card lowers
the bias resistor and the comparator runs faster (ramp delay 6.1 us against 8.8 us
simulated).

To put the middle of the range near 55 mV, the step was raised by a factor 1.11, to 1.66% of
k. XRTH, XRUH and XRLH now move 4.88, 0.73 and 4.37 kohm (tt, 2.7 V), and their switches
were sized as the trim segments' were. XMTH and XMLH grow from W = 4 to 4.24 um, and the
``system`` bench still shows two BELOW edges at every corner.

==========  =====  ==============  ==============  ==================  ==================
corner      temp   simulated       simulated       card restored       card restored
                   before          after           before              after
==========  =====  ==============  ==============  ==================  ==================
tt          -40 C  57.11 mV        62.99 mV        58.73 mV            64.79 mV
            27 C   56.23 mV        61.41 mV        56.23 mV            61.41 mV
            125 C  48.72 mV        53.09 mV        43.69 mV            47.88 mV
slow_cold   -40 C  57.47 mV        63.41 mV        59.27 mV            65.37 mV
            27 C   56.67 mV        61.90 mV        56.67 mV            61.90 mV
            125 C  51.17 mV        55.54 mV        46.55 mV            50.73 mV
fast_hot    -40 C  56.64 mV        62.42 mV        58.10 mV            64.05 mV
            27 C   55.64 mV        60.72 mV        55.64 mV            60.72 mV
            125 C  45.04 mV        49.38 mV        40.37 mV            44.48 mV
==========  =====  ==============  ==============  ==================  ==================

"Before" is the divider as it was, and "after" the re-centred string with the new step, all
from ``trim`` and ``trim_card`` on the extracted core. The range is now 49.4 to 63.4 mV
simulated and 44.5 to 65.4 mV card restored, with its middle at 54.9 mV.

* **Card-restored hysteresis at its floor.** ``trim_card`` at fast_hot and 125 C gave 40.4 mV
  before this change and 40.7 mV with the re-centred string alone, against the 40 mV limit,
  because the faster comparator adds almost nothing to the divider's step there. The larger
  step gives 44.5 mV.

Comparator and bias
-------------------

* **BELOW low during power-up.** Between about 1.4 and 1.9 V the bias ran but the input
  pair had no headroom, the first-stage output floated up and BELOW went low with VA > VB.
  An NMOS in series with the second stage, gated by the mirror node, opens the stage while
  the mirror carries no current.
* **Ramp delay at fast_hot.** On a comparator-only bench with ideal inputs at 34 uV/us, the
  delay was 1.8 to 3.8 us at tt and slow_cold but 6.3 us at fast_hot and 5.5 V, above the
  5 us aim of the plan, because the leaker current grows with VDD. It is not a locked row,
  and the hysteresis and trimmed-trip rows that it feeds are met. The ``trim`` bench prints
  ``ramp_delay_us`` from the balance of the stage to BELOW, which also holds the
  comparator's offset and its own hysteresis (12 to 16 us at 1 V/ms, all corners).
* **BIASOK on a 10 us ramp.** BIASOK first rises about 4.7 us into the ramp at tt and then
  dips low twice for about 0.2 us, because VBP is dragged up with VDD through the gate
  capacitance of the comparator tail. Slow ramps are clean. The reset output only sees a
  longer reset, so this is left open for the corner work.
* **Bias resistors of no kit width.** Both bias resistors were W = 1 um, which the kit's
  xhigh_po does not offer, so a drawn cell would either break the kit's rules or simulate
  another device than the one drawn. They are now W = 0.69 um and L = 235.08 um, which gives
  the same 741.6 kohm at tt and 27 C as before (ngspice operating point of the kit's model).
  ``startup`` on the bias configuration's schematic gives 1.02 to 1.24 V for half current
  over the three corners, against 1.02 to 1.24 V before.

Output
------

The open-drain NMOS (W = 6 um) sinks 176 uA at VGS = 1.5 V and VDS = 0.3 V at ss and 125 C,
47% over the 120 uA that the pull-up draws, and the RC deglitch passes a BELOW pulse of
3.7 us and rejects one of 3.5 us at tt. These are block-bench figures.

The deglitch resistors were drawn in the schematic at W = 1 um, which is no kit width of
xhigh_po, as the bias cell's had been. They are now W = 1.41 um and L = 215.14 um, which
an operating point at tt puts at 317.8 kohm each, as before. Their area doubles, and with
it their capacitance to the substrate, which is small against the 31 x 31 um MIM capacitor.

Level shifters
--------------

``baotrip_levelshift`` holds the VCCD-present detector, the down-shifter that clears the
test-mode controller and the up-shifter that drives TM. All of its devices are
g5v0d10v5, so every gate can take the whole of VDD.

==========  =========  ======  ===================================================
port        direction  domain  function
==========  =========  ======  ===================================================
VDD, VSS    supply             1.5 to 5.5 V
VCCD        supply             1.62 to 1.98 V, the controller's core rail
RST         input      VDD     deglitched reset of ``baotrip_analog``, high while asserted
TM_CORE     input      VCCD    test_mode of the controller
RST_N_CORE  output     VCCD    rst_n of the controller, low while RST is high, VCCD is
                               absent or VDD is too low to drive the shifters
TM          output     VDD     test-mode input of ``baotrip_analog``
==========  =========  ======  ===================================================

The detector decides on VCCD alone. Three PMOS in series (W = 1 um, L = 8 um) with their
gates at VSS and their sources on VCCD fight a long NMOS leg whose gates are on VCCD. The
PMOS outgrows the leg once VCCD passes its threshold, and two VCCD inverters square that
node into P. Both legs draw their current from VCCD (0.16 to 0.35 uA at the corner's VCCD).
Between VDD = 1.5 V and 5.5 V the rising threshold moves by less than 1 mV and the falling
one by 6 mV.

On the VDD side the node X is held high by a keeper of twenty PMOS in series (W = 0.42 um,
L = 20 um, gates at VSS) and pulled low by two NMOS in series, one on P and one on the VCCD
rail. The second keeps X high while VCCD is at 0 V and P floats. X high reads as absent.
The keeper carries the cell's only VDD current at rest, 76.6 nA at 3.3 V and tt. A switched
PMOS pair adds to the sense PMOS while VCCD reads present, which gives about 125 mV of
hysteresis.

ENABLE is the NOR of RST and X, and CLEAR is its inverse.

* The up-shifter is a latch of two weak PMOS (W = 0.42 um, L = 4 um) with NMOS pull-downs
  of W = 4 um and 2 um driven by TM_CORE and its VCCD inverse. The TM_CORE side is in series
  with an NMOS on ENABLE, and CLEAR pulls the other side low, so CLEAR sets the latch to
  TM = 0 without a fight. TM is the NOR of the latch node and CLEAR, so TM is 0 while CLEAR
  is high in either latch state.
* The down-shifter buffers ENABLE with two VCCD inverters. ENABLE cannot be high unless VDD
  drives it, so the controller is also held in reset while VDD is low.

The threshold follows the thick-oxide thresholds, from 0.96 V at fast_hot to 1.43 V at
slow_cold. The kit's flip-flop needs less at the same corner. The ``levelshift`` bench
toggles a ``sky130_fd_sc_hd__dfrtp_1`` on a 1 MHz clock while its own supply rises at
10 V/ms, and it works from 0.28, 0.58 and 0.88 V at fast_hot, tt and slow_cold. The row
``vccd_logic_margin`` holds the falling threshold 0.2 V above that supply.

The figures below come from ``signoff sim signoff/baotrip.toml levelshift`` and
``vccd_absent`` on the schematic. The up-shifter drives copies of the gates that TM drives,
and the down-shifter one kit flip-flop with the other sixteen reset pins as 26 fF. Delays
are rise and fall, 50% to 50%, and the VCCD thresholds are read on a 1 V/ms ramp.

=========  =====  =============  =============  ===============  ===========
corner     VDD    up delay       down delay     VCCD on / off    VDD current
=========  =====  =============  =============  ===============  ===========
tt         1.5 V  2.3 / 27 ns    2.6 / 1.4 ns   1.232 / 1.107 V  5.1 nA
tt         5.5 V  0.6 / 2.9 ns   0.6 / 1.1 ns   1.232 / 1.111 V  249 nA
slow_cold  1.5 V  3.4 / 41 ns    3.9 / 2.0 ns   1.427 / 1.295 V  3.6 nA
slow_cold  5.5 V  0.7 / 3.0 ns   0.9 / 1.5 ns   1.427 / 1.301 V  290 nA
fast_hot   1.5 V  1.6 / 19 ns    2.0 / 1.2 ns   0.958 / 0.833 V  10.4 nA
fast_hot   5.5 V  0.6 / 2.9 ns   0.5 / 0.9 ns   0.958 / 0.834 V  228 nA
=========  =====  =============  =============  ===============  ===========

Every static state is right at every corner and both supplies. The slow edge is the
up-shifter's fall at 1.5 V, where a weak latch PMOS pulls the TM_CORE side back up.

``vccd_absent`` runs the whole detector with the shifters, VCCD at 0 V and TM_CORE tied to
VCCD through 10 kohm. VDD rises from 0 to 3.3 V in 1 ms and falls through the trip at
1 V/ms, then comes back to 3.3 V, VCCD rises with TM_CORE at 0 and VDD falls again. While
VCCD is absent TM peaks at 61, 142 and 7 mV at tt, slow_cold and fast_hot, each time with
VDD still below 0.9 V. The two falling trips agree within 0.01 mV (2.6999, 2.6908 and 2.7005 V), and the
shifters draw 76.6, 85.1 and 73.0 nA at 3.3 V. The fast_hot run takes about 7 min, nearly
all of it in the detector's start-up from 0 V, as in ``powerup``.

These failures were met on the way:

* **Early release on a VCCD ramp.** The first cut released at 0.63 V at tt on a 9 V/ms
  ramp, against 1.1 V in a DC sweep. The gate charge of the long NMOS leg lifted the sense
  node with VCCD to about half of it, and below the thick-oxide thresholds the first VCCD
  inverter read that as high. A short NMOS now sits between the sense node and the long
  leg, a 3 x 3 um MIM capacitor holds the node to VSS and the inverter's NMOS is L = 1 um.
  On 1 us, 10 us and 100 us ramps the detector now releases at or above its slow-ramp
  threshold at every corner.
* **Hysteresis of several hundred millivolts.** A hysteresis PMOS of 42% of the sense
  PMOS moved the falling threshold to 0.25 V at fast_hot and 1.5 V. Where the NMOS and PMOS
  thresholds lie close, as at fast_hot, the sense stage's transfer is shallow, so a small
  change of strength moves the threshold far. The pair is now about a quarter of the sense
  PMOS and the thresholds are read at 1 V/ms.
* **Chatter at fast_hot.** X fell, rose and fell again within 0.3 us on the rising ramp.
  The hysteresis switch sat next to the sense node, and as X fell its channel charge pulled
  the node down. The switch now sits at the VCCD end of the pair, behind a PMOS with its
  gate at VSS, and X has one edge on each ramp.
* **Controller released at low VDD.** With VCCD up before VDD, the first down-shifter (a
  VCCD inverter of CLEAR) held RST_N_CORE at VCCD while VDD was below about 0.7 V at tt,
  because CLEAR could not yet turn its NMOS on. A VCCD inverter of VDD as a second input
  still let it reach 1.45 V at slow_cold, where the VDD gates need about 1.1 V to drive
  CLEAR. Buffering ENABLE closes the gap, and RST_N_CORE then stays below 1 uV on a 1 ms VDD
  ramp at every corner. This case was run outside the benches.
* **Double toggle of the probe flip-flop.** With 2 ns clock edges the toggling probe changed
  twice on one edge at 1.31 V and tt, a hold race of a flip-flop whose D is its own Q through
  one inverter. The probe clock now has 100 ps edges.

With VCCD up before VDD, TM still reaches 0.39 V at slow_cold while VDD is near 0.8 V,
where the VDD gates cannot yet drive it low. The detector holds RESETN low there, so this is
left as it is. No bias from ``baotrip_bias`` is used.

Drawn stage
-----------

The stage is one row of 75 xhigh_po segments (W = 1.41 um, 14.51 um long) beside a 5 x 5 array
of the kit's W3p40L3p40 pnp cell, in 177.3 x 34.7 um. R1 is 34 segments and R2 is 5. The row
is mirror-symmetric about a middle R2 segment, R1A and R1B alternate, and the other R2
segments sit every twelfth place, so all three resistors share one centroid. Q1 is the
middle unit of the array, the eight Q8 units surround it and 16 dummies ring them.

* **PSDM gap at the array.** KLayout's psdm.1 found 0.375 um between the implant of the
  row's guard ring and that of the pnp cell, which fills its whole 6.7 um box. The array was
  moved to 0.6 um from the ring.
* **PSDM gap inside the ring.** psdm.1 again, because the ring's implant stopped 0.155 um
  short of the resistor cover. One PSDM box now covers the ring and the row.
* **Doubled mcons on the array's edge.** ct.1_b and ct.2 in KLayout and mcon.2 in Magic: the
  dummies of the left column put their own mcons on the collector ring, offset from the
  column of mcons that already ties that ring to VSS. Those dummies now end on the ring's met1.
* **Series merge in LVS.** Netgen merges each chain and drops the shorted dummy segments,
  so the first layout matched even the unsegmented schematic within 1%. A chain drawn one
  segment short therefore shows only through its length, which is 2.9% for R1 and 20% for R2.

Drawn comparator
----------------

The comparator is drawn by ``draw_comparator`` as three groups stacked inside a VSS substrate
ring: the NMOS devices at the bottom, the input pair in its own n-well on TAIL, and the VBP
devices with the leaker in the VDD well at the top. Vertical met3 trunks join the groups, and
met2 runs across the rows.

* The input pair is two rows of four fingers (W = 7.5 um), AABB over BBAA around shared
  tail strips. Each row ends on a tail strip, so its dummies share it and sit on TAIL.
* The NMOS mirror is two rows of two fingers (W = 2 um), XMN1 and XMN2 crossed, with
  dummies on VSS at the row ends.
* The 24 VBP units (XMP1 17, XMP4 6, XMP5 1) are three rows of eight with dummies. XMP4
  takes one pair of fingers in each row on a diagonal through the centre.

These failures were met while drawing:

* **Implant spacing at the dummies.** The psdm of each dummy island stood 0.1 um from the
  psdm of its row (psdm.1, 0.38 um). One psdm box now covers each row with its dummies.
* **Contacts where the tap bars cross the ring.** The substrate bars between the groups were
  drawn across the side bars of the outer ring, and their licons and mcons landed too close
  to the ring's own (licon.2, mcon.2). The bars now end at the inner edge of the ring.
* **Pair sources apart.** LVS found the inner tail strips of the pair joined only from row to
  row, so the inner fingers of XMP2 and XMP3 had a source net apart from TAIL. Every tail
  strip now runs to the TAIL ring.
* **Wire loads.** LVS refuses the schematic's ideal ``Cw_*`` capacitors, so they were
  removed. Extraction gives 759 fF of wiring in all.
* **Junction areas.** Magic splits a shared strip between the two fingers beside it, so the
  drawn areas are about half of the first schematic's (XMP2 and XMP3 4.35 um2 a side against
  8.7 um2). The schematic now carries the extracted areas and perimeters.

``comparator_response`` on the extracted block is 4.72, 4.41 and 1.76 us at tt, slow_cold and
fast_hot, against 4.17, 3.99 and 1.51 us on the schematic.

Drawn bias cell
---------------

The bias cell is drawn by ``draw_bias`` in 120.8 x 37.8 um inside a VSS substrate ring. The
NMOS pair sits at the bottom left with the resistor row beside it, a band above the pair
holds the three small MIM capacitors and the small NMOS devices below a substrate tap bar, and
the PMOS devices share one n-well along the top. The VBP capacitor XC4 fills the cell's
height at the right. Met2 runs across the cell and met3 carries VBN, VBP and BIASOK up to
the top edge.

======  ======  =========================================
port    metal   place (cell origin at the ring's corner)
======  ======  =========================================
BIASOK  met3    top edge, x = 10.53 um
VDD     met3    top edge, x = 16.13 um
VBN     met3    top edge, x = 28.36 um
VBP     met3    top edge, x = 46.10 um
VSS     met1    substrate ring
======  ======  =========================================

* The 1:9 pair is twenty W = 8 um halves in two rows of ten, one half of XMN1 in each row.
  The upper row is the lower one mirrored, so XMN1 and XMN2 share one centroid. A single
  W = 16 um unit cannot sit at the centroid of nine others, so the schematic now carries the
  halves too (XMN1A and B, XMN2A to R).
* R1 and R2 are twelve segments of 19.59 um each at W = 0.69 um, ABBA in one row with a
  dummy at each end, and both are written as segments in the schematic.
* The four VBP units are one row with a dummy at each end: XMP3 and XMP1 share a source,
  then XMP2 and XMP7, so XMP1 and XMP2 stand side by side in the middle.
* The MIM top plates leave on met4 and come down to met3 only 1.4 um or more from any capm,
  above Magic's 1.34 um for unrelated met3. KLayout flags li, met1 and poly edges under a
  capm (capm.10), so the capacitors sit on bare field.

These failures were met while drawing:

* **Poly over the n-tap ring.** LVS found two ``cap_var`` devices that the schematic does
  not have. The PMOS gates reach 0.485 um below the diffusion and crossed the bottom bar of
  the n-tap ring, which Magic extracts as a varactor. The row now starts 0.835 um above the
  ring.
* **li at the short gates.** XMN6 and XMP4 (L = 0.5 um) are too short for the row of gate
  licons that ``mos`` draws, so each takes one licon and its own li to met1 pad. The pad
  stood 0.155 um from the li of the strips (li.3 in both decks) and was moved 0.1 um
  further out.
* **Poly to the VDD bar.** XMP4 stands 0.5 um higher than the PMOS row, but the VDD tap bar
  was placed from the row's poly, so XMP4's poly ended 0.015 um from it (Magic's poly.5).
  The bar is now placed from the higher of the two.
* **Wire loads.** The ``Cw_*`` estimates (54 fF in all) were removed for LVS. Extraction
  gives 236 fF of wiring.

``startup`` on the extracted cell, VDD at half current:

============  =========  ==========
corner        1 ms ramp  10 ms ramp
============  =========  ==========
tt            1.134 V    1.150 V
slow_cold     1.243 V    1.231 V
fast_hot      1.023 V    1.067 V
============  =========  ==========

The schematic gives 1.018 to 1.241 V, and the settled unit current at tt is 124.0 nA on
both.

Extracted core in the detector
------------------------------

The models configuration simulates the stage, the bias cell and the comparator extracted
from their layout (capacitance only) in every bench, and the divider and the output stage
from their schematics with their wire loads.

* **Hysteresis at fast_hot and 125 C.** This row had the smallest margin on the first cut
  (45.8 mV against 40 mV). The ``trim`` bench at fast_hot and 125 C now gives 45.32 mV on the
  schematics as they stand and 45.04 mV with the extracted core, so the schematic changes of
  this round (segmented stage resistors, drawn junction areas, wider divider segments, wire
  loads removed) took 0.5 mV and the extracted wiring 0.3 mV. The bench's worse-direction
  ramp delay, which also holds the comparator's offset and its own hysteresis, moved from
  14.5 to 9.0 us with extraction, and the falling trip at code 0 moved from 2.7057 to
  2.7005 V. The divider's hysteresis step is unchanged. Runs: ``signoff sim signoff/baotrip.toml trim
  --corner fast_hot --at temp=125 --schematic`` and the full ``signoff run`` before the last
  CI run.

Mismatch sample false solution
------------------------------

The ``testmode`` bench over 40 mismatch samples at tt (row ``testmode_trip_samples``) gave
no value for sample 15 on the first-cut schematic. At code +7 in normal mode, as BELOW rose
at the trip, one time step put VDD at 3.45 V behind the 10 ohm source while the source was
at 2.80 V, with TAP at 4.66 V, and ``load()`` refused the run. The other 39 samples lay
within -0.44 to +0.18%.

We reran that sample's deck alone with every node saved, under the same ngspice start-up
file as signoff (without it the run did not repeat the failure).

* The first wrong step (1295.92 us, 20 ns long) put 29.9 V across the body of XRLH, the
  3.49 um hysteresis share below TAP2, as its switch XMLH started to turn on. Later steps
  moved the large voltages onto the 2 um upper shares XRU1, XRU0 and XRUH (17 to 27 V each),
  which held the false state to the end of the ramp and drove current back into VDD.
* The kit's xhigh_po body turns negative at 16.3 V across a 2 um body and at 26.9 V across
  3.49 um at W = 1.41 um, so these short segments could each sit on a branch that no real
  part has.
* No Newton iteration failed on that step, since itl4 = 100 gave the same run. A time grid
  shifted by a fraction of a step made the event go away, so it is a hazard that any
  sample can meet rather than a property of sample 15.

To count the event we made it frequent on purpose, with reltol = 1e-3 and a 4 us step limit,
and ran the testmode deck at codes -8, 0 and +7 in both modes over seeds 1 to 40.

======================  ==========================  ==========================
short segments          false solutions in divider  in the stage (B at 1.3 kV)
======================  ==========================  ==========================
first cut, W = 1.41 um  10 of 240                   4 of 240
wider, W = 5.73 um      0 of 240                    4 of 240
======================  ==========================  ==========================

With W = 2.85 um and twice the length, sample 15 alone still failed in 3 of 72 shifted runs
at reltol = 1e-3, against 6 of 72 for the first cut and none at W = 5.73 um.

The fix is in the circuit. Every divider segment that would be shorter than 6 um at W =
1.41 um is drawn at W = 5.73 um with four times the length (8.43 to 24.73 um) and the same
resistance at tt within 0.05%, so the shortest body turns negative only above 59 V. The
mismatch of those segments falls as well. The remaining stage events are the stage's R2
(72.75 um at W = 1.41 um, negative above about 420 V), which needs a jump of over 400 V
and was not seen at the bench settings.

The same work found a milder false solution that the guard let through. With the
first-cut divider on the extracted stage and comparator, the trim search at tt met it at
code -1: VDD rose 87 mV above the source and TAP sat 0.57 to 0.79 V above VDD, below the
old ceiling of the highest VDD of the run plus 0.5 V. BELOW never rose, the search read no
trip at that code and settled on code -2 at 2.6717 V, while the row still passed.
``load()`` now also refuses a run in which a saved node exceeds the highest VDD of the
preceding 20 us by 0.5 V. The window covers the lag of RESETN after the 1 us supply step
of the response bench. It refuses that search run and none of the runs below.

The figures after the fix come from ``signoff sim`` on signoff/baotrip.toml: ``testmode``
over 40 samples at tt (20 min 48 s on three cores), then every other bench at every corner.
The stage, bias cell and comparator are extracted, and the divider and output are
schematics.

============================  ======================  =================
row                           after the fix           worst at
============================  ======================  =================
testmode_trip_samples         -0.432 to +0.161%       tt, sample 4
testmode_trip                 -0.389 to +0.081%       fast_hot
trimmed_threshold             2.6870 to 2.7018 V      fast_hot, -40 C
hysteresis                    45.04 to 57.47 mV       fast_hot, 125 C
powerup_hold                  0.156 V                 fast_hot
powerup_hold_slow_hot         0.196 V                 slow_cold, 125 C
function_typical              2.6952 V                tt
untrimmed_spread              -0.106 / +0.099 V       tt, 40 samples
trim_range_down, _up          8.34% / 9.36%           tt
supply_current                8.21 uA                 tt
reset_response                12.57 us                fast_hot
bias_startup                  1.245 V                 slow_cold
trimmed_drift (stretch)       32.4 ppm/C              fast_hot
============================  ======================  =================

``function_corners`` and ``no_chatter`` hold at every corner, and ``bias_startup_fast`` is
0 us everywhere.

Before the bias cell was drawn, the same rows on the first-cut divider gave 44.93 mV of
hysteresis at fast_hot and 125 C and the wider segments 45.02 mV, so the smallest margin
stays where it was.

Trimmed mismatch
----------------

``make trimmed-mismatch`` trims 40 fixed-seed mismatch samples at tt with the binary search
of the ``trim`` bench at 27 C, then measures the falling trip of each sample at -40 and
125 C at the code that its own search found. Every deck of a sample includes the same
seeded header with only its ``.temp`` line changed, so all three temperatures see one
mismatch draw. As a check, a measurement deck of sample 1 moved back to 27 C read its search
trip again to every printed digit.

The figures below come from the run in ``build/mismatch`` (54 min 41 s on three cores), on
the extracted stage, bias cell and comparator with the divider and output as schematics.

======  =========  ========  ===========================
temp    mean       sigma     worst sample
======  =========  ========  ===========================
27 C    2.6993 V   4.3 mV    34, 2.7078 V (+7.8 mV)
-40 C   2.6889 V   5.9 mV    21, 2.6778 V (-22.3 mV)
125 C   2.6999 V   5.7 mV    32, 2.6834 V (-16.6 mV)
======  =========  ========  ===========================

* Every sample stays within 2.646 to 2.754 V at both ends of the range. The searches chose
  codes -5 to +5.
* The 4.3 mV at 27 C is the trim step alone, a uniform error of one 15 mV step.
* At 125 C three sigma is 17 mV, close to the 18 mV that the plan expected from the R1
  pair, R1 to R2 and pnp errors that grow with absolute temperature.
* At -40 C the mean sits 11 mV low, as it does without mismatch (VBE curvature).

Corner crossings
----------------

``make crossings`` runs each block's shortest bench once at the crossings of the
specified ranges, with its own configuration in ``benches/crossings/``, the rows of the
locked table that apply there and three rows for ``hold``. That bench belongs to the
crossings alone. The whole detector ramps to the crossing supply in 1 ms and rests there
for 2 ms. The ramp benches (``stage``, ``system`` and ``powerup``) top out at the higher of
the supply and 3.25 V, so they run once for each process and temperature.

==============  =======  ======  ======  ======
crossing        devices  R, C    VDD     temp
==============  =======  ======  ======  ======
ss_cold         ss       high    3.0 V   -40 C
ss_cold_2v7     ss       high    2.7 V   -40 C
ss_cold_1v5     ss       high    1.5 V   -40 C
ff_hot_2v7      ff       low     2.7 V   125 C
ff_hot_1v5      ff       low     1.5 V   125 C
ss_hot          ss       high    3.0 V   125 C
ss_rclow_cold   ss       low     3.0 V   -40 C
ss_rclow_hot    ss       low     3.0 V   125 C
ff_rchigh_cold  ff       high    5.5 V   -40 C
ff_rchigh_hot   ff       high    5.5 V   125 C
==============  =======  ======  ======  ======

The figures are from the run in ``build/crossings`` (34 min 39 s on three cores), and those
of ``response`` from a separate run of the same configuration (3 min 33 s), before the bench
joined the target. Stage, bias cell and
comparator are extracted, and divider and output are schematics. The bias start-up VDD is
the higher of the 1 ms and 10 ms ramps. The bias reached half its current within the
10 us ramp at every crossing.

==============  ==========  =========  ==========  ==========
crossing        bias start  stage      comparator  response
                            trip       delay
==============  ==========  =========  ==========  ==========
ss_cold         1.245 V     2.6951 V   4.15 us     9.15 us
ss_cold_2v7     1.240 V
ss_cold_1v5     1.225 V
ff_hot_2v7      1.000 V     2.7022 V
ff_hot_1v5      0.991 V
ss_hot          1.050 V     2.7032 V   2.88 us     7.35 us
ss_rclow_cold   1.260 V     2.6960 V   3.46 us     6.24 us
ss_rclow_hot    1.087 V     2.7074 V   2.12 us     4.71 us
ff_rchigh_cold  1.213 V     2.6913 V   15.75 us    29.25 us
ff_rchigh_hot   1.000 V     2.6993 V   10.42 us    17.71 us
==============  ==========  =========  ==========  ==========

==============  ==========  ========  ============================  ===========
crossing        system      power-up  hold                          hold supply
                trip        RESETN                                  current
==============  ==========  ========  ============================  ===========
ss_cold         2.6849 V    0.126 V   released                      6.0 uA
ss_cold_2v7                           held, RESETN at most 0.093 V  5.1 uA
ss_cold_1v5                           held, RESETN at most 0.128 V  1.9 uA
ff_hot_2v7      2.6969 V    0.157 V   held, RESETN at most 0.144 V  9.0 uA
ff_hot_1v5                            held, RESETN at most 0.158 V  5.2 uA
ss_hot          2.6962 V    0.196 V   released                      7.6 uA
ss_rclow_cold   2.6881 V    0.126 V   released                      8.0 uA
ss_rclow_hot    2.7027 V    0.196 V   released                      10.3 uA
ff_rchigh_cold  2.6802 V    0.097 V   released                      10.3 uA
ff_rchigh_hot   2.6922 V    0.156 V   released                      11.9 uA
==============  ==========  ========  ============================  ===========

* Every ``system`` run passed its function check with two BELOW edges and no chatter.
* At 1.5 and 2.7 V the detector holds reset, as it must below its rising trip (2.746 to
  2.753 V in the ``powerup`` runs). BELOW stays at VDD, BIASOK is high, so the bias has
  started, and the open-drain output keeps RESETN below 0.16 V at ff and 125 C with only
  1.5 V on its gate. The comparator and response benches step down from the crossing
  supply and do not apply there.
* The supply current limit applies at tt and 3.3 V only. At 5.5 V it reaches 11.9 uA.

One row is missed. The reset response at ff devices with high R and C, -40 C, is
29.25 us against 20 us, stepping from 5.5 V. BELOW crosses half of VDD 24.7 us after the
step, and the deglitch filter and driver add 4.5 us. The same crossing gives 10.1 us from
3.3 V and 16.1 us from 4.4 V, and the comparator bench alone gives 15.7 us from 5.5 V and
5.1 us from 3.3 V. The delay is the comparator's recovery from a large supply step, which
grows with high R and at low temperature (10.4 us for the comparator at 125 C). The
comparator and bias cell are drawn blocks, so the case was listed as an open item rather
than mended in the output stage, which adds only its 4.5 us. It is now mended in the bias
cell (see "Recovery from a large supply step").

Recovery from a large supply step
---------------------------------

With ff devices, high R and C and -40 C, a VDD step from 5.5 V to 50 mV below the trip in
1 us pulled RESETN below 0.3 V only after 29 to 30 us, against 20 us. The crossing is now
the project row ``reset_response_ff_cold_rchigh``. Its bench is ``response`` with the
argument ``rchigh``, which takes the fast_hot header at -40 C and moves both of the kit's
R and C settings (the device parameters and the rescap files) to high. The rewritten header
equals that of the crossing ``ff_rchigh_cold`` line for line.

We saved the bias nodes of that step on the extracted core. VBP reaches VDD only through the
gate capacitance of the PMOS devices on it, about 1 pF, and about a tenth of its load goes to
VSS. On the step VBP therefore fell by 2.52 V while VDD fell by 2.86 V, and the source-gate
voltage of the comparator tail and second-stage load dropped from 1.19 to 0.85 V. The
bias cell's own PMOS mirror starved too, and the fall of VBP, coupled through the
drain-gate capacitance of XMN2, pulled VBN down by 170 mV, which cut off the sink that
should pull VBP back. VBP then recovered at about 10 mV/us, and BELOW rose 25.4 us after
the step.

We sized the fix with an ideal capacitor from VBP to VDD on the same step (to 2.64 V, in a
deck outside the project):

=========  ===============  ===========  =================
added C    lowest VSG of    BELOW rises  RESETN below
           the tail                      0.3 V
=========  ===============  ===========  =================
none       0.847 V          25.4 us      30.0 us
0.5 pF     0.972 V          19.8 us      24.2 us
1 pF       1.025 V          15.5 us      20.2 us
2 pF       1.076 V          9.9 us       14.7 us
4 pF       1.117 V          6.1 us       11.7 us
8 pF       1.144 V          4.6 us       10.3 us
=========  ===============  ===========  =================

Beyond about 2 pF the comparator's own slewing and the 5 us or so of the deglitch filter
and driver take over. A further 2 pF from VBN to VSS halved the fall of VBN but moved RESETN by
only 0.04 us, so VBN is left as it was.

The bias cell now holds XC4, a cap_mim_m3_1 of 29 x 35.8 um (2.1 pF, 1.84 to 2.35 pF over
the C corners) from VBP to VDD. Its top plate is on VBP, so the bottom plate's capacitance to
the substrate sits on VDD. It stands on bare field beside the resistor row and fills the
cell's height, which adds 29.7 um to the cell's width. Its bottom plate joins the end of the
VDD bar on met3, and its top plate runs on met4 to the VBP trunk. With the MIM at its low
corner and everything else as in the row, the step deck gives 14.1 us.

A first check of start-up showed the cost. XC4 drags VBP up with VDD on a fast ramp, which
the start-up NMOS XMN5 must pull back down, so on the 10 us ramp the bias reaches half its
current 0.9 to 1.4 us later than before (at tt, at VDD = 1.94 V instead of 1.51 V), still
before the ramp ends. We tried XMN5 at L = 2 um in place of 10 um. It brought the half-current
point ahead of the old cell at every corner, but on the 10 ms ramp its kick overshot the
current the loop can hold at about 1.0 V, and BIASOK then toggled 3 to 11 times before it
settled (once before the change). XMN5 stays at L = 10 um. With it, BIASOK on the 10 ms ramp
at fast_hot rises at 1.021 V, falls at 1.026 V and rises for good at 1.029 V, all well below
the 1.5 V from which the power-up row judges RESETN. It rises once at every other corner and
ramp. ``bias_startup_fast`` stays at 0 us at every corner, and ``bias_startup`` moves by at
most 8 mV (table below).

Figures before and after, extracted core. ``response`` and ``startup`` are from ``signoff sim
signoff/baotrip.toml BENCH --corner C``, the drawn cell's start-up from ``signoff run
signoff/baotrip_bias.toml``, and the crossing from ``signoff sim
benches/crossings/baotrip_crossings.toml response --corner ff_rchigh_cold``.

==================================  ===============  =================  =================
run                                 corner           before             after
==================================  ===============  =================  =================
``response_rchigh``                 fast_hot, -40 C  29.00 us (1)       13.63 us
``response`` (crossing)             ff_rchigh_cold   no value (2)       13.63 us
``response``                        tt               8.28 us            7.19 us
``response``                        slow_cold        9.06 us            8.69 us
``response``                        fast_hot         12.64 us           7.28 us
``supply``                          tt               8.21 uA            8.21 uA
``powerup``                         fast_hot         0.1564 V           0.1564 V
``startup``, 1 ms / 10 ms ramp      tt               1.1299 / 1.1509 V  1.1327 / 1.1392 V
``startup``, 1 ms / 10 ms ramp      slow_cold        1.2456 / 1.2324 V  1.2496 / 1.2320 V
``startup``, 1 ms / 10 ms ramp      fast_hot         1.0211 / 1.0627 V  1.0244 / 1.0275 V
``startup``, after the 10 us ramp   every corner     0 us               0 us
half current in the 10 us ramp      tt               4.58 us            5.87 us
half current in the 10 us ramp      slow_cold        5.27 us            6.67 us
half current in the 10 us ramp      fast_hot         2.81 us            3.72 us
drawn cell, 1 ms / 10 ms ramp       tt               1.1341 / 1.1499 V  1.1343 / 1.1388 V
drawn cell, 1 ms / 10 ms ramp       slow_cold        1.2426 / 1.2309 V  1.2507 / 1.2325 V
drawn cell, 1 ms / 10 ms ramp       fast_hot         1.0204 / 1.0673 V  1.0265 / 1.0271 V
==================================  ===============  =================  =================

(1) Before the change the bench gave no value, because ngspice stopped on its trip ramp
with "Timestep too small" at 1.288 ms in the comparator's input pair. The figure is the
bench's own step deck on the old cells, stepped to the level that the bench found after the
change (2.6357 V).

(2) The same stop on the trip ramp. The earlier crossings run in "Corner crossings" gave
29.25 us.

On the 1 ms ramp the start-up VDD rises by 0.2 to 8 mV, which is the displacement current of
XC4 (7 nA at 3.3 V/ms) against the loop's tens of nanoamperes, and about one time step of the
run (2 us, 6 to 11 mV of VDD). On the 10 ms ramp the figures at tt and fast_hot fall because
a start-up kick now touches half current a little earlier. The point where the current last
rises through half its value moves by under 2 mV (1.1645 to 1.1653 V at tt, 1.0627 to
1.0646 V at fast_hot).

Model
-----

``baotrip/model.py`` writes the falling trip as

    VDD_trip = (V_BE + K dV_BE + V_os + V_ramp) / k(code, mode, VDD_trip),   K = (R1 + 2 Rth) / R2

and solves it for VDD, because the switches make k move slightly with VDD. The ``model``
bench takes every term from block runs at the same corner and temperature, through the
corner's header with its temperature replaced:

* The divider alone gives k against VDD and Rth for each code, on a slow triangle of VDD from
  a power-up. The two slopes are averaged. Their difference is below 2e-4 in k.
* The stage, the bias cell and the comparator, loaded by the output stage and fed by the
  divider's Thevenin source, run a falling ramp at 1 V/ms and one that ends at 0.25 V/ms.
  A second stage on its own source gives the balance, and with it V_BE, the branch current
  and R1. The overdrive at which BELOW rises is V_os plus a term that grows as the square
  root of the input slope, so the two ramps give both V_os and the ramp delay.
* Q1 and the eight Q8 units, forced to the stage's branch current, give dV_BE, and with it
  R2 = dV_BE / I.

Nothing in the model is fitted to the whole detector. The bench then runs the whole
detector at codes -16, 0 and +15 at -40, 27 and 125 C and prints the worst difference.

We met three failures while building it:

* A DC sweep of the divider landed on the xhigh_po false solution at a few points (TAP at
  4.4 V with VDD at 3.16 V, code +15, -40 C). The divider is now swept by a slow
  transient triangle from a power-up, which stays on the real branch.
* A DC sweep of the stage with the comparator took five minutes for three codes, and BELOW
  crossed half of VDD five times in one sweep, because the comparator's own hysteresis
  makes the DC solution jump. The comparator terms now come from the two ramps.
* At 125 C the comparator decides before the stage balances on the slow ramp, and its kick
  moved A - B, so the balance read on the same stage came out 1.2 mV of VDD low. The balance
  is now read on the second, unloaded stage.

The first runs of the bench (``signoff sim signoff/baotrip.toml model``, extracted core,
before the reference stage was added) gave a worst difference of 1.81 mV at slow_cold and
1.90 mV at fast_hot. The clean-clone CI run at commit 76e8522 gave 1.75, 1.77 and 1.88 mV
at tt, slow_cold and fast_hot, against the 10 mV limit. At tt and 27 C the terms are V_BE = 0.6618 V, K = 10.525,
dV_BE = 54.44 mV (1.2% above (kT/q) ln 8), V_os = +0.66 mV and V_ramp = -2.72 mV at the
tap, and k = 0.45653.

Trip noise estimate
-------------------

The ``noise`` bench gives the rms trip noise referred to VDD as an estimate from ngspice's
.noise (stretch row ``trip_noise``). ngspice's devices are silent in transient, so no trip is
measured with noise.

The deck holds the stage, the bias cell and the comparator with the output stage as their
load, as in the model bench, fed by a stand-in for the divider at code 0. The stand-in is two
xhigh_po bodies (W = 1.41 um) sized to the tap ratio k and Thevenin resistance Rth of the
real divider at 2.70 V, which the model bench's divider run gives at the corner's
temperature. It is read open and loaded by 1.2 Mohm like the divider and corrected once,
because the substrate term of the kit's body model moves the top resistor by about 0.1%.
The divider's switches are left out, because the kit gives a fully-on nfet_g5v0d10v5
negative thermal noise. A resistive network at one temperature shows 4kT Rth at its port
whatever it is made of, so the stand-in gives the divider's noise at the tap as long as the
switches act as resistors.

The kit's xhigh_po body is a behavioural resistor, which .noise treats as silent, and only
the two head resistors of each instance make noise. The bench puts the body's noise back in
its own copy of the netlist. Beside every xhigh_po instance it places a plain resistor of
that instance's resistance, read from an operating point of the same geometry at 1 uA, and a
VCCS of -1/R. The pair adds 4kT/R of noise current and no conductance, so DC, AC and
transient are unchanged.

The noise is read at the comparator's first stage (``xcomparator.first``) with VDD as the
input source, so the input-referred spectrum is referred to VDD through every path, the
divider and the comparator's supply alike. It is integrated from 1 Hz to 1/(2 tau), where tau
is the comparator's ramp delay on the 1 V/ms ramp, taken from the model bench's two ramps at
the same corner. The comparator decides on roughly the mean of its input over one ramp
delay, and the mean of white noise over tau has the variance of a band of 1/(2 tau). Noise
below 1 Hz moves the trip as slowly as drift does, and the bench prints the estimate from
0.1 Hz as well.

The comparator's output feedback makes the DC solution three-valued within a few millivolts
of the trip, and an operating point from scratch can land on any branch. Bisection on VDD
finds where the operating points turn from BELOW high to BELOW released. The bench then steps
up by 0.5 mV until an operating point holds BELOW released with a positive gain from VDD to
the first stage, which is the stable branch that a falling ramp follows into the trip. The
bench fails if a node of any operating point lies outside the supply range, if a point of
the spectrum is negative or nan, or if the run did not use the default sparse solver.

The figures below come from ``signoff sim signoff/baotrip.toml noise`` at the three corners
on one core (about 50 s a corner), with the stage, the bias cell and the comparator
extracted (capacitance only) and the output stage as a schematic. Every one is an estimate
from .noise.

=============================  ==========  ==========  ==========
figure                         tt          slow_cold   fast_hot
=============================  ==========  ==========  ==========
trip noise, 1 Hz to 1/(2 tau)  0.910 mV    0.884 mV    0.850 mV
the same from 0.1 Hz           0.945 mV    0.923 mV    0.882 mV
at the comparator input        31.7 uV     30.9 uV     29.5 uV
density at 10 kHz              2.92 uV     2.89 uV     2.98 uV
ramp delay tau                 5.96 us     6.47 us     7.30 us
noise bandwidth 1/(2 tau)      83.9 kHz    77.2 kHz    68.4 kHz
bias point                     2.7120 V    2.7011 V    2.7062 V
stand-in Rth                   200.0 kohm  229.5 kohm  170.6 kohm
=============================  ==========  ==========  ==========

The density is referred to VDD and given per root hertz. Near balance A - B moves by 34.7 to
35.0 mV per volt of VDD at the three bias points, so the noise at the comparator input stays
under the 34 uV of the plan's budget. The row is met at every corner, by 9% at tt.

The checks of the same run:

=============================================  ========  =========  ========
check                                          tt        slow_cold  fast_hot
=============================================  ========  =========  ========
lone stage segment, bare, of sqrt(4kTR)        0.080     0.078      0.073
the same with its companion                    1.003     1.003      1.003
lone divider switch, negative points of 31     25        26         29
=============================================  ========  =========  ========

The segment is W = 1.41 um and L = 14.51 um at 1 uA, and the switch is the divider's XML0 with
its gate at the corner's supply, both read from 1 Hz to 1 MHz. The bench fails when the
companion is more than 10% away from 1.

A rerun of each corner's noise deck with ngspice's per-device summary splits the variance
into the stage's pnp devices (40 to 49%, mostly their 1/f noise), the comparator's NMOS
mirror (26%), its input pair (13 to 18%) and the stage resistors (12 to 15%). The bias cell,
the stand-in divider and the output stage add under 1% together. The kit gives the xhigh_po
body no 1/f noise, so the stage resistors count with their thermal noise alone.

We met three failures while building the bench:

* A direct Newton start put one node of the bias cell's resistor string at -1.4e9 V at
  fast_hot, with every other node in place. The guard refused it, and every operating point
  of the front end now starts with gmin stepping (``.options noopiter``).
* The first bias search aimed at the first stage's own balance (``first`` equal to
  ``mirror``), which lies inside the hysteresis. It ended on the unstable middle branch,
  where the gain from VDD to the first stage is -0.78 at tt.
* The first stage's own noise bandwidth at the bias point was the first choice of band. It
  changes along the released branch, because the clamp follower takes over the first stage
  away from the trip. At fast_hot it gives 1.07 mV at 2.708 V and 2.17 mV at 2.750 V, while
  the referred density at 10 kHz moves by 3%. The bench still prints it
  (``trip_rms_own_bandwidth_mv``): 1.003, 0.935 and 1.167 mV at the bias points above,
  for 158, 127 and 248 kHz of bandwidth.

CI time
-------

The last clean-clone run before the model and the controller took 46 min against the
30 min aim, and the ``testmode`` samples used about half of its CPU time (six ramps for
each of the 40 samples). We changed three things:

* The mismatch samples of ``testmode`` run the centre code only, two ramps each. Codes -8
  and +7 are still judged at the three corners. In the last run with all three codes, a
  sample's value at +7 lay 0.231% below its value at code 0 on average, with a spread of
  only 0.012% over the 40 samples, and at -8 it lay 0.068% above with a spread of 0.010%.
  The code dependence is systematic, so the corners see it. The worst sample moves from
  -0.43% (code +7) to -0.20% (code 0) in the samples row.
* The trim search predicts the code from the centre code's trip and a step of 0.55%, then
  walks one code at a time until two neighbours straddle 2.70 V. It picks the same code as
  the bisection did, with two to four ramps in place of six (``trim`` at tt and 27 C:
  code 0, 2.6999 V and 56.2 mV, in 59 s against about 4 min).
* ``make test`` runs the four configurations side by side.

The card-restored rows, the large-step crossing and the card-restored reset response added
benches to the models configuration. The first clean-clone run with them, at commit
21dd961, took 30.7 min against the 30 min aim, with 218 min of CPU time on 8 cores. The
card-restored trimmed trips then ran as their own bench, which searched the trim code
again at every corner and temperature, and the long project benches (the top cell's key
and late-VCCD runs, ``vccd_absent`` at fast_hot, ``drift_card``) started only after the
locked rows' benches, so they finished last. We changed two things, neither of which drops
a row, a corner or a temperature:

* The ``trim`` bench measures the card-restored trips at the code of its own search, so the
  nine searches of the card bench are gone. At 27 C the card's factor is exactly 1, so the
  simulated figures serve as the card figures there and no second ramp is run.
* The project rows of the longest benches come first in signoff/baotrip.toml, so those
  benches start as soon as the locked rows' benches leave a core free.

Simulations at 125 C take most of the time. The same ramp deck at tt needs 8,800 Newton
iterations at 27 C and 104,000 at 125 C (14 s against 100 s), with the extracted core. It
does so with and without the new capacitor of the bias cell and with the old divider too,
and neither gmin = 1e-10 nor trapezoidal integration brought it much below 70 s, so the
simulator options are left as they are. The ``model`` bench at slow_cold, with its 125 C
block runs, is the longest single bench at about 18 min.

The clean-clone run at commit 471d3cb, with both changes, took 25 min 56 s with 186 min of
CPU time, and its values.csv files equal those of the run at 21dd961 in every row of the
four configurations. Two later clean-clone runs of the same benches, at c8b37d2 and at
02266ed (where the card-restored drift and the slow, hot power-up rows also moved to the
front), took 32 min 37 s and 33 min 23 s with 230 and 226 min of CPU time, and gave the
same values.csv again. The machine ran the same work about a fifth slower then, and the
runs are bound by CPU time, so the order of the benches gains little. CI therefore sits at
the 30 min aim on this machine, not safely under it. The ``model`` bench at slow_cold
(18 min alone) and the 125 C runs are where a further cut would have to come from.

Top cell and test-mode key
--------------------------

The top cell ``baotrip`` (spice/baotrip.spice) joins the five VDD-domain blocks of
``baotrip_analog``, the shifters of ``baotrip_levelshift`` and the controller
``baotrip_testctl``. Every new net carries an estimated wire load.

============  ======================================  =========
net           from, to                                wire load
============  ======================================  =========
RST           output stage to both shifters           20 fF
RST_N_CORE    down-shifter to the controller's rst_n  10 fF
TM_CORE       controller's test_mode to up-shifter    10 fF
TM            up-shifter to divider and output stage  20 fF
TEST, TCLK    pads to the controller                  10 fF
============  ======================================  =========

=============  =========  ==============================================
port           direction  function
=============  =========  ==============================================
VDD, VSS       supply     1.5 to 5.5 V, monitored rail
VCCD           supply     1.62 to 1.98 V, core rail of the controller
RESETN         output     open drain, low while VDD is below the trip
TRIM4..TRIM0   input      static trim code, two's complement
TEST, TCLK     input      key data and tester clock, VCCD levels
TRIP           output     comparator output while test mode is set
=============  =========  ==============================================

The controller is simulated as its synthesised netlist of sky130_fd_sc_hd cells in
transistors, so that the shifters see the real VCCD thresholds and edges of the logic and no
ideal element stands between the blocks, as the bridges of a mixed-mode model would.

A command bench and a deck run the whole top cell at every corner, with the stage, bias
cell and comparator extracted, the divider, output stage and shifters as schematics and the
controller as the flow's netlist of kit cells. VDD is 3.3 V at every corner, as the tester
holds it.

* ``testmode_key`` switches VDD on in 10 us and ramps VCCD over 20 to 30 us. At 60 us it
  clocks 16'hB36D into TEST on a 4 MHz TCLK with 2 ns edges through 1 kohm and 1 pF, then
  swings VDD from 3.3 to 2.55 V at 1 V/ms. The test trip and the normal trip of the same
  swing are read on BELOW. A second run clocks the first 15 bits only and swings to the
  2.95 V floor of the tester.
* ``vccd_late`` ramps VDD over 1 ms with VCCD at 0 V, holds VDD for 1 ms, ramps VCCD over
  100 us and then swings VDD through the normal trip. The normal run switches both rails on
  within 30 us and swings the same way.

Figures from ``signoff sim`` of both benches at all corners (two cores):

==========  ========  ========  ======  =========  =======  =======  ======
corner      test      normal    ratio   TRIP       cleared  partial  run
            trip      trip      error   pulse               key
==========  ========  ========  ======  =========  =======  =======  ======
tt          3.0361 V  2.7000 V  -0.05%  3.22 us    1        0        197 s
slow_cold   3.0293 V  2.6908 V  +0.07%  4.50 us    1        0        212 s
fast_hot    3.0310 V  2.7005 V  -0.23%  2.47 us    1        0        216 s
==========  ========  ========  ======  =========  =======  =======  ======

==========  ========  ========  ==========  ===============  ======
corner      TM        TRIP      trip shift  test_mode after  run
            highest   highest               VCCD is up
==========  ========  ========  ==========  ===============  ======
tt          25 mV     0.7 mV    0.000 mV    0.03 mV          147 s
slow_cold   15 mV     1.1 mV    0.000 mV    1.8 mV           119 s
fast_hot    11 mV     0.6 mV    0.000 mV    0.3 mV           188 s
==========  ========  ========  ==========  ===============  ======

The TRIP pulse lasts as long as the deglitch filter takes to assert RST, which then clears
the controller and forces TM low, and test_mode falls 2.46 to 4.49 us after TRIP rises. The
``testmode_trip_pulse`` row asks for 2 us, so a tester that strobes TRIP every microsecond
sees it high at least once, with a fifth of the fast_hot pulse to spare.

These failures were met while building the benches:

* **Power-up from 0 V at fast_hot.** The first ``testmode_key`` ramped VDD over 200 us, and
  its signoff run at fast_hot was stopped after 15 minutes. Outside signoff the same deck
  had reached 1.7 us after 8 minutes, with steps under 1 ns while VDD was below 30 mV and the
  comparator's leaker node ``leak1`` ringing. The detector alone starts the same way, with
  steps near 1 ns and about 26 Newton iterations a step in its first microsecond, and the
  controller's 21 cells make each iteration about three times dearer. ``testmode_key`` now
  switches VDD on in 10 us, and ``vccd_late`` steps VDD to 0.3 V in 1 us before its 1 ms
  ramp.
* **Every flip-flop cleared at once at slow_cold.** In the first ``testmode_key`` run at
  slow_cold, all seventeen flip-flops were cleared within one 50 ns step as BELOW rose
  through 0.62 V, with RST_N_CORE, TCLK and VCCD steady, so TM fell and TRIP never rose.
  The run repeated outside signoff with every node saved. A charge tolerance of 1e-15 or
  1e-16 in place of 1e-14 removed the event at 1.9 and 2.8 times the time points, and so
  did the later time line of the bench. None of eight runs of the present bench at
  slow_cold with the step limit shifted, four of them at the default tolerance, met it
  again. We read it as a Newton solution on the other state of the latches. The bench fails
  when it occurs, since ``cleared`` and the ratio then have no value.
* **Stage false solution as VCCD ramped.** In the first ``vccd_late`` run at tt the normal
  run never tripped. At 22.55 us, with VCCD at 0.46 V, one step put TAP at 4.75 V and B at
  3.9 V, B reached 12.9 kV by the end of the run and VDD stood 90 mV above its source. The
  stage's extracted R1 and R2 are 14.51 um segments, whose xhigh_po bodies turn negative
  near 110 V rather than the 420 V of a single 72.75 um R2. The deck saved no stage node, so
  the post script's guard could not see it. Both benches now save TAP, A and B, and hold
  the time step to 0.5 us, which removed the event on the same grid. Of twenty runs of the
  first 40 us with the step limit, the start or the length of the VCCD ramp shifted, only
  the original one at 1 us met it.
* **TRIP dips VDD.** TRIP charges its 5 pF through the 10 ohm supply source and pulls VDD
  down 11 mV for about 20 ns, so a trip read on the pin reads that dip. Both trips of
  ``testmode_key`` are read on BELOW, and the pin gives the pulse alone.

Power-on delay
--------------

With DLY high, baotrip_delay holds RESETN low for about 1 ms after the deglitched reset
RST falls. C_T is charged by a series stack of sixteen unit PMOS on VBP and compared with
the drop of one unit in R_T, so

    t_POD = M R_T C_T + t_cmp,   M = I_R / I_C

and the bias current, which spans 0.69 to 1.69 times typical, cancels. Every current
source is the same W = 1 um, L = 8 um device, alone or in series. Body effect in the stack
makes M about 19 rather than 16. It stays between 19.0 and 20.5 over the corners and
temperatures, because the stack and the single unit share their gate and their model. R_T is twenty
res_high_po segments of W = 0.35 um and L = 130 um (2.61 Mohm at tt), whose temperature
coefficient ngspice keeps. C_T is 19.7 pF from both MIM layers stacked on one 70 x 70 um
footprint, with C_T on the shared metal 4 plate. We left out the MOS capacitor under the
MIM that the plan allows: C_T swings only from 0 to V_R, 0.24 to 0.40 V over the corners,
where a thick-oxide NMOS sits in depletion with a capacitance that moves with its
threshold. R_T can lie under the capacitor instead.

RST still drives its own open-drain NMOS on RESETN, and RSTD = RST + DLY BUSY drives a
second one beside it (W = 10 um), so an assertion never waits for the timer. A PMOS pair in
its own well compares C_T with V_R, and BUSY is its output, buffered. With DLY low a supply
switch stops the timer and RSTD follows RST. Once C_T has passed V_R, an NMOS diode from
C_T to V_R holds it about a threshold above V_R, so the end of the delay is kept by C_T
itself and no node of the timer is bistable.

The first cut used units of W = 1 um, L = 5 um and a supply switch that turned the timer
off with DLY low. A block run of the bias cell and the timer at tt (VDD 3.3 V, 27 C) put the
timer's share of the supply current, against the same run with DLY low, at 0.23 uA once the
delay had ended and 0.28 uA while it ran, against the plan's 0.3 uA. At L = 8 um it was
0.13 and 0.16 uA, with V_R at 0.28 V. R_T was then cut from twenty 150 um segments to
130 um for 1.00 ms at tt.

Block runs of the timer with the bias cell (``delay`` bench, timer schematic, bias cell
extracted), from run C, the clean-clone run at commit 6883ec1:

==========  =====  ========  ======  =======  ========  ========  ========  =========
corner      temp   V_R       M       R_T      C_T       delay     model     detector
==========  =====  ========  ======  =======  ========  ========  ========  =========
tt          -40 C  0.244 V   19.11   2.53 M   19.7 pF   0.963 ms  0.962 ms  0.968 ms
tt          27 C   0.285 V   19.29   2.61 M   19.7 pF   1.000 ms  0.999 ms  1.005 ms
tt          125 C  0.352 V   19.73   2.77 M   19.7 pF   1.083 ms  1.082 ms  1.087 ms
slow_cold   -40 C  0.239 V   18.99   2.79 M   22.0 pF   1.177 ms  1.176 ms  1.181 ms
slow_cold   27 C   0.278 V   19.19   2.87 M   22.0 pF   1.224 ms  1.223 ms  1.228 ms
slow_cold   125 C  0.340 V   19.60   3.05 M   22.0 pF   1.324 ms  1.324 ms  1.328 ms
fast_hot    -40 C  0.281 V   20.04   2.23 M   17.5 pF   0.791 ms  0.790 ms  0.767 ms
fast_hot    27 C   0.326 V   20.01   2.30 M   17.5 pF   0.813 ms  0.812 ms  0.795 ms
fast_hot    125 C  0.401 V   20.33   2.44 M   17.5 pF   0.873 ms  0.873 ms  0.861 ms
==========  =====  ========  ======  =======  ========  ========  ========  =========

"delay" is the block run's, from RST falling to RSTD falling. "detector" is the whole
detector's, from BELOW's fall on the rising 1 V/ms ramp to RESETN at half of VDD. The model
differs from the detector by -0.64 to +3.05%. At fast_hot VDD goes on rising to 5.5 V during
the delay, where the block run holds it at 5.5 V throughout, and the stack's current grows
with its drain voltage. A separate deck outside CI emptied C_T from 2.1 V to 0.1 V in
0.89 us with 1.5 V on RST at ss and -40 C, and in 0.74 us at ff and 125 C, against the
plan's 2 us.

The restart rows run the detector through a 1 ms power-up, wait for the first delay to end,
and then meet one event. Their figure is read to the end of a 0.7 ms window after VDD is
back above the rising trip, which shows the 0.5 ms of the row in the shortest run, so it
reads 0.72 ms wherever the delay holds. The dip run also prints the whole delay of the
power-up, from VDD crossing the rising trip to RSTD falling.

A change of DLY while the detector runs was simulated once at tt (``make dly-change``,
DLY driven from VDD through 100 ohm with 10 us edges). DLY is meant to be tied, and the
timer stands still while it is low. Raising DLY while RESETN is high therefore starts a
delay from an empty C_T, and RESETN is low for 1.00 ms. Lowering DLY during a delay
releases RESETN 4.7 us after DLY starts to fall, and C_T keeps its charge. Raising DLY
again 0.2 ms later holds RESETN for the rest of that delay, 0.59 ms.

These failures were met while building the timer and its benches:

* **Timestep too small at fast_hot, -40 C.** The rising-ramp run of the ``delay`` bench
  held its time step to 2 us and stopped at 0.713 ms, as the comparator decided, on a body
  node of the extracted comparator. With 1 us, as the threshold ramps use, it runs.
* **RESETN during the delay at 5.5 V.** The timer's open-drain NMOS was first a copy of the
  one on RST (W = 6 um). During the delay it holds RESETN alone with VDD already at the
  corner supply, so at fast_hot it sinks 550 uA from the pull-up at 125 C, and RESETN read
  0.247 V against 0.3 V. At W = 10 um it reads 0.145 V.
* **Charge after a supply loss.** After 20 us at 0 V the guard against false solutions
  refused the ``restart_zero`` run at slow_cold, because BELOW stood 0.54 V above VDD. It
  was held there by the junctions of its PMOS drains, and its inverse in the output stage
  by the charge of the deglitch capacitor (0.72 to 0.90 V at tt and slow_cold). Both are
  real, and the guard cannot tell them from a false solution. The restart runs no longer
  save BELOW, and take the rising trip from their own 1 V/ms ramp run. The guard is
  unchanged.
* **The reset response slowed by the timer.** The first end-of-delay latch pulled C_T up to
  VDD, once the delay had ended and after every reset with DLY low. The reset response at
  fast_hot then read 9.50 us against 7.10 us in run B. On the step from 5.5 V, C_T lagged
  VDD, and the sixteen devices of the charging stack, with C_T above VDD on one end and
  VBP on their gates, drew their inversion charge out of VBP, which the bias cell's XC4
  holds to VDD. With the timer's VBP input tied to VDD the response read 7.60 us, and
  without the pull-up 7.12 us.
* **A latch set by RST's edge.** The second latch held OUT2 low through an NMOS on RSTDB,
  and a second switch kept C_T empty once the delay had ended. The first clean-clone run
  with it failed all three restart rows at fast_hot (0.002 to 0.003 ms): as RST fell, OUT2,
  held up by 40 nA and loading two gates of the release logic, dropped from 5.5 to 0.05 V
  within one 4 ns step, and the latch kept it there. With OUT2 buffered by an inverter, the
  whole loop still changed state within one 4 ns step, with no node driving it there. A
  NOR latch of logic gates in its place passed the restart runs that had failed, but over six event times
  shifted by 7.3 us at fast_hot, one run let RESETN rise to 0.42 V for one 15 ns step as
  RST fell, and with a charge tolerance of 1e-15 three of six runs set the latch and
  released RESETN. We read these as Newton solutions on the other state of a bistable
  node, as in the controller's flip-flops at slow_cold. The timer now has no bistable node:
  C_T is clamped above V_R once the delay has ended. Over the same six event times at
  fast_hot for 20 us at 0 V and 100 us at 0.7 V, and at slow_cold for 20 us at 0 V, none of
  18 runs let RESETN above 0.116 V after the return. The reset response at fast_hot reads
  7.12 us again.
* **CI time with the timer always on.** With the latch gone we first let the timer run
  whatever DLY was, so that raising DLY while RESETN was high would find the delay ended.
  The clean-clone run then passed, but took 31 min 59 s with 234 min of CPU time, against
  24 min 55 s and 177 min for the first one, and benches whose decks had not changed took
  longer (``trim`` at fast_hot and -40 C 218 s against 144 s). We put the supply switch
  back, so that with DLY low the timer stands still again and raising DLY while RESETN is
  high starts a delay. The runs after it took 29 min 13 s and 30 min 51 s with 215 and
  221 min (``trim`` at fast_hot and -40 C 187 s), so the running timer explains only part
  of the rise (see the CI time below).
* **Planted fault.** The first planted fault drove the discharge switch from DLYB. Once the
  second latch kept C_T empty after every delay, a restart no longer depended on that
  switch, and only a brown-out during the delay itself would show it. The next drove the
  latch from RSTD, which makes a loop with OUT2 that oscillates, and its run had not ended
  after 10 minutes, so it could not count as caught. The planted fault now crosses the
  gates of the timer's input pair, and ``delay_restart_dip`` reads 0.0033 ms at tt.
* **The controller's flip-flops at slow_cold.** The first clean-clone run with the timer
  met the event of the section on the top cell again: in ``testmode_key`` at slow_cold all
  flip-flops were cleared within one step as BELOW rose through 0.67 V, so TRIP never
  rose. The same deck with a charge tolerance of 1e-15, or with the step held to 0.25 us,
  tripped at 3.025 V. A flip-flop's storage node holds about 2 fC at 1.62 V, below the
  default tolerance of 10 fC, so ``testmode_key`` now runs with a tolerance of 1 fC. A
  tolerance of 0.1 fC ran past the bench's 15 minutes.
* **The system bench at fast_hot.** The third clean-clone run stopped ``system`` at fast_hot
  on a time step too small at the divider's trim gate G0, 3 us after the return from the
  dip, in every rerun of the same deck. The locked rows were unchanged by then, and the
  deck's time grid had moved with the timer's devices. A charge tolerance of 1 fC, or the
  step held to 0.5 us, or a first step of 0.1 us each carried the run through. The deck now
  runs with the tolerance of 1 fC, which costs 15% more time points there, and reads the
  same trip at every corner as before.
* **DLY above VDD.** The first ``make dly-change`` drove DLY from an ideal 3.3 V source,
  which stood above VDD during the brown-out, and the guard refused the run. The driver
  now follows VDD, as a driver in the VDD domain does.

CI time with the power-on delay
-------------------------------

The power-on delay adds eight rows and six benches with 25 runs to the models
configuration. The threshold ramps and the detector's power-up benches now step their
source to 50 mV in 1 ns before they power up, because a 125 C run crawls through thousands
of steps below 40 mV where nothing is judged. The falling trips of ``trim`` are unchanged
to the last digit printed. The first clean-clone run with both took 24 min 55 s with 177 min
of CPU time, against 32 to 34 min before.

Run C, the clean-clone run at commit 6883ec1 whose figures the README and the datasheet
give, took 30 min 51 s on 8 cores with 221 min of CPU time. The sum of its bench runs is
230 min. The longest were:

================  =====  ==========  ===========================
bench             runs   CPU time    longest run
================  =====  ==========  ===========================
testmode_key      3      1966 s      680 s, slow_cold
testmode          43     1893 s      126 s, tt
trim              9      1404 s      187 s, fast_hot at -40 C
drift             3      1227 s      459 s, fast_hot
model             3      1221 s      433 s, fast_hot
drift_card        3      1180 s      426 s, tt
untrimmed         40     937 s       30 s
vccd_late         3      798 s       293 s, fast_hot
trim_range        1      691 s       691 s, tt
delay             9      288 s       43 s, slow_cold at -40 C
================  =====  ==========  ===========================

The key bench now runs with a charge tolerance of 1 fC and takes 1.8 times the CPU time of
the first run, and its run at slow_cold ended last, 29 min into signoff, because it started
only once the locked rows' benches had all started. Its rows now come first among the
project's, and the clean-clone run at commit a40e2f8 with that order took 28 min 52 s with
213 min of CPU time and gave the same values.csv as run C in every row of the four
configurations. The other benches whose decks did not change took 1.1 to 1.5 times their time
in the first run, which we do not explain beyond the machine's known variation of about a
fifth. CI therefore sits just under the 30 min aim on this machine, and the 150 min of CPU
time is not met. The serial tail (the key bench at slow_cold, ``trim_range`` at tt as one
run of 32 ramps, the drift benches at fast_hot) is where a further cut would come from.

5 V threshold
-------------

With SEL5 high the divider's tap ratio k falls from 0.4452 to 0.2800 (tt, 27 C, code 0), so
the falling trip moves from 2.70 to 4.30 V. Rth, which sets K = (R1 + 2 Rth) / R2 and so the
trip's temperature slope, stays within 1.1% of its 2.70 V value (168.4 against
170.3 kohm, ``model_5v`` and ``model`` block runs of run D at tt and 27 C). SEL5 does three
things in the string:

* it opens XM5T, so XRH5 and XR5T (3.1 and 219 kohm) join the upper leg, which grows from
  381 to 604 kohm,
* it closes XM5U and XM5L, which short 7.8 kohm above TAP2 and 62.4 kohm below it, split in
  the ratio of the rest of the lower leg so that TAP2 divides it at one ratio in both modes,
* it opens XM5S, so XR5S (7.2 kohm) joins the test path. In test mode TAP2's Thevenin
  resistance falls further below TAP1's with SEL5 high (review P2), and XR5S adds the
  difference back, so test mode lowers the stage's source resistance by the same amount in
  both modes.

Each switch's resistance is taken out of its segment, and the switches across the lower
segments are NMOS whose resistance (about 0.2 kohm at 4.3 V) is under 0.3% of the 70 kohm
they short. The trim code and the hysteresis then move the same shares as with SEL5 low.
Without mismatch the 5 V trip at the code that trims 2.70 V lies within 10 mV of 4.30 V;
how much of a real part's untrimmed error that code takes out in 5 V mode is read from the
5 V trimmed mismatch run below.

Gate drive of the switches (review P3)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The NMOS switches above TAP2 have their sources near 1 V in both modes, so their gate drive
rises from about 1.7 V at the 2.70 V trip to 3.3 V at 4.30 V, and their resistance falls by
two and a half to three times. The first try kept the 2.70 V trim structure, in which every
code share was a segment shorted by a switch sized as a fraction of it.

* **Code -1 to 0 step reversed with SEL5 high.** With the 2.70 V switches the small code
  shares grew with the drive, and the step from code -1 to 0 in 5 V mode came out negative:
  a trim search would not converge there. Fix, in three tries:

  1. Small shares as a segment with a parallel stub through a second switch. The stubs hung
     from open switches, and a 5 V power-up put node PU1 on the xhigh_po false branch at
     -39 V and +74 V in one time step.
  2. Small shares as the difference of a segment pair shorted in opposite sense by two
     equal switches, whose resistances cancel, and the hysteresis share made the same way
     with its own inverted gate net (GHB). The code shares worked, but the 2.70 V benches
     stopped on convergence failures as GH and GHB switched, and the pair switches of
     W = 15 um moved the test ratio to 1.1254.
  3. The code pairs kept with W = 40 um switches, which put the test ratio back at 1.1250,
     the large shares on switches under 2% of their segment, and the hysteresis shares
     back to single segments on small switches. Every code step was positive in both
     modes in divider block runs at tt, slow_cold and fast_hot (smallest 0.54% and 0.70% of
     k), before XRH5 and the string's last 0.3%; the smallest in the ``trim_range`` and
     ``trim_range_5v`` benches of run D (tt) are 13.4 and 24.9 mV.

* **5 V hysteresis at the top of its window.** The hysteresis shares stayed drive-dependent
  (kept small for GH's kick, which once made BELOW chatter), and their step was 1.63% of k
  with SEL5 low and 2.41% with SEL5 high, where the lower leg's ratio alone gives 2.1%.
  ``trim_5v`` on the schematic gave 97.2 to 129.4 mV over the corners and temperatures and
  89.0 to 132.7 mV with the card coefficient restored, against 65 to 130 mV, with the
  highest at slow_cold and -40 C. XRH5 (3.1 kohm) now sits in the upper leg with SEL5 high,
  and XM5HG shorts it while the hysteresis is held. Its gate GHD follows GH through one more
  slow inverter, so it switches after the hysteresis share and only takes back 0.3% of k of
  a step of 2.4%; it never kicks the tap across the trip. The same runs then gave 83.5 to
  114.1 mV simulated and 76.0 to 117.1 mV card restored (``trim_5v`` at slow_cold and
  fast_hot, ``signoff sim``), and the 2.70 V hysteresis at slow_cold was unchanged (63.94 and
  66.03 mV at -40 C). Run D, with the string's last 0.3%, gives 83.1 to 113.6 mV and 75.6
  to 116.6 mV over every corner and temperature. This holds the row, but the hysteresis
  shares still move with the drive, so review P3 stays open for them in signoff/pending.

Power-up hold on a 5 V rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~

* **RESETN released at 1.6 to 1.9 V.** On a 1 ms power-up to 5.0 V with SEL5 high, the tap
  is 0.28 of VDD and stays under the pnp VBE up to about 2 V of VDD at -40 C. The stage then
  carries no current, BELOW is set by the comparator's offset alone, and RESETN rose at 1.6
  to 1.9 V at slow_cold and in the ff_rchigh_cold crossing. With SEL5 low the tap is 0.45 of
  VDD, and ``powerup`` holds RESETN at every corner and at ss and 125 C. Fix: with SEL5
  high the output stage holds its deglitch filter in reset while an NMOS of W = 8 um,
  L = 2 um on TAP cannot pull down a node fed by one unit current from VBP (HOLD), and the
  filter's input is the NOR of BELOW and HOLD. HOLD falls once the tap
  passes about 0.85 V at slow_cold, near 3 V of VDD and well below the rising trip; its
  threshold falls with temperature as VBE does. It draws one unit current with SEL5 high and
  nothing with SEL5 low, where a clamp keeps HOLD at VSS. ``powerup_5v`` in run D gives
  0.044 to 0.063 V over the corners, against 0.3 V.

Simulation of the 5 V benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* **xhigh_po false branch at the 5 V edges.** With SEL5 high, detector runs at tt and 125 C
  and at fast_hot, -40 and 27 C reached the false solution or stalled, on the power-up through
  the rising trip or at the comparator's decision. A shorter longest step or a slower
  power-up only moved the failures to other runs. The 5 V benches run with a truncation error
  tolerance of 1 (``trtol``), which keeps the steps across those edges short.
* **Mismatch sample 17 stopped.** At trtol = 1, ``untrimmed_5v`` sample 17 stopped on a time
  step too small as the comparator decided during the power-up. At trtol = 2 all 40 samples
  run, and the other 39 trips agree with those at 1 within 9 uV, so ``untrimmed_5v`` runs at
  2 and the other 5 V benches at 1.
* **Code +15 does not release on a 5.0 V rail at -40 C.** The ``model_5v`` bench compares
  codes -16, 0 and +15. At code +15 the falling trip is 4.85 V at -40 C and the rising trip
  near 5.0 V, so a power-up to 5.0 V left BELOW high and the bench found no falling edge.
  Its ramps now start from 5.0 V, or 300 mV above a trip over 4.7 V, at most 5.5 V, which is
  the top of the supply range. A part trimmed to code +15 with SEL5 high would not release
  on a 5.0 V rail at -40 C; the 5 V trim searches chose code 0 at every corner, and the
  trimmed mismatch samples codes -5 to +4.

First clean-clone run
~~~~~~~~~~~~~~~~~~~~~

A clean-clone run at 8b14022 was stopped after 12 min, before any verdict: the planted SEL5
fault's patch had been written against the divider before XRH5 and no longer applied, and
the lower-leg fault's patch against the string before its re-centring. Both patches are now
written against the divider as it stands, and ``git apply --check`` passes for every patch.
The first clean-clone run with the 5 V threshold (run D1, commit 36987f9) then ended SIGNOFF
FAIL on the models configuration, in 31 min 49 s:

* **Mismatch sample 34 of ``testmode`` stopped.** It stopped on a time step too small at
  0.97 ms, as the comparator decided on the test ramp (2.70 V mode, tt). The same deck at
  trtol = 2 ran through. With the string re-centred as below, all 40 samples run at the
  default tolerance (``signoff sim`` at tt), so the deck is unchanged. Such a stop belongs to
  the time grid, not the circuit, and can come back with any change of the divider; it is
  recorded here so that it is recognised.
* **Simulated drift over its stretch limit.** ``trimmed_drift`` (stretch) gave 60.31 ppm/C at
  slow_cold, a box of 26.88 mV from 2.7065 V at -40 C to 2.6797 V at 125 C, against
  59.9 ppm/C in run C: the restructured code shares and the SEL5 parts moved the box by
  0.3 mV. In the simulator the trimmed trip falls with temperature, because K is set for the
  card's xhigh_po coefficient, and 0.1% more K makes it about 0.004 mV/K less steep. XRTF,
  XRUF and XRLF grew by 1.07, 0.10 and 0.76 kohm, which raises Rth by 0.3% with k and TAP2's
  split unchanged. ``drift`` then gave 59.0, 56.3 and 55.5 ppm/C at slow_cold, tt and
  fast_hot, and ``drift_card`` 13.2 ppm/C at slow_cold (``signoff sim``, one corner each).

Results
~~~~~~~

From run D, the clean-clone run at commit 6056f26 (stage, bias cell and comparator
extracted, divider, output stage and timer schematics):

Trimmed trips with SEL5 high (``trim_5v``), code 0 at every corner and temperature:

==========  ======  ========  ==============  ==========  ==============  ========
corner      temp    falling   falling, card   hysteresis  hysteresis,     rising
                                                          card
==========  ======  ========  ==============  ==========  ==============  ========
tt          -40 C   4.3059 V  4.2961 V        112.3 mV    115.1 mV        4.4182 V
            27 C    4.2943 V  4.2943 V        107.4 mV    107.4 mV        4.4016 V
            125 C   4.2579 V  4.2845 V        88.4 mV     81.2 mV         4.3463 V
slow_cold   -40 C   4.3103 V  4.3001 V        113.6 mV    116.6 mV        4.4240 V
            27 C    4.2981 V  4.2981 V        108.7 mV    108.7 mV        4.4067 V
            125 C   4.2599 V  4.2913 V        93.1 mV     85.5 mV         4.3530 V
fast_hot    -40 C   4.3011 V  4.2918 V        110.8 mV    113.3 mV        4.4118 V
            27 C    4.2901 V  4.2901 V        105.7 mV    105.7 mV        4.3958 V
            125 C   4.2523 V  4.2672 V        83.1 mV     75.6 mV         4.3354 V
==========  ======  ========  ==============  ==========  ==============  ========

The other 5 V rows at each corner, at the corner's temperature:

==========  ============  ========  ===========  ===================  =========
corner      centre trip   response  power-up     test ratio error,    model
                                    RESETN       codes -8, -1, 0, +7  error
==========  ============  ========  ===========  ===================  =========
tt          4.2943 V      6.97 us   0.050 V      +0.02 to +0.06%      2.50 mV
slow_cold   4.3103 V      9.37 us   0.044 V      +0.08 to +0.12%      1.99 mV
fast_hot    4.2523 V      4.49 us   0.063 V      -0.07 to -0.04%      2.96 mV
==========  ============  ========  ===========  ===================  =========

At tt alone: the untrimmed spread is -174 / +159 mV (mean -/+ 3 sigma from 4.30 V over 40
samples, against 258 mV), the trim range 10.28% down and 12.14% up, the smallest trim step
24.9 mV with SEL5 high and 13.4 mV with SEL5 low, and the supply current at 5.0 V 10.38 uA
against 12 uA (review X6 expected about 11.3 uA before the timer).

The trimmed code is 0 at every corner, the same as the 2.70 V code, so the 5 V trip at
the code that trims 2.70 V is the trimmed 5 V trip: 4.2943, 4.2981 and 4.2901 V at 27 C
(tt, slow_cold, fast_hot). On mismatch samples the two codes differ; see the trimmed
mismatch run below.

``make model-report`` (twelve temperatures at each corner, model from block runs of the
extracted core, xhigh_po body flat as simulated) gives a trimmed box of 68.8, 71.6 and
70.9 ppm/C with SEL5 high at tt, slow_cold and fast_hot, against 55.0, 57.7 and 54.4 ppm/C
with SEL5 low, and code steps of 0.64 to 0.81% with SEL5 high and 0.55 to 0.63% with SEL5
low at tt and 27 C. The datasheet draws its 5 V curves and gives the ratio table of each
mode.

Trimmed mismatch with SEL5 high (review P5)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make trimmed-mismatch`` now runs 40 samples in each mode (``mismatch`` and
``mismatch_5v``, tt, the same seeds). Each 5 V sample is searched at 27 C first with SEL5
low, then with SEL5 high starting from that code, and measured at -40 and 125 C at its own
5 V code. The run in ``build/mismatch`` (both modes, five jobs beside the other make
targets, about 44 min) on the extracted core with the divider and output as schematics:

==========  ======  =========  ========  ===============================
mode        temp    mean       sigma     worst sample
==========  ======  =========  ========  ===============================
SEL5 low    27 C    2.6997 V   5.3 mV    18, 2.6915 V (-8.5 mV)
            -40 C   2.7041 V   6.1 mV    28, 2.7159 V (+15.9 mV)
            125 C   2.6788 V   6.7 mV    9, 2.6669 V (-33.1 mV)
SEL5 high   27 C    4.3019 V   9.3 mV    18, 4.3162 V (+16.2 mV)
            -40 C   4.3138 V   11.3 mV   9, 4.3387 V (+38.7 mV)
            125 C   4.2649 V   10.2 mV   6, 4.2446 V (-55.4 mV)
==========  ======  =========  ========  ===============================

* Every sample stays within 2.646 to 2.754 V and 4.214 to 4.386 V at both ends of the
  range. The searches chose codes -6 to +5 with SEL5 low and -5 to +4 with SEL5 high.
* At 125 C the 5 V mean sits 37 mV below its 27 C value, against 21 mV at 2.70 V: the same
  fall of the stage's balance, which the simulator's flat xhigh_po body gives, seen through
  the smaller k. The worst sample keeps 30 mV to its limit. The spread at 125 C over that
  at 27 C is about the same in both modes (1.3 and 1.1 times), so the Rth that moves with
  the code in 5 V mode (review P5) does not show as a wider spread at the ends of the range
  here.
* The 5 V trip at 27 C at the code that trims 2.70 V keeps an rms error of 17.0 mV about
  4.30 V, against 55.3 mV at the centre code: 31% of the untrimmed error, as the plan
  estimated. Its worst sample is 49 mV low (sample 5), so a part that runs with SEL5 high is
  trimmed with SEL5 high.

Crossings with SEL5 high
~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` now also runs ``response_5v``, ``powerup_5v``, ``untrimmed_5v`` (centre
code, no mismatch) and ``hold_5v`` at the crossings of the ranges. The 5 V benches start
from 5.0 V at every corner, so only the crossings of process, R and C and temperature
differ; ``hold_5v`` rests VDD at each crossing's supply (1.5, 2.7, 3.0 and 5.5 V). The run
in ``build/crossings`` (three jobs beside the other make targets, about 44 min):

===============  ============  ========  ============  ============================
crossing         centre trip   response  power-up      rest at the crossing's VDD
                                         RESETN
===============  ============  ========  ============  ============================
ss_cold          4.3103 V      9.37 us   0.044 V       3.0 V: held, 0.035 V
ff_hot_2v7       4.2523 V      4.49 us   0.063 V       2.7 / 1.5 V: held, 0.053 /
                                                       0.057 V
ss_hot           4.2599 V      6.96 us   0.070 V       3.0 V: held, 0.060 V
ss_rclow_cold    4.3056 V      6.82 us   0.044 V       3.0 V: held, 0.035 V
ss_rclow_hot     4.2584 V      4.57 us   0.070 V       3.0 V: held, 0.060 V
ff_rchigh_cold   4.3059 V      9.18 us   0.040 V       5.5 V: released
ff_rchigh_hot    4.2578 V      6.97 us   0.063 V       5.5 V: released
===============  ============  ========  ============  ============================

Every 5 V row is met at every crossing: the centre trip within 4.042 to 4.558 V, the
response under 20 us, RESETN under 0.3 V on the power-up, RESETN held below 0.3 V at every
rest under the 5 V rising trip (also at 2.7 and 1.5 V at ss_cold) and released at 5.5 V.

The 2.70 V benches of the same run meet their rows too, but for one run: ``system`` at
ff_rchigh_hot stopped on a time step too small at 4.0 ms, in the comparator, so the function
and chatter rows are not measured there. The same deck at trtol = 2 runs through and gives
function 1, no extra BELOW edge and a trip of 2.6719 V. The deck is unchanged, as for the
``testmode`` sample of run D1: the stop belongs to the time grid, and the bench in CI never
met it. It stays here as a listed miss of ``make crossings``, which exits with an error for it.

CI time with the 5 V threshold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run D took 32 min 24 s on 8 cores with 239 min of CPU time, against 28 min 52 s and
213 min for the clean-clone run at a40e2f8 before the 5 V threshold, and run D1 took
31 min 49 s with 234 min. In run D the spec stage ended 29.9 min after it started and the
faults took 135 s. The sum of the bench runs (from the run folders' file times) is 236 min,
of which the 5 V benches take 76 min:

================  =====  ==========  ===========================
bench             runs   CPU time    longest run
================  =====  ==========  ===========================
testmode          43     1725 s      116 s, slow_cold
testmode_key      3      1133 s      389 s, slow_cold
model_5v          3      1061 s      361 s, fast_hot
trim              9      1035 s      139 s, fast_hot at -40 C
trim_5v           9      1029 s      122 s, tt at 125 C
untrimmed_5v      43     871 s       23 s
drift             3      787 s       279 s, fast_hot
drift_card        3      782 s       273 s, fast_hot
model             3      743 s       264 s, fast_hot
trim_range_5v     1      678 s       678 s, tt
testmode_5v       3      658 s       239 s, slow_cold
response_5v       3      148 s       51 s, fast_hot
powerup_5v        3      98 s        38 s, slow_cold
supply_5v         1      15 s        15 s, tt
================  =====  ==========  ===========================

The 5 V benches were kept short where no row or corner is lost: the trip ramps start 300 mV
above the highest trip they read, ``untrimmed_5v`` runs at trtol = 2, a quarter less CPU time
than at 1, and ``trim_5v`` reads the code that trims 2.70 V from its own 27 C search rather
than a bench of its own. CI therefore misses the 30 min aim by 2.4 min on this machine, and
the 150 min of CPU time by far. A second clean-clone run at a2b9cd4, whose circuits and
benches equal run D's (it changes comment lines, the fault patches' line numbers and the
trimmed mismatch script, which CI does not run), gave the same values.csv in every row and
ended SIGNOFF PASS on all four configurations, but took 36 min 12 s with 264 min of CPU time:
its first 7 min shared the machine with the last single-thread run of ``make model-report``,
and its bench runs summed to 266 min against 236 min, within the machine's known variation
of about a fifth. A third, at e4c606c with the same circuits and benches and nothing else
running, again gave the same values.csv and SIGNOFF PASS, and took 37 min 39 s with 278 min
of CPU time. Over the three runs the wall time spans 32 to 38 min on this machine. The run is bound by CPU time, with all 8 cores busy until the
spec stage ends, so the order of the benches gains nothing; a further cut has to come from
the CPU time of the largest benches of both modes (the test-mode samples, the key bench, the
model, trim and drift benches).

Layout scripts
--------------

The layout is one klayout.db script a block (layout/divider.py, stage.py, bias.py,
comparator.py and output.py) with the shapes they share in layout/shapes.py: boxes, cuts and
contacts, a MOS row, a resistor segment, taps and guard rings, and the MIM. The three blocks
drawn before the split come out of it identical (KLayout's LayoutDiff of each GDS against the
one written before), so their size, DRC, LVS and extraction are unchanged.

The divider, bias cell, comparator and output stage hold g5v0d10v5 devices, so each lies under
one HVI box drawn by ``hv_cover``, at least 0.18 um beyond all its diffusion and tap
(diff/tap.22 of the periphery rules, hvdifftap.22 in the kit's sky130A.lydrc). The KLayout
deck that sign-off runs, sky130A_mr.drc, holds no such rule, and Magic's full rules, as
sign-off runs them, do not report it. sky130A.lydrc checks it in its FEOL group, which ships
switched off. Run by hand on the four GDS of ``make layout`` with that group on, it finds no
hvdifftap.22 error. It still reports 3,792 items of other rules there, which sign-off's decks
do not report (licon.1, licon.7, licon.12, capm.10, m3.3ab and m4.5ab); they were not looked
into. CI does not run that deck. HVI moves no extracted device or wire: the pex netlists of
the four blocks are byte for byte those of the same blocks with HVI 0.18 um smaller on every
side, so the figures of earlier runs stand.

Drawn output stage
------------------

The output stage is 67.6 x 52.3 um (3534 um2). The five filter resistors are 35 segments of
30.735 um at W = 1.41 um in one row, seven to a resistor, with the 31 x 31 um MIM (bottom plate
on VSS) over part of them. A channel of met2 tracks runs above, and one device row across the
top holds the PMOS in their own n-well and n-tap ring, the NMOS on the substrate, and the
open-drain pair (XModn, XModd) in its own p-tap ring. The schematic carries the 35 segments
and lost its ``Cw_*`` wire loads; extraction gives 307 fF of wiring.

Its configuration judges output_response with the comparator's own pull-up (a copy of XMP4,
six VBP units, from the bias cell's schematic) driving BELOW, released by a switch of XMN3's
size. On the extracted block the response is 4.04, 5.28 and 3.06 us at tt, slow_cold and
fast_hot (``signoff run signoff/baotrip_output.toml``), against 3.78, 4.82 and 2.80 us on the
schematic, within its 20 us. The fault with a RESETN drain via left off is caught by LVS.

These failures were met while drawing:

* **Sources of XMsp3 and XMsn3 open.** The Schmitt trigger's feedback devices have their
  sources on VSS (PMOS) and VDD (NMOS). The track loop skipped the drop of every supply strip,
  not only those on the ring. Every strip now gets its drop.
* **Via3 past the top plate.** The MIM's cut count was rounded up for a 31 um side, so the
  last row stood outside the met4 plate (capm.4, m4.3 and via3 rules, about 150 errors). The
  shared shapes gained a MIM that places only the cuts that fit, centred.
* **Bottom-plate stack under the capm edge** (Magic's capm.8 and via2.4). The capm was
  raised 0.3 um.
* **Implant spacing.** The driver's ring stood 0.6 um from the outer ring and the resistor's
  p+ implant 0.155 um from the ring's (psdm.1). The rings are 0.9 um apart and one p+ box now
  covers the resistor row and its ring, as in the stage.
* **A ring joined through the substrate only.** The open-drain pair's ring reached VSS only
  through the substrate, which ``signoff extract`` passed and the full LVS refused. Two met1
  columns now join it to the outer ring.

Drawn divider
-------------

The divider is 316.6 x 73.0 um (23116 um2). The string is two xhigh_po rows, one at W = 1.41 um
and one at W = 5.73 um, each in its own p-tap ring with a dummy at both ends. Every segment
stands vertically at the row's pitch under the same met3 line. XR5T, XRTF, XRLF and XR5L are
folded into 8, 12, 6 and 3 segments of their total length, and the schematic carries the same
segments and the four dummies (63 xhigh_po bodies in both). The upper and lower shares of a
code bit stand side by side where they have one width. The segments on TAP1 and TAP2 meet where
the rows meet, above the tap select, and TAP1 and TAP2 take one track span in the met2 channel
below the rows (extracted 29.9 and 42.3 fF, TAP 30.9 fF). The PMOS switches are in one n-well,
every NMOS in one p-tap ring, and the PMOS drivers in a second n-well beside their NMOS halves.

Its configuration judges divider_range on the stage schematic fed by the drawn divider, on a
1 V/ms ramp at tt. The extracted divider gives 8.56% down and 9.49% up (balances 2.4749,
2.7066 and 2.9633 V at codes -16, 0 and +15), against 8.56% on the schematic. The project row
divider_range_5v gives 10.23% down and 12.08% up with SEL5 high, and a guard row counts runs
whose string leaves the supply (none). The fault with the gate straps of XMU1A and XMU0A
exchanged is caught by LVS. In the models configuration, the divider's faults (the sign bit
uninverted, XM5T's gate on S5B, a lower-leg segment drawn long and TRIM2's keeper left out)
are now planted in the layout, since every detector bench simulates the extracted divider.

These failures were met while drawing:

* **Ring implants.** The two resistor rings stood 0.6 um apart, leaving their psdm 0.35 um
  apart (psdm.1, 0.38 um). They are 1.0 um apart.
* **li around the gate contacts** (li.5, 55 errors in KLayout, 336 in Magic). The gate li bar
  started at the first licon and was 0.17 um tall. It starts 0.08 um before the first licon
  and rises 0.08 um above the row.
* **ngspice echo of a vector element.** The range deck printed ``$&falls[1]``, which ngspice
  cannot echo. Each element is copied to a scalar first, and the run counters live in the
  constant plot, because resetting between runs clears the others.
* **Stale fault patches.** Folding XR5T and XRLF broke two schematic fault patches, which
  were regenerated and then moved to the layout.
* **First cut too large** (28,783 um2, with long TAP tracks). Nets whose spans never meet share
  a track, the track pitch went from 0.8 to 0.7 um, the PMOS drivers moved next to their NMOS
  halves and the tap select under the tap segments.

Undriven inputs
---------------

An open TRIM pin, or one driven from a domain that is not up yet, used to sit between the
rails and draw a third of a milliampere through the divider's input inverters. Each static
VDD-domain input (TRIM4..TRIM0 and SEL5 in the divider, DLY in the timer) now has a keeper:
a weak NMOS (W = 0.42 um, L = 8 um) from the pin to VSS whose gate is the pin's own first
inverter. That inverter is skewed (NMOS W = 1 um at L = 4 um, PMOS W = 4 um), so its threshold
lies above half of VDD, and an undriven pin reads low. The keeper then turns on and holds the
pin near VSS, so the detector runs at code 0 with no delay and the 2.70 V threshold, and the
input draws nothing. A driver overrides the keeper, which turns off once the pin reads high.

* **A keeper alone does not hold a pin at half of VDD.** With the first inverters as they
  were (W = 1 and 2 um at L = 0.5 um), a divider run at tt with each input held at VDD/2 through
  1 Mohm left every pin at 1.65 V and drew 336 uA, because the inverters' threshold (1.51 V at
  tt, 3.3 V) lies below half of VDD, so the pin read high and the keeper stayed off. Skewing
  the first inverter lifted the threshold to 2.12 V at tt, and the keeper then took the pins to
  0.13 V at every corner. On the way up it takes hold between 0.3 and 2.2 V of VDD.
* **A false solution in a scratch run.** In the same divider-alone run, the keepers of the
  sign bit switching at about 1.3 V of VDD kicked the string through the 150 um switches' gates,
  and the string's top segments settled at -5.9 and +7.9 V, the xhigh_po false branch. The
  benches' guard refuses such a run. The open_inputs bench on the detector did not meet it.

DC sweeps of one trim input on the divider schematic put the input threshold between
0.58 VDD (ss, 3.0 V, -40 C) and 0.76 VDD (ff, 5.5 V, 125 C). The keeper's current, which a
driver must source until the pin passes the threshold, peaks at 39.5 uA (ss, 5.5 V, -40 C).
The open_inputs bench holds TRIM4..TRIM0, DLY and SEL5 at VDD/2 through 1 Mohm and runs the
same detector again with the pins tied low. With the core extracted and the divider, output
stage and timer as schematics (``signoff sim signoff/baotrip.toml open_inputs`` at each
corner):

=========  ===========  ==============  ===============  ==============
corner     pin level    trip shift      added current    supply current
=========  ===========  ==============  ===============  ==============
tt         0.129 V      0.05 uV         0.0003 uA        8.91 uA
slow_cold  0.108 V      0.05 uV         0.0004 uA        6.99 uA
fast_hot   0.179 V      0.00 uV         0.018 uA         17.32 uA
=========  ===========  ==============  ===============  ==============

The supply current here is the mean at the top of the ramp (3.3, 3.25 and 5.5 V).

Card-restored model
-------------------

The model took its temperature terms from block runs without the card's xhigh_po
coefficient, so its trimmed curves showed the drift of the simulator and not the drift that
the design is centred on. The model bench now also runs with every block's xhigh_po bodies
scaled by the card's factor at each temperature (``benches/model.py card``), and the project
row model_card_agreement holds that model to 10 mV of the card-restored transistors at code 0
and -40, 27 and 125 C. The card moves the temperature terms, which the centre code shows,
while the terms of the code come from the same divider runs with or without it, and
model_agreement judges them at codes -16, 0 and +15. A first version ran all three codes, and
took 463 s at fast_hot, against 264 s for the model bench; code 0 alone takes about half.
`make model-report` builds both models and draws both trimmed curves.

A first run at tt (with the divider and output stage as schematics) gave 0.01 to 1.1 mV
at -40 and 27 C before it stopped on a changed schematic, and one at fast_hot on the five
drawn blocks gave 2.54 mV over the three codes. The card run also checks that every
cell holds as many xhigh_po bodies between two nets as its schematic does, and that check
refused it: the output stage's filter had been redrawn as 35 segments in the schematic while
the run's netlist held the old five.

Drawn divider and output stage in the detector
----------------------------------------------

Every detector bench now simulates the divider and the output stage extracted, beside the
stage, the bias cell and the comparator, and only the timer and the level shifters remain
schematics. The card-restored runs scale 199 xhigh_po bodies, 191 of them between two nets,
and each card run checks that every cell holds as many bodies between two nets as its
schematic does; the row-end dummies of the bias cell's layout, which its schematic does not
carry, join both ends to VSS and are not counted.

First runs at one corner (``signoff sim signoff/baotrip.toml BENCH``, five blocks extracted):

* ``trim_range`` at tt: 8.58% down and 9.51% up, smallest step 13.46 mV, centre 2.7017 V,
  against 8.59%, 9.52% and 2.7005 V in run D.
* ``system`` at tt: 2.6967 V on RESETN, against 2.6964 V in run D.
* ``trim`` at fast_hot and 125 C: hysteresis 49.19 mV, and 44.05 mV with the card's
  coefficient restored (review X3), against 44.4 mV in run D. The drawn divider's and output
  stage's wiring took 0.35 mV of it; the bench's card-restored ramp delay is 6.26 us.
* ``model_card`` at fast_hot: 2.54 mV between the card-restored model and transistors.

Corner crossings on the drawn blocks (review X2)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` (three jobs beside other runs, 74 min, 194 CPU-min) with all five analog
blocks extracted meets every row at every crossing but one, the same one as before:

* stage balance 2.6778 to 2.7127 V, comparator response 1.83 to 6.19 us, reset response
  4.71 to 14.17 us (ff, high R and C, -40 C), power-up hold 0.036 to 0.075 V, bias start-up
  at 0.99 to 1.26 V, and the whole detector's trip 2.6742 to 2.7044 V where it was read;
* with SEL5 high, the centre trip 4.2519 to 4.3116 V, the reset response 4.66 to 9.51 us,
  the power-up hold 0.040 to 0.075 V, and reset held at every rest under the rising trip.
* **Miss: ``system`` at ff_rchigh_hot** (ff, high R and C, 125 C, 5.5 V). After the 50 us dip
  to 2.45 V, whose edges take 2 us, VDD came back to 5.4877 V through the 10 ohm source
  resistance (1.2 mA drawn), BELOW stayed at 2.96 V and RESETN low, so the function and
  chatter rows have no figure. The same deck with every node saved stopped on a time step
  too small at 4.0045 ms, at the drain of XMB3P in the divider. With the time step bounded to
  0.1 us, or at trtol = 2, the deck runs through and releases RESETN after the dip. The stop
  belongs to the time grid at the dip's 2 us edges, and the state with 1.2 mA drawn is not
  a solution the guard can see, because the bench saves no node inside the blocks. It stays
  listed in signoff/pending.

Trimmed mismatch on the drawn blocks (review X2)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make trimmed-mismatch`` (40 samples in each mode, tt, three jobs beside other runs,
102 min) with all five analog blocks extracted:

==========  ======  =========  ========  ===============================
mode        temp    mean       sigma     worst sample
==========  ======  =========  ========  ===============================
SEL5 low    27 C    2.7009 V   4.3 mV    4, 2.6918 V (-8.2 mV)
            -40 C   2.7054 V   5.4 mV    27, 2.7171 V (+17.1 mV)
            125 C   2.6786 V   5.4 mV    30, 2.6705 V (-29.5 mV)
SEL5 high   27 C    4.2967 V   8.4 mV    30, 4.2848 V (-15.2 mV)
            -40 C   4.3086 V   9.0 mV    12, 4.3255 V (+25.5 mV)
            125 C   4.2579 V   10.4 mV   30, 4.2372 V (-62.9 mV)
==========  ======  =========  ========  ===============================

Every sample stays within 2.646 to 2.754 V and 4.214 to 4.386 V at both ends of the range,
on codes -3 to +3 in both modes. The 5 V trip at 27 C keeps an rms error of 13.6 mV about
4.30 V at the code that trims 2.70 V, against 42.8 mV at the centre code. The samples' draws
differ from the earlier run's, because the extracted divider and output stage take their own.

False-branch power-up case (review X5)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The review's case (mismatch seed 108, tt, -40 C, code +1, card coefficient restored, a
50 mV step and then the power-up ramp) is now the bench ``branch_case``, whose row
branch_case_trip must read a falling trip within the untrimmed window. On the five-block
netlist it trips at 2.7380 V. ``make branch-grids`` runs it again with the first step moved
by 0 to 23 mV, which shifts each run's time grid: none of the 24 runs left the real branch,
and all read 2.73801 V. The draws of seed 108 now fall on other devices than in the review,
because the extracted divider and output stage take their own, so the case no longer
reproduces the review's run exactly.

CI time after review X1
~~~~~~~~~~~~~~~~~~~~~~~

Review X1 asks for CI within 25 min on 8 cores and 150 min of CPU time. The threshold ramps
already stepped their source to 50 mV in 1 ns, so the crawl below 40 mV that X1 measured at
125 C is gone from them. One falling ramp at tt and code 0 on the extracted core spends its
Newton iterations as below (ngspice's own counts, runs cut at each phase's end):

=====================================  =======  =======
phase                                  27 C     125 C
=====================================  =======  =======
power-up to 3.3 V, to 0.2 ms           3,442    2,859
of which the first 10 us               161      523
hold at 3.3 V, to 0.5 ms               607      606
ramp, trip and decision, to 1.4 ms     3,138    3,057
whole run                              7,187    6,522
=====================================  =======  =======

The power-up and its hold take more than half of every ramp, and most of the power-up goes
to the bias cell starting between 1.0 and 1.7 V and to the rising trip, which no faster
power-up avoids (a 20 us power-up took 7,041 iterations).

We kept one change. A falling ramp now stops at the first point after ``ramping`` (the start
of the 1 V/ms ramp) at which BELOW is above the level ``decided`` of ramp.inc, halfway between
half of ``top`` and ``low``, since nothing after the trip is read. Run two at a time, the
CPU time of ``testmode`` at the three corners fell from 327 to 283 s, of ``untrimmed_5v`` from
69 to 55 s and of ``response_delay`` from 212 to 149 s, and those benches and three mismatch
samples each of ``untrimmed``, ``untrimmed_5v`` and ``testmode`` read every figure as before to
the last digit printed. The stop can add a time point at ``ramping`` where the run without it
had none, which moves a trip by up to 14 uV: in the full run below, 9 of the 655 figures that
the runs at c366c6c also printed moved, the largest being ``model`` at tt (error_mv 1.35955
against 1.3457, from detector trips up to 14 uV apart), ``drift_card`` at tt (10.2835 against
10.2875 ppm/C) and ``testmode_5v`` (by 1e-7 %).

Two other starts were tried and not kept:

* **Ramps from the operating point at their plateau.** Each ramp started from the operating
  point at the higher of VDD and top, found by gmin stepping, held it for 20 us and then
  fell, with the same stop. A run then cost 40 to 66% less (``model_5v`` at fast_hot 343
  against 118 s, ``testmode`` at the corners 327 against 166 s) and the trips moved by at
  most 10 uV. But gmin stepping put the divider's top segments on the xhigh_po false branch
  in 2 of about 100 starts: ``untrimmed_5v`` sample 3 at tt (NT4 at 16.1 V and NT3 at 8.4 V
  on a 5.0 V supply) and ``stage`` at tt and 27 C (NT4 at -3.2 V and NT3 at -6.4 V on
  3.3 V). The guard sees only the saved nodes, so neither run was refused, and BELOW never
  rose. Source stepping alone (``gminsteps=0``) did not converge on the first case. The
  response step run from the operating point at the supply also read the response up to
  0.28 us away from the run with a power-up (``response_delay`` at fast_hot, 5.61 against
  5.89 us).
* **Power-up decks from the operating point at 50 mV** in place of the 1 ns step. This saved
  no measurable time (``system`` 114 against 117 s over the corners), and ``system`` at tt
  read 0.22 mV lower (2.69643 against 2.69621 V), so the step stays.

A start from the plateau would need every node of the initial solution checked, with a
power-up as the fallback, before it could be used in CI.

The models configuration with the stop (``signoff run`` at the commit that adds it, alone on
8 cores) took 31 min 5 s with 230 min of CPU time. The spec stage passed all 65 items in
28.6 min. It ended SIGNOFF FAIL on one fault: the patch of
tests/faults/divider_sign_bit_buffered.patch no longer applies to spice/baotrip_divider.spice
at c366c6c, whose input keepers moved the lines it changes (the divider's faults are now
planted in its layout). The bench runs summed to 227 min
against 236 min in run D, and the stop saves little under full load (``testmode`` 1709
against 1725 s). CI therefore still misses review X1's 25 min and 150 min. The ten longest
runs were ``trim_range_5v`` (630 s), ``trim_range`` (512 s), ``testmode_key`` at slow_cold,
tt and fast_hot (418, 408 and 388 s), ``model_5v`` at fast_hot, slow_cold and tt (361, 348 and
330 s), ``drift`` at fast_hot (264 s) and ``model`` at fast_hot (263 s).

Run E, all five analog blocks extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone run of ``bash .ci/run`` at a352e18 (run E) is the first with the divider and
the output stage extracted in every detector bench. The five block configurations ended
SIGNOFF PASS (divider_range 8.56%, divider_range_5v 10.23%, output_response 3.06 to 5.28 us,
and the stage, bias cell and comparator rows as before). The models configuration met 65 of
its 70 items, and every row that was measured is met, but it ended SIGNOFF FAIL:

* ``system`` at fast_hot reached the false branch (v(xdut.b) at 251 V, refused by the
  guard), so function_corners and no_chatter have no figure there.
* ``model`` at tt stopped on a time step too small in the detector run at -40 C and code
  +15, and ``model_5v`` at fast_hot in the same run with SEL5 high.
* ``untrimmed_5v`` sample 16 reached the false branch (v(xdut.b) at 270 V).
* The divider's lower-leg fault stopped the model's front-end run at tt (BELOW never rose)
  instead of moving model_centre_trip out of its window, so the fault was not caught. The
  other five faults were caught. The planted segment (97.42 um, and 58.735 um in a second
  try) was longer than every other segment of its row, and the divider script then drew the
  row so that the string came apart: the model's divider run read k = 0.99996. The fault now
  draws the six pieces of XRLF at 13.74 um for 18.74 um, which the row holds as drawn, and
  ``model_centre`` at tt then reads 2.9217 V with k = 0.4065, out of the 2.538 to 2.862 V
  window. A drawn segment longer than the row's dummies is a trap of the divider script.

The four runs stand in signoff/pending under review X5. The clean-clone run F at 1f70126, with them and the then-uncaught fault listed, ended with exit status 0 and SIGNOFF OPEN (the same 65 of 70 items, 57 min 26 s, 407 min of CPU); the lower-leg fault was redrawn after it and checked at tt only. The deck of ``system`` at fast_hot,
rerun alone from run E's folder, stopped on a time step too small at 4.003 ms, at the drain
of XMG4P (the sign bit's first inverter, which drives the 150 um switches' gates) in the
extracted divider, 3 us after the supply's 2 us edge back from the dip; run E's own run of
the same deck went on to the false branch there. The same deck with PWL points every 0.25 us
along the supply's edges still reached the false branch (v(xdut.b) at 244.9 V), but with its
longest step bounded to 0.25 us over the whole run it ran through and released RESETN after
the dip (18,326 points against about 5,700). A bounded step after the supply's fast edges,
not only along them, is where review X5's repair starts. Run E took 57 min 53 s on 8 cores with
426 min of CPU time, against 32 min 24 s and 239 min in run D. Every detector bench ran about
1.8 times longer than in run D (``testmode`` 3172 against 1725 s, ``trim`` 1824 against
1035 s, ``trim_5v`` 1688 against 1029 s), so the five-block netlist itself costs that much:
the divider's and output stage's 98 xhigh_po bodies (39 in their schematics of run D, before
the long resistors were folded into segments) and 2.3 pF of their extracted wiring. The
new benches added 13 min (``model_card`` 574 s, ``open_inputs`` 211 s, ``branch_case`` 26 s
and the divider and output configurations). The ten longest bench runs:

================  =======  =====================
bench             runs     longest run
================  =======  =====================
trim_range_5v     1        1176 s, tt
trim_range        1        940 s, tt
testmode_key      3        764 s, fast_hot
model_5v          3        531 s, tt
drift             3        467 s, fast_hot
model             3        458 s, fast_hot
drift_card        3        451 s, fast_hot
vccd_late         3        422 s, fast_hot
testmode_5v       3        348 s, slow_cold
trim              9        239 s, tt at -40 C
================  =======  =====================

The benches' times come from their run folders' file times, the whole run's from
/usr/bin/time. Other figures of run E on the five drawn blocks: trimmed falling trip
2.6785 to 2.7079 V, card-restored 2.6943 to 2.7049 V, hysteresis 49.19 to 63.40 mV,
card-restored 44.05 to 65.44 mV (review X3), trim range 8.58% and 9.51%, supply current
8.90 uA, reset response 6.01 to 8.99 us, whole-detector trip 2.6967 V at tt, model
agreement with the card restored 1.27 to 1.52 mV, the false-branch case 2.7380 V, and with
SEL5 high the trimmed trip 4.2519 to 4.3116 V, hysteresis 82.6 to 112.9 mV and supply
current 10.37 uA. TM with VCCD absent rose to 0.225 V at slow_cold (0.144 V in run D,
limit 0.33 V).

Simulated drift on the drawn blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stretch row trimmed_drift (60 ppm/C) is missed with all five analog blocks extracted.
``drift`` at slow_cold (``signoff sim`` at 6741da1, timer schematic) trimmed to code 0 and
read 62.28 ppm/C, a box of 27.78 mV from 2.7080 V at -25 C to 2.6802 V at 125 C (2.7079 V at
-40 C), against 59.0 ppm/C in run D with the divider and the output stage as schematics,
where the trip read 2.7074 V at -40 C and 2.6811 V at 125 C. The drawn blocks lower the
125 C trip by 0.9 mV and raise the -40 C trip by 0.5 mV, more than run D's 1.0 ppm/C (0.45 mV of
box) to spare. At tt and fast_hot the same bench read 59.15 and 57.75 ppm/C (56.3 and
55.5 ppm/C in run D), within the row. Nothing was changed: a stretch row gates nothing, and K is
set for the card-restored drift, which the design is centred on (section "Resistor
temperature coefficient"); with the card's coefficient restored the drawn blocks read
10.47 to 13.78 ppm/C (clean-clone run H at b664437, ``bash .ci/run``, which also read 62.28 ppm/C
simulated at slow_cold).

Trim reading of a low part
~~~~~~~~~~~~~~~~~~~~~~~~~~

The datasheet's trim procedure read the code-0 trip on one test-mode swing from 3.3 down to
2.95 V, which sees a part only if its code-0 falling trip lies above 2.95 / 1.125 = 2.622 V,
2.9% below 2.70 V, while the specification allows 6% at 3 sigma before trim and the
untrimmed spread reaches -102 mV at 3 sigma (run D). On such a part TRIP never rises and the
tester has no reading, although the trim range holds it. With SEL5 high the 4.60 V swing end
reads down to 4.089 V, 4.9% low. The procedure now swings a second time at code +8 (one bit
from code 0) when TRIP has not risen, and divides by 1.125 r(+8), which reads code-0 trips
down to 2.500 V (7.4% low) and 3.854 V (10.4% low). No circuit changed.

Run time-outs on a slower machine
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone run of ``bash .ci/run`` at 0fc9c3d, with the same circuits and benches as
run E, took 1 h 55 min 52 s and 836 min of CPU time on a machine that ran each deck about
twice as long (``drift`` at slow_cold 894 s, ``trim_range`` 1640 s). It ended SIGNOFF FAIL:
``trim_range_5v`` at tt had not finished after its 30 min time-out, so the rows
sel5_trim_steps_positive, sel5_trim_range_down and sel5_trim_range_up had no value, and
``model_5v`` at slow_cold passed its 20 min. The trimmed trip (2.6785 to 2.7079 V), the
hysteresis (49.19 to 63.40 mV) and the untrimmed spread (0.0836 V) read as in run E, and the
items of signoff/pending failed as listed there. The longest runs stood within a factor
of 1.3 of their time-outs (``testmode_key`` at fast_hot 1479 s of 30 min, ``drift`` at
fast_hot 1018 s of 20 min), so the models configuration now sets patience = 2, which
doubles every run's time-out and changes no figure; review X1 is where the runs get shorter.

CI time on a slower machine
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run H took 1 h 50 min 51 s and 788 min of CPU time, and on a machine of the same kind CI
passed its two hours before it ended. Review X1 asks for 25 min and 150 min of CPU.

**Where the time goes.** One untrimmed mismatch sample at tt and 27 C (sample 1, five blocks
extracted, ``signoff sim`` deck rerun alone with ngspice's counters) spent 38.2 s of its
54.7 s transient in loading the matrix. With the xhigh_po body made linear in a copy of the
kit's resistor models (a measurement only, used by no bench) the load fell to 6.9 s: the 199
xhigh_po bodies of the five drawn blocks, each a behavioural resistor, take about four fifths
of every run. Newton iterations by phase of that run (5,709 in all): 532 to 50 us, 1,894 from
50 to 100 us, where VDD passes 0.86 to 1.67 V and the bias cell starts, 149 to 150 us, 847 to
200 us through the rising trip, 619 on the 0.3 ms hold, 1,065 on the ramp, set by the 1 us
step limit, and 603 through the trip. A faster start does not help: the 50 mV step raised to
1.2, 2.0 and 3.3 V gave 5,790, 5,587 and 4,827 iterations against 5,663.

**Kept.**

* The threshold ramps (ramp.inc, the decks' falling ramp, the ramps of bench.py and model.py)
  hold the plateau 0.1 ms after the power-up instead of 0.3 ms, and their longest step is
  2 us instead of 1 us. On the same sample the falling trip moved by +0.4 uV at 27 C
  (4,594 iterations against 5,663), +0.7 uV at 125 C (4,098 against 5,251) and -4.3 uV at
  -40 C (5,252 against 6,430). A 4 us step moved it by 2.4 uV and a 10 us step by 3.9 mV, so
  2 us was kept. ``trim`` at tt moved vfall by at most 10 uV, vrise by at most 30 uV, the
  hysteresis by at most 0.06 mV (card-restored, 125 C) and the ramp delay by 0.03 us;
  ``drift`` at tt read 59.1806 against 59.1548 ppm/C; ``testmode`` at tt took 340 against
  475 s.
* A sweep (bench.py) powers up once and then runs one falling ramp for each of several codes
  or modes, setting TRIM and TM on the plateau 50 us before each ramp, as a tester does, and
  coming back to the plateau at 10 V/ms between ramps. Each ramp still falls at 1 V/ms from
  300 mV or more above its expected trip, and the run stops once BELOW has risen on the last
  one. ``trim_range``, ``trim_range_5v``, ``testmode``, ``testmode_5v`` and the detector runs
  of the model benches (three codes at each temperature) run as sweeps. A further ramp costs
  about 2,700 to 3,100 iterations against about 4,600 for a run of its own: in a profile of a
  two-ramp ``testmode`` sample, about 1,000 to 1,400 through the trip, 900 through the rising
  trip on the way back, 450 for the pins' change and 650 on the ramps. At tt the 32 trips of
  ``trim_range`` lie within 16 uV of the runs of their own at b664437 (down 8.57954 against
  8.57953%, up 9.51156 against 9.51097%, largest step 18.6491 against 18.6229 mV, smallest
  13.4592 against 13.4624 mV) and the bench took 1,064 against 2,648 s, both beside other
  runs. ``testmode`` at tt read within 5.5e-4 % of its former ratio errors and took 238 s,
  and its samples within 4.4e-4 % in 92 against 154 s. ``testmode_5v`` at tt read within
  6e-6 % in 501 against 838 s. ``trim_range_5v`` at tt read 10.2677% down, 12.1266% up
  and a smallest step of 24.9041 mV, against 10.268, 12.127 and 24.904 in run H, in
  1,871 s. ``model`` at tt read transistor trips within 40 uV of runs of their own and an
  agreement of 1.5396 mV; at b664437 the same bench at tt stopped on a time step too small
  at -40 C and code +15, as in run E.

Three of the four runs of run E that gave no value now run through (``signoff sim`` at
356249f, one bench and corner at a time): ``model`` reads 1.5396, 1.8412 and 1.6957 mV at
tt, slow_cold and fast_hot, ``model_5v`` 1.6438, 1.4390 and 2.2989 mV, and ``untrimmed_5v``
measures all 40 samples at tt (sample 16 at 4.2760 V) with a three-sigma spread of 0.1290 V.
Their rows leave signoff/pending. The fourth, ``system`` at fast_hot, has the same deck and
grid as before and stays listed. ``testmode`` and ``testmode_5v`` at slow_cold and fast_hot
met their rows (-0.335 to 0.087% and -0.085 to 0.112%).

**Run I.** The clean-clone run of ``bash .ci/run`` at 8d6632c (run I) ended with exit
status 0: the five block configurations SIGNOFF PASS, the models configuration SIGNOFF OPEN
with 68 of 70 spec items (function_corners and no_chatter, ``system`` at fast_hot on the
false branch at 251.2 V, as listed) and 6 of 6 faults caught. It took 2 h 0 min 36 s and
865 min of CPU time (user 51,885 s), against 1 h 50 min 51 s and 788 min for run H. The
machine was slower again: ``testmode_key``, whose deck did not change, took 1,853 s at
fast_hot against 1,479 s at 0fc9c3d, and ``vccd_late`` 1,048 s. Against that bench,
``drift`` took 861 against 894 s at slow_cold and ``trim_range`` 1,122 against 1,640 s, so
the changes cut about a fifth of the ramps' time and two fifths of the sweeps', but the run
still does not meet review X1 and passed two hours on this machine. Its longest benches were
``testmode_key`` (4,894 s over three runs), ``testmode`` (4,503 s over 43), ``trim_5v``
(3,742 s), ``trim`` (3,503 s), ``untrimmed_5v`` (3,258 s over 43) and ``model_5v``
(3,255 s); ``model_card`` started last and ended 1 h 48 min into the run, and the faults
took 574 s after it. Figures of run I, five blocks extracted: trim range 8.57954% and
9.51156% (5 V: 10.2677% and 12.1266%), model agreement 1.540 to 1.841 mV (5 V: 1.439 to
2.299 mV, card: 1.266 to 1.508 mV), untrimmed spread 0.0836 V (5 V: 0.1290 V), trimmed
trip 2.6785 to 2.7079 V (card 2.6943 to 2.7049 V), hysteresis 49.14 to 63.37 mV (card
44.03 to 65.40 mV), trimmed drift 57.70 to 62.12 ppm/C (stretch row missed at slow_cold;
card 10.53 to 13.75 ppm/C).

What is left for review X1, largest first: the xhigh_po bodies themselves (fewer, longer
segments in the stage's and divider's layouts would cut every run), the test-mode samples
(the normal trip could be read on the same ramp after the test trip clears, as
``testmode_key`` does), and the order of the runs: signoff starts the locked file's rows
first, so the long project benches (``testmode_key``, ``model_card``, ``vccd_absent``) form
the tail.

**Tried and not kept.**

* KLU in place of the default solver gave the same trips to 1 nV and 7 to 13% less time on
  runs of their own, but with the sweep's behavioural pin sources the power-up alone took
  8,678 iterations against 3,338 with the default solver.
* A 2 us step in ``vccd_late`` (with the VCCD ramp held to 0.5 us steps by its own PWL
  points) cut the deck's CPU time by 30%, but tm_max_v read 35.7 mV against 8.3 mV: the
  peak of a glitch read on a coarser grid. The deck keeps its 0.5 us step.
* The same in ``testmode_key`` saved only 6% at tt (1,298 against 1,386 s), since its 1 fC
  charge tolerance sets the steps, and moved pulse_us from 3.43097 to 3.48574 us. The bench
  keeps its 0.5 us step.

Missed limits
-------------

Run E, the first clean-clone run with all five analog blocks extracted, missed no locked or
project row that it measured, but four runs gave no value (section "Run E, all five analog
blocks extracted"), and CI's time misses review X1 by far. Three of those runs now read and
meet their rows; ``system`` at fast_hot is left (section "CI time on a slower machine"). No locked or project row is
missed in run D. The stretch row trimmed_drift read 60.31 ppm/C at slow_cold in run D1 and
59.0 ppm/C in run D, after one attempt (section "5 V threshold", first clean-clone run), and
62.28 ppm/C at slow_cold with the five drawn blocks (section "Simulated drift on the drawn
blocks"). signoff/pending keeps the parts of review P3 that are not built: the hysteresis
shares' dependence on gate drive and the 5 V test trip at code +15.
