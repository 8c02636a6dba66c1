.subckt baotrip_divider VDD VSS TAP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HYST TM SEL5

* Each code bit and HYST move one share of resistance from one end of the string to the other,
* so the string total is the same for every code and hysteresis state. A large share is a
* segment shorted by a switch of under 2% of its resistance. A small one is the difference of
* a segment pair shorted in opposite sense by two equal switches, whose resistance cancels. So
* no code share moves with the gate drive, which nearly doubles between the 2.70 V and 4.30 V
* trips. The hysteresis shares are single segments on small switches, kept small for GH's kick,
* so the hysteresis step does move with the drive. With SEL5 high XRH5 takes the extra step
* back out, leaving about 1.6% of the trip with SEL5 low and 2.1% with SEL5 high.
* The xhigh_po body model turns negative near 7 V per um of length, and ngspice can get
* there in one Newton step. No segment is under 3 kohm, those under 6 um at W = 1.41 are
* drawn at W = 5.73, and no segment hangs from an open switch.
* The total (about 689 kohm with SEL5 low) sets Rth and so the trip's temperature slope. It is
* chosen for the flattest trip with the kit card's xhigh_po coefficient restored, which ngspice
* drops, and raised 0.3% so that the simulated drift stays under its stretch limit. SEL5
* moves the tap ratio from 0.445 to 0.280 for a 4.30 V trip and holds Rth: it adds 222 kohm
* to the upper leg and shorts 70 kohm of the lower leg, split around TAP2 as the rest.

* VDD-END SEGMENTS
XRT4 VDD NT4 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=19.74   $ sign bit, 16 steps of 1.82 kohm
XRT3 NT4 NT3 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=9.908   $ 8 steps
XRT2 NT3 NT2 VSS sky130_fd_pr__res_xhigh_po W=5.73 L=20.967  $ 4 steps
XRT1A NT2 NT1M VSS sky130_fd_pr__res_xhigh_po W=1.41 L=9.208  $ 2 steps above XRT1B
XRT1B NT1M NT1 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=6.737  $ 10 kohm
XRT0A NT1 NT0M VSS sky130_fd_pr__res_xhigh_po W=1.41 L=7.973  $ one step above XRT0B
XRT0B NT0M NT0 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=6.737  $ 10 kohm
XRTH NT0 NTH VSS sky130_fd_pr__res_xhigh_po W=5.73 L=18.365     $ hysteresis, 4.9 kohm
XMT4 NT4 G4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=150.59 L=0.5 ad=43.7 as=43.7 pd=302 ps=302  $ 55 ohm, 0.2% of its segment
XMT3 NT3 G3 NT4 VDD sky130_fd_pr__pfet_g5v0d10v5 W=75.295 L=0.5 ad=21.8 as=21.8 pd=151 ps=151  $ 109 ohm, 0.7%
XMT2 NT2 G2 NT3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=60 L=0.5 ad=17.4 as=17.4 pd=121 ps=121  $ 137 ohm, 1.9%
XMT1A NT1M G1 NT2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ equal pair
XMT1B NT1 T1B NT1M VDD sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ equal pair
XMT0A NT0M G0 NT1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ equal pair
XMT0B NT0 T0B NT0M VDD sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ equal pair
XMTH NTH GH NT0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=4.24 L=0.5 ad=1.23 as=1.23 pd=9.06 ps=9.06  $ small gate, small kick

