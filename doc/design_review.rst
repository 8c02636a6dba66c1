Design review
=============

The plan was reviewed before design work by readers who had only the specification and
the plan. Each finding below was worked as a concrete failing case and the plan was changed.
A second review added the cases S1 to S3, a review of the first cut V1 to V4, and a review
of the drawn core, the model and the controller W1 to W3. The review of the added modes gave
P1 for the power-on delay, and P2 to P5 for the 5 V threshold, and the review of the landed
design X1 to X7. The last column names the
run that covers each case now; run D is the clean-clone run at commit 6056f26, run E the one at
a352e18 with all five analog blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A PMOS second stage can never turn off, because its gate cannot rise above the tail
       node, so BELOW stays high and RESETN never releases at 3.3 or 5.5 V.
     - high
     - NMOS common-source second stage with a PMOS current-source load, a weak always-on
       PMOS leaker on BELOW, and reset held while BIASOK is low.
     - ``system`` (function_corners at tt, slow_cold and fast_hot), ``supply`` (needs reset
       released), ``powerup``. Run in CI now.
   * - R2
     - Speed budgeted from a step: on the 34 uV/us ramp a comparator that recovers in 8 us
       from a step lags about 28 us and pushes the hysteresis to about 100 mV.
     - high
     - Comparator specified by its ramp delay, clamped first-stage swing, tail near 2 uA.
     - ``trim`` prints ``ramp_delay_us`` (balance of the stage to BELOW, offset included) and
       the hysteresis at every corner and temperature. Run in CI now.
   * - R3
     - Hysteresis set to 2% (54 mV) plus spread reaches 74 mV, above the 70 mV limit.
     - medium
     - Divider hysteresis set below 2% and trimmed against the measured total.
     - ``trim`` hysteresis at -40, 27 and 125 C on every corner. Run in CI now.
   * - R4
     - A fixed test tap ignores the Rth term and moves with the trim code, which puts the
       test-mode ratio 1.1 to 1.4% off at fast_hot.
     - high
     - TAP2 splits every VSS-end segment at one ratio, designed with the Rth term (k1/k2 = 1.1304).
     - ``testmode`` at codes -8, 0 and +7 on every corner. Run in CI now.
   * - R5
     - The test trip sits 37.5 mV above a 3.0 V tester floor and can be missed.
     - medium
     - R2 and R4 fixes keep it above 3.0 V at 27 C; the datasheet screen goes to 2.95 V.
     - ``testmode`` prints ``vtrip`` at every corner, and ``testmode_key`` reads the test
       trip at 3.029 to 3.036 V at code 0. The datasheet's screen swings to 2.95 V.
   * - R6
     - With VCCD absent or late, the up-shifter and the controller power up in any state and
       can select TAP2.
     - high
     - VDD-domain VCCD-present detector that forces TM to 0 and clears the controller.
     - ``vccd_absent`` (VCCD at 0 V while VDD ramps, the controller's output tied to VCCD):
       TM at most 0.142 V and the trip unmoved, rows ``vccd_absent_tm`` and
       ``vccd_absent_trip``. ``vccd_late`` (VCCD 1 ms after VDD, the controller in
       transistors): TM at most 0.015 V, TRIP low and the trip unmoved, rows
       ``vccd_late_tm``, ``vccd_late_trip_pin`` and ``vccd_late_trip_shift``. Run in CI
       now.
   * - R7
     - The open-drain NMOS sized at slow_cold is short of current at hot corners, where its
       mobility is lowest with 1.5 V on its gate.
     - high
     - Sized at the weakest hot corner with 20% margin (see S1).
     - ``powerup`` (powerup_hold) at every corner. Run in CI now.
   * - R8
     - Trim steps grow towards high codes, and switch resistance distorts the code -1 to 0 step.
     - medium
     - Centre step 0.58% of k, each segment sized so that its own switch moves exactly its
       share, switch widths scaled with the bit weight.
     - ``trim_range`` prints ``max_step_mv`` over all 32 codes. Run in CI now.
   * - R9
     - Two trimmed-trip budget lines were short (VBE curvature and half a step at -8%).
     - low
     - Budget lines widened, reserve 9 mV.
     - ``trim`` (trimmed_threshold) at -40, 27 and 125 C on every corner. Run in CI now.
   * - R10
     - Mismatch proportional to temperature survives the 27 C trim, about 18 mV at 3 sigma.
     - medium
     - Stage resistors at least 40 um2 and at least 1 um wide (R2 is 103 um2, W = 1.41 um).
     - ``make trimmed-mismatch``, 40 samples trimmed at 27 C and measured at -40 and 125 C on
       the extracted core, recorded in the design notes (worst sample 22.3 mV from 2.70 V).
   * - R11
     - The noise estimate can read low or nan from fully-on switches or silent resistors.
     - low
     - Noise from the stage and comparator on a kit-resistor divider, after a resistor check.
     - ``noise`` bench in CI (stretch row trip_noise, an estimate from .noise). It shows that
       a bare xhigh_po segment gives 0.08 of its thermal noise, puts the noise back with a
       resistor and an equal negative transconductance beside every xhigh_po instance, shows
       that a fully-on divider switch gives negative noise, and so feeds the stage from an
       xhigh_po divider of the same k and Rth without switches.
   * - S1
     - Slow process at 125 C has the same low mobility as fast_hot and a higher threshold, so
       an open-drain NMOS sized at fast_hot can leave RESETN above 0.3 V at VDD = 1.5 V.
     - high
     - The open-drain NMOS is sized at ss, 125 C, VDD = 1.5 V with 20% margin.
     - Project row ``powerup_hold_slow_hot`` (slow_cold corner at 125 C). Run in CI now.
   * - S2
     - In test mode a trip clears TM through the detector's reset, so TRIP is only a pulse as
       long as the deglitch delay and a tester reading its level sees a dead part.
     - medium
     - The deglitched reset is exported as RST from ``baotrip_output`` and ``baotrip_analog``.
       A minimum TRIP pulse at every corner and edge capture in the datasheet come with the
       controller.
     - ``testmode_key`` on the top cell clocks the key in, swings VDD from 3.3 V and prints
       the TRIP pulse at every corner (row ``testmode_trip_pulse``, at least 2 us, 2.46 us
       at fast_hot). The datasheet's screen captures the edge and states the minimum. Run in
       CI now.
   * - S3
     - A key whose first bit equals the shift register's reset value opens test mode after
       15 bits.
     - medium
     - The key's first bit must be the opposite of the register's reset value, and the bench
       sends the last 15 bits only after reset.
     - The key is B36D, whose first bit is 1 against a register that resets to 0. The
       ``logic`` bench (logic_bench) sends the last 15 bits after reset in case
       ``testctl_short_key``, and the planted fault that resets the register to ones is
       caught there. Run in CI now.

Review of the first cut
-----------------------

The landed first cut was read as netlists and waveforms, and four more cases were found.
They were fixed while the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - The test-mode ratio was judged only without mismatch, but the resistance between TAP1
       and TAP2 has its own mismatch, which moves the ratio by about 0.1% per sigma.
     - medium
     - The ``testmode`` bench also runs over 40 fixed-seed mismatch samples at tt, every
       sample within 1%. The samples run the centre code, and codes -8 and +7 are judged at
       the three corners.
     - ``testmode_trip_samples`` in CI.
   * - V2
     - Both bias resistors were W = 1 um, which is no kit width of xhigh_po, so the drawn cell
       would break the kit's rules or simulate another device.
     - medium
     - W = 0.69 um at the same resistance, re-simulated, then drawn as twelve segments of one
       width.
     - LVS and ``bias_startup`` on the drawn bias cell (signoff/baotrip_bias.toml) in CI.
   * - V3
     - The hysteresis at fast_hot and 125 C had the smallest margin of any locked row (45.8 mV
       against 40 mV on the schematic), and extraction loads the comparator's first stage.
     - low
     - Read again with the extracted core. The figure and what moved it are in the design
       notes.
     - ``hysteresis`` (``trim`` bench) at fast_hot and 125 C on the extracted core, in CI.
   * - V4
     - One mismatch sample of the ``testmode`` bench jumped to a false solution at its trip,
       with TAP above VDD, so the row had no value.
     - medium
     - See the design notes on the mismatch sample's false solution. The guard that refuses
       such a run is kept.
     - ``testmode_trip_samples`` gives a value for all 40 samples, in CI.
   * - W1
     - With ff devices, high R and C and -40 C, a VDD step from 5.5 V to 50 mV below the trip
       starved the comparator. VBP followed the step only in part, so the tail carried almost
       nothing until the bias recovered, and RESETN fell only after about 30 us.
     - high
     - A 2.1 pF MIM capacitor from VBP to VDD in the bias cell, twice the gate load on VBP,
       so VBP follows the step. The crossing now resets in 13.6 us. It adds 29.7 um to
       the bias cell's width.
     - ``reset_response_ff_cold_rchigh`` (``response_rchigh`` bench, fast_hot devices with R
       and C moved to high, -40 C) and ``bias_startup``, ``bias_startup_fast`` in CI.
   * - W2
     - The hysteresis sat low in its window, 45.0 to 57.5 mV on the extracted core, so its
       margin at fast_hot and 125 C was 5 mV while 12.5 mV went unused at the top.
     - low
     - The divider's hysteresis step raised from 1.49% to 1.66% of k, so the range on the
       extracted core sits near 55 mV on both the simulated and the card-restored runs.
     - ``hysteresis`` and ``hysteresis_card`` (both from the ``trim`` bench) at every corner
       and -40, 27 and 125 C, in CI.
   * - W3
     - The trip's temperature slope was tuned against an xhigh_po body that does not drift in
       ngspice, while the kit's model card gives it -0.247%/K. With the card's coefficient
       restored the trimmed trip at tt read 2.6807, 2.7000 and 2.7233 V at -40, 27 and 125 C.
     - high
     - The ``trim`` bench also measures with every xhigh_po body length scaled by the card's
       factor at the run's temperature. K was lowered from 10.5 to 10.0 through Rth, by
       scaling the divider's string to 0.85 of its total with k kept at the 2.70 V trip, so
       the card-restored drift is smallest. The simulated drift grows to about 56 to 60 ppm/C, and the
       datasheet gives both.
     - ``trimmed_threshold_card`` (``trim`` bench) at every corner and -40, 27 and 125 C, and
       ``trimmed_drift_card`` (``drift_card`` bench, stretch), in CI.
   * - P1
     - A timer whose threshold is a device's, or a fraction of VDD, cannot fit 0.5 to 2.0 ms:
       the bias unit current spans 0.69 to 1.69 times typical over the corners, the MIM
       capacitance 11% each way and an NMOS threshold -131 to +90 mV, so C V_th / I spans 0.44
       to 1.82 times nominal.
     - high
     - The threshold is the drop of one VBP unit current in a res_high_po R_T, and a stack of
       sixteen units (about a nineteenth of the current) charges C_T, so t = M R_T C_T and the
       bias current cancels. C_T is 20 pF of stacked MIM. In run C the delay spans 0.77 to
       1.33 ms over the corners and -40 to 125 C while the unit current in R_T spans 86 to
       165 nA, and the model agrees within -0.64 to +3.05%.
     - ``delay_time`` (``delay`` bench) at every corner and -40, 27 and 125 C, and
       ``delay_model_agreement``, whose model takes V_R, the charging slope, R_T and C_T from
       block runs of the timer at the same corner, in CI.
   * - P2
     - The 5 V test trip is low: TAP2's ratio of 1.1304 makes up for the fall of Rth when test
       mode selects TAP2 at k = 0.4452, but at k = 0.2800 Rth falls further, so the 5 V test
       trip would be 0.7% low at 27 C and 1.1% low at 125 C.
     - high
     - XR5S, a 7.2 kohm segment in the test path, is in series with TAP2 with SEL5 high and
       shorted by XM5S with SEL5 low, so test mode lowers the stage's source resistance by the
       same amount in both modes. In run D the 5 V test ratio error is -0.07 to +0.12%
       over the corners and codes.
     - ``sel5_testmode_trip`` (``testmode_5v`` bench) at every corner, codes -8, -1, 0 and
       +7, in CI.
   * - P3
     - Switches sized for 2.7 V get twice the gate drive at 4.3 V: the NMOS switches above
       TAP2 go from 1.7 to 3.3 V of drive, the code -1 to 0 step shrinks or reverses, and the
       test ratio moves a further 0.5 to 0.8%.
     - medium
     - Every code share is either a segment on a switch under 2% of its resistance or the
       difference of a segment pair shorted in opposite sense by two equal switches, so it
       does not move with the drive. The hysteresis shares are still single segments on
       small switches, kept small for GH's kick; XRH5 takes their extra step back out with
       SEL5 high, and the drive dependence of the hysteresis shares stays open in
       signoff/pending. Code +15's 5 V test trip (about 5.42 V) lies within 80 mV of the top
       of the supply range, so no test swing reads it and it is not run; that part stays
       open in signoff/pending too.
     - ``trim_steps_positive`` and ``sel5_trim_steps_positive`` (``trim_range`` and
       ``trim_range_5v`` benches, 32 codes at tt), smallest steps 13.4 and 24.9 mV in
       run D; ``sel5_testmode_trip`` at codes -8, -1, 0 and +7 at every corner; the 5 V
       hysteresis rows. In CI.
   * - P4
     - The 5 V rows alone allow a rising trip above 4.5 V: a part at 4.386 V with 130 mV of
       hysteresis releases only at 4.516 V, above a 5 V rail's 4.5 V floor.
     - low
     - A row holds the rising trip after trim at or below 4.47 V. In run D it is at most
       4.4240 V, at slow_cold and -40 C.
     - ``sel5_rising_trip`` (``trim_5v`` bench) at every corner and -40, 27 and 125 C, in CI.
   * - P5
     - Rth moves with the trim code in 5 V mode by 0.60 of the change in k, against 0.16 at
       2.70 V, so a part trimmed far from code 0 has its temperature slope tilted.
     - low
     - A 5 V trimmed mismatch run of 40 samples, trimmed at 27 C with SEL5 high and measured
       at -40 and 125 C, recorded in the design notes: every sample stays within 4.214 to
       4.386 V (4.2446 to 4.3387 V, schematic divider and output, extracted core).
     - ``make trimmed-mismatch`` (``mismatch_5v``), outside CI.
   * - X1
     - CI spends most of its time below 40 mV of VDD at 125 C, and its serial tail is
       vccd_absent at fast_hot; run D took 32 min 24 s and 239 min of CPU.
     - high
     - Not met. A falling ramp now stops once BELOW has decided (13 to 20% less per ramp);
       starts from an operating point were tried and dropped because gmin stepping reached
       the false branch. Run E, with all five analog blocks extracted, took 57 min 53 s and
       426 min of CPU. The ramps now hold 0.1 ms and step at most 2 us, and five benches
       sweep several ramps after one power-up; run I took 2 h 0 min 36 s and 865 min on a
       machine that ran an unchanged bench 25% longer than run G's. Listed in
       signoff/pending.
     - CI's wall and CPU time in the design notes (sections "CI time after review X1",
       "Run E, all five analog blocks extracted" and "CI time on a slower machine").
   * - X2
     - The crossings and the trimmed mismatch run predated the present divider and bias cell.
     - medium
     - Both were run with all five analog blocks extracted. Every crossing meets its rows
       but ``system`` at ff, high R and C, 125 C and 5.5 V, where the run after the 50 us dip
       has no figure (listed in signoff/pending). Every trimmed mismatch sample stays within
       2% in both modes (2.6705 to 2.7171 V and 4.2372 to 4.3255 V).
     - ``make crossings`` and ``make trimmed-mismatch``, outside CI, recorded in the design
       notes.
   * - X3
     - The card-restored hysteresis kept 4.8 mV above its 40 mV floor at fast_hot and 125 C.
     - low
     - Read again on the drawn blocks: 44.05 mV in a ``trim`` run at fast_hot and 125 C,
       0.35 mV below run D's, moved by the drawn divider's and output stage's wiring.
       Run E reads 44.05 mV there.
     - ``hysteresis_card`` (``trim`` bench) at every corner and temperature, in CI.
   * - X4
     - The model and its curves ignored the card coefficient that the design is centred on.
     - medium
     - The model is also built from card-restored block runs; the project row
       model_card_agreement holds it to 10 mV of the card-restored transistors, and `make
       model-report` draws both trimmed curves. Run E: 1.27 to 1.52 mV at code 0.
     - ``model_card_agreement`` (``model_card`` bench) at every corner, in CI.
   * - X5
     - A power-up could put the stage's xhigh_po segments on the kit model's
       negative-resistance branch, and the benches' guard then turns CI red.
     - medium
     - The review's case is the bench ``branch_case``, which must read a trip (2.7380 V on
       the five-block netlist). Over 24 shifted time grids (``make branch-grids``) none left
       the real branch. Run E still met the branch in two runs and a time-step stop in two
       others on the five-block netlist. With the shorter hold, the 2 us step and the sweeps
       three of them run through; ``system`` at fast_hot still meets the branch, so Newton
       is not yet kept on the real branch in every bench (signoff/pending).
     - ``branch_case_trip`` in CI; ``make branch-grids`` outside CI.
   * - X6
     - The 5 V supply budget lost most of its margin with the re-centring.
     - low
     - None needed: the 5 V supply row judges it, 10.37 uA against 12 uA in run E.
     - ``sel5_supply_current`` (``supply_5v``), in CI.
   * - X7
     - An undriven trim input drew a third of a milliampere.
     - medium
     - Every static VDD-domain input (TRIM4..TRIM0, DLY, SEL5) has a keeper and a first
       inverter skewed above VDD/2, so an undriven pin reads low and draws nothing; the
       datasheet gives the input levels and the undriven behaviour. Run E: pins held at
       0.108 to 0.179 V, the trip moved by at most 0.05 uV and 0.018 uA added.
     - ``open_inputs_trip``, ``open_inputs_current`` and ``open_inputs_level``
       (``open_inputs`` bench) at every corner, in CI, and the fault with TRIM2's keeper left
       out of the layout.