* 5 V UPPER SEGMENTS
* In the string with SEL5 high; both shorted with SEL5 low by XM5T, whose resistance is taken
* out of XRTF. With SEL5 high the lower hysteresis switches get nearly twice the gate drive,
* which alone would give a hysteresis step of 2.4% of the trip where the lower share's ratio
* gives 2.1%. XM5HG shorts XRH5 while hysteresis is held, one edge after GH, so the upper leg
* then loses 2.6 kohm and the step falls by 0.3% of k to about 2.1%.
XRH5 NTH N5H VSS sky130_fd_pr__res_xhigh_po W=5.73 L=8.75     $ 3.1 kohm, 2.6 kohm net of XM5HG
XR5T_1 N5H r5t_1 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.525  $ 148.2 um in 8 pieces. With XRH5, upper leg from 381 to 604 kohm
XR5T_2 r5t_1 r5t_2 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.525
XR5T_3 r5t_2 r5t_3 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.525
XR5T_4 r5t_3 r5t_4 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.525
XR5T_5 r5t_4 r5t_5 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.525
XR5T_6 r5t_5 r5t_6 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.525
XR5T_7 r5t_6 r5t_7 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.525
XR5T_8 r5t_7 N5T VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.525
XM5T NTH S5 N5T VDD sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ 240 ohm, 0.06% of the string
XM5HG NTH GHD N5H VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ about 0.5 kohm at 4.4 V, small kick

* FIXED STRING
XRTF_1 N5T rtf_1 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.41  $ 220.895 um in 12 pieces, sets k near 0.445
XRTF_2 rtf_1 rtf_2 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.41
XRTF_3 rtf_2 rtf_3 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.41
XRTF_4 rtf_3 rtf_4 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.41
XRTF_5 rtf_4 rtf_5 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.41
XRTF_6 rtf_5 rtf_6 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.41
XRTF_7 rtf_6 rtf_7 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.41
XRTF_8 rtf_7 rtf_8 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.41
XRTF_9 rtf_8 rtf_9 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.41
XRTF_10 rtf_9 rtf_10 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.41
XRTF_11 rtf_10 rtf_11 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.41
XRTF_12 rtf_11 TAP1 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.385
XRUF TAP1 N5U VSS sky130_fd_pr__res_xhigh_po W=5.73 L=23.28   $ lower leg above TAP2
XRLF_1 TAP2 rlf_1 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.74  $ 112.435 um in 6 pieces, lower leg below TAP2
XRLF_2 rlf_1 rlf_2 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.74
XRLF_3 rlf_2 rlf_3 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.74
XRLF_4 rlf_3 rlf_4 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.74
XRLF_5 rlf_4 rlf_5 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.74
XRLF_6 rlf_5 N5L VSS sky130_fd_pr__res_xhigh_po W=1.41 L=18.735

* 5 V LOWER SEGMENTS
* Shorted with SEL5 high, split around TAP2 in the ratio of the rest of the lower leg. Each
* switch's resistance is added to its segment.
XR5U N5U NU4 VSS sky130_fd_pr__res_xhigh_po W=5.73 L=22.75   $ 7.8 kohm shorted above TAP2
XR5L_1 N5L r5l_1 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.125  $ 42.38 um in 3 pieces, 62.4 kohm shorted below TAP2
XR5L_2 r5l_1 r5l_2 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.125
XR5L_3 r5l_2 NL4 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.13
XM5U N5U S5 NU4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ 230 ohm at 4.3 V
XM5L N5L S5 NL4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ 190 ohm at 4.3 V

* VSS-END SEGMENTS ABOVE TAP2
* Each VSS-end code share is split 0.1155 : 0.8845 around TAP2, both halves switched by one
* gate net, so TAP2 divides the lower leg at one ratio for every code. The hysteresis share
* lies wholly below TAP2, since both falling trips are read with it released. The switches
* here see only 1.6 V of gate drive at 2.7 V, and their resistance stays in the string, so
* they are wide.
XRU4 NU4 NU3 VSS sky130_fd_pr__res_xhigh_po W=5.73 L=9.578    $ sign bit upper share
XRU3A NU3 NU3M VSS sky130_fd_pr__res_xhigh_po W=5.73 L=13.204  $ 1.68 kohm above XRU3B
XRU3B NU3M NU2 VSS sky130_fd_pr__res_xhigh_po W=5.73 L=8.42    $ 3 kohm
XRU2A NU2 NU2M VSS sky130_fd_pr__res_xhigh_po W=5.73 L=10.813  $ 0.84 kohm above XRU2B
XRU2B NU2M NU1 VSS sky130_fd_pr__res_xhigh_po W=5.73 L=8.42
XRU1A NU1 NU1M VSS sky130_fd_pr__res_xhigh_po W=5.73 L=9.617   $ 0.42 kohm above XRU1B
XRU1B NU1M NU0 VSS sky130_fd_pr__res_xhigh_po W=5.73 L=8.42
XRU0A NU0 NU0M VSS sky130_fd_pr__res_xhigh_po W=5.73 L=9.019   $ 0.21 kohm above XRU0B
XRU0B NU0M NUH VSS sky130_fd_pr__res_xhigh_po W=5.73 L=8.42
XRUH NUH TAP2 VSS sky130_fd_pr__res_xhigh_po W=5.73 L=8.43  $ hysteresis upper share
XMU4 NU4 G4 NU3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=150.59 L=0.5 ad=43.7 as=43.7 pd=302 ps=302  $ 41 ohm, 1.2% of its segment
XMU3A NU3 G3 NU3M VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ equal pair
XMU3B NU3M T3B NU2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ equal pair
XMU2A NU2 G2 NU2M VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ equal pair
XMU2B NU2M T2B NU1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ equal pair
XMU1A NU1 G1 NU1M VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ equal pair
XMU1B NU1M T1B NU0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ equal pair
XMU0A NU0 G0 NU0M VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ equal pair
XMU0B NU0M T0B NUH VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ equal pair
XMUH NUH GH TAP2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.54 L=0.5 ad=0.157 as=0.157 pd=1.66 ps=1.66  $ 9.3 kohm on, small kick

* VSS-END SEGMENTS BELOW TAP2
XRLH NL4 NLH VSS sky130_fd_pr__res_xhigh_po W=5.73 L=13.835   $ hysteresis lower share
XRL4 NLH NL3 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.446   $ sign bit lower share
XRL3 NL3 NL2 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=8.741    $ lower share
XRL2 NL2 NL1 VSS sky130_fd_pr__res_xhigh_po W=5.73 L=18.487   $ lower share
XRL1A NL1 NL1M VSS sky130_fd_pr__res_xhigh_po W=5.73 L=23.259  $ 3.22 kohm above XRL1B
XRL1B NL1M NL0 VSS sky130_fd_pr__res_xhigh_po W=5.73 L=14.094  $ 5 kohm
XRL0A NL0 NL0M VSS sky130_fd_pr__res_xhigh_po W=5.73 L=18.679  $ 1.61 kohm above XRL0B
XRL0B NL0M VSS VSS sky130_fd_pr__res_xhigh_po W=5.73 L=14.094  $ 5 kohm
XMLH NL4 GH NLH VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.24 L=0.5 ad=1.23 as=1.23 pd=9.06 ps=9.06  $ small gate, small kick
XML4 NLH G4 NL3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=75.295 L=0.5 ad=21.8 as=21.8 pd=151 ps=151  $ 35 ohm, 0.1% of its segment
XML3 NL3 G3 NL2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=37.645 L=0.5 ad=10.9 as=10.9 pd=75.9 ps=75.9  $ 69 ohm, 0.5%
XML2 NL2 G2 NL1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=25 L=0.5 ad=7.25 as=7.25 pd=50.6 ps=50.6  $ 104 ohm, 1.6%
XML1A NL1 G1 NL1M VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ equal pair
XML1B NL1M T1B NL0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ equal pair
XML0A NL0 G0 NL0M VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ equal pair
XML0B NL0M T0B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ equal pair

* TAP SELECT
* Equal gates on both taps, so the select resistance appears in both modes. With SEL5 high,
* XR5S adds to the test path the resistance by which TAP2's Rth falls further below TAP1's
* than with SEL5 low, so test mode lowers the stage's source resistance by the same amount in
* both modes. XM5S shorts it with SEL5 low.
XR5S TAP2 N5S VSS sky130_fd_pr__res_xhigh_po W=5.73 L=20.335  $ 7.2 kohm
XM5S TAP2 S5B N5S VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ 310 ohm, 0.03% of the test ratio
XMS1N TAP1 TMB TAP VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ well below Rth
XMS1P TAP1 TMD TAP VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ helps at low VDD
XMS2N N5S TMD TAP VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ equal to TAP1 side
XMS2P N5S TMB TAP VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ equal to TAP1 side

* GATE DRIVERS
* Code bits drive both ends of their pair. The sign bit is inverted once, so code 0 is the centre.
XMB0N T0B TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak, threshold above VDD/2 for the keeper
XMB0P T0B TRIM0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ strong, threshold above VDD/2 for the keeper
XMG0N G0 T0B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static gate net
XMG0P G0 T0B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ static gate net
XMB1N T1B TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak, threshold above VDD/2 for the keeper
XMB1P T1B TRIM1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ strong, threshold above VDD/2 for the keeper
XMG1N G1 T1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static gate net
XMG1P G1 T1B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ static gate net
XMB2N T2B TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak, threshold above VDD/2 for the keeper
XMB2P T2B TRIM2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ strong, threshold above VDD/2 for the keeper
XMG2N G2 T2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static gate net
XMG2P G2 T2B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ static gate net
XMB3N T3B TRIM3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak, threshold above VDD/2 for the keeper
XMB3P T3B TRIM3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ strong, threshold above VDD/2 for the keeper
XMG3N G3 T3B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static gate net
XMG3P G3 T3B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ static gate net
XMG4N G4 TRIM4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak, threshold above VDD/2 for the keeper
XMG4P G4 TRIM4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ strong, threshold above VDD/2 for the keeper

* INPUT KEEPERS
* Each static input has a weak NMOS from the pin to VSS, gated by its own first inverter, whose
* threshold is skewed above VDD/2. An undriven pin, even one pulled to VDD/2 through 1 Mohm, reads
* low, so the keeper turns on and holds it near VSS and the input draws nothing. A driver
* overrides the keeper, which turns off once the pin is past the threshold, so a high input draws
* nothing either.
XMK0 TRIM0 T0B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, overridden by any driver
XMK1 TRIM1 T1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, overridden by any driver
XMK2 TRIM2 T2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, overridden by any driver
XMK3 TRIM3 T3B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, overridden by any driver
XMK4 TRIM4 G4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak, overridden by any driver
XMK5 SEL5 S5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak, overridden by any driver

* HYSTERESIS DRIVER
* BELOW has slow edges, so the first inverter is long to limit its crowbar current.
* GH is slowed and its switches are small, because the charge they couple into the string
* kicks the tap against the new state and made BELOW chatter.
XMH1N HB HYST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ slow input edge
XMH1P HB HYST VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ slow input edge
XMH2N GH HB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ slow edge
XMH2P GH HB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ slow edge
XMH3N GHD GH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lags GH by one slow edge
XMH3P GHD GH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lags GH by one slow edge

* TEST-MODE DRIVER
XMM1N TMB TM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMM1P TMB TM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
XMM2N TMD TMB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMM2P TMD TMB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum

* SEL5 DRIVER
XMS5AN S5B SEL5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak, threshold above VDD/2 for the keeper
XMS5AP S5B SEL5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ strong, threshold above VDD/2 for the keeper
XMS5BN S5 S5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static gate net
XMS5BP S5 S5B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ static gate net

* ROW END DUMMIES
XRD_1 VSS VSS VSS sky130_fd_pr__res_xhigh_po W=1.41 L=19.74
XRD_2 VSS VSS VSS sky130_fd_pr__res_xhigh_po W=1.41 L=19.74
XRD_3 VSS VSS VSS sky130_fd_pr__res_xhigh_po W=5.73 L=23.28
XRD_4 VSS VSS VSS sky130_fd_pr__res_xhigh_po W=5.73 L=23.28
.ends baotrip_divider
