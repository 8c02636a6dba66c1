.subckt baotrip_divider VDD VSS TAP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HYST TM

* Each segment is sized so that shorting it by its own switch (on-resistance at 2.7 V, tt)
* moves exactly its share, R - R || Ron. The switches scale with the bit weight.
* The xhigh_po body model turns negative near 7 V per um of length, and ngspice can get
* there in one Newton step. No segment is under 3 kohm (small shares get a weaker switch),
* and those under 6 um at W = 1.41 are drawn at W = 5.73, so none turns negative below 59 V.
* The string total is the same for every code and hysteresis state.
* The total (about 685 kohm) sets Rth and so the trip's temperature slope. It is chosen for
* the flattest trip with the kit card's xhigh_po coefficient restored, which ngspice drops.

* VDD-END SEGMENTS
XRT4 VDD NT4 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=19.505   $ sign bit, 16 steps
XRT3 NT4 NT3 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=9.8    $ 8 steps
XRT2 NT3 NT2 VSS sky130_fd_pr__res_xhigh_po W=5.73 L=21.005      $ 4 steps
XRT1 NT2 NT1 VSS sky130_fd_pr__res_xhigh_po W=5.73 L=11.335    $ 2 steps
XRT0 NT1 NT0 VSS sky130_fd_pr__res_xhigh_po W=5.73 L=8.43    $ one step, 1.80 kohm
XRTH NT0 NTH VSS sky130_fd_pr__res_xhigh_po W=5.73 L=18.365     $ hysteresis, 4.9 kohm
XMT4 NT4 G4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=150.59 L=0.5 ad=43.7 as=43.7 pd=302 ps=302  $ width scaled with weight
XMT3 NT3 G3 NT4 VDD sky130_fd_pr__pfet_g5v0d10v5 W=75.295 L=0.5 ad=21.8 as=21.8 pd=151 ps=151  $ width scaled with weight
XMT2 NT2 G2 NT3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=37.645 L=0.5 ad=10.9 as=10.9 pd=75.9 ps=75.9  $ width scaled with weight
XMT1 NT1 G1 NT2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=18.825 L=0.5 ad=5.46 as=5.46 pd=38.2 ps=38.2  $ width scaled with weight
XMT0 NT0 G0 NT1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=4.54 L=0.5 ad=1.32 as=1.32 pd=9.66 ps=9.66  $ 2.0 kohm on
XMTH NTH GH NT0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=4.24 L=0.5 ad=1.23 as=1.23 pd=9.06 ps=9.06  $ small gate, small kick

* FIXED STRING
XRTF NTH TAP1 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=233.54  $ sets k near 0.445
XRUF TAP1 NU4 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=13.46   $ lower leg above TAP2
XRLF TAP2 NL4 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=160.425  $ lower leg below TAP2

* VSS-END SEGMENTS ABOVE TAP2
* Each VSS-end segment is split 0.115 : 0.885 around TAP2, both halves switched by one gate net,
* so TAP2 divides the lower leg at one ratio for every code.
XRU4 NU4 NU3 VSS sky130_fd_pr__res_xhigh_po W=5.73 L=9.5   $ sign bit upper share
XRU3 NU3 NU2 VSS sky130_fd_pr__res_xhigh_po W=5.73 L=8.43  $ upper share
XRU2 NU2 NU1 VSS sky130_fd_pr__res_xhigh_po W=5.73 L=8.43   $ upper share
XRU1 NU1 NU0 VSS sky130_fd_pr__res_xhigh_po W=5.73 L=8.43  $ upper share
XRU0 NU0 NUH VSS sky130_fd_pr__res_xhigh_po W=5.73 L=8.43  $ upper share
XRUH NUH TAP2 VSS sky130_fd_pr__res_xhigh_po W=5.73 L=8.43  $ hysteresis upper share
XMU4 NU4 G4 NU3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=150.59 L=0.5 ad=43.7 as=43.7 pd=302 ps=302  $ source near 1.1 V
XMU3 NU3 G3 NU2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.825 L=0.5 ad=0.819 as=0.819 pd=6.23 ps=6.23  $ 1.9 kohm on
XMU2 NU2 G2 NU1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.9 L=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ 6.1 kohm on
XMU1 NU1 G1 NU0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.54 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 14 kohm on
XMU0 NU0 G0 NUH VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1.155 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 36 kohm on
XMUH NUH GH TAP2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.54 L=0.5 ad=0.157 as=0.157 pd=1.66 ps=1.66  $ 9.3 kohm on, small kick

* VSS-END SEGMENTS BELOW TAP2
XRLH NL4 NLH VSS sky130_fd_pr__res_xhigh_po W=5.73 L=13.835   $ hysteresis lower share
XRL4 NLH NL3 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=17.24  $ sign bit lower share
XRL3 NL3 NL2 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=8.645  $ lower share
XRL2 NL2 NL1 VSS sky130_fd_pr__res_xhigh_po W=5.73 L=18.39  $ lower share
XRL1 NL1 NL0 VSS sky130_fd_pr__res_xhigh_po W=5.73 L=9.7  $ lower share
XRL0 NL0 VSS VSS sky130_fd_pr__res_xhigh_po W=5.73 L=8.43   $ lower share
XMLH NL4 GH NLH VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.24 L=0.5 ad=1.23 as=1.23 pd=9.06 ps=9.06  $ small gate, small kick
XML4 NLH G4 NL3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=75.295 L=0.5 ad=21.8 as=21.8 pd=151 ps=151  $ width scaled with weight
XML3 NL3 G3 NL2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=37.645 L=0.5 ad=10.9 as=10.9 pd=75.9 ps=75.9  $ width scaled with weight
XML2 NL2 G2 NL1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=18.825 L=0.5 ad=5.46 as=5.46 pd=38.2 ps=38.2  $ width scaled with weight
XML1 NL1 G1 NL0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=9.41 L=0.5 ad=2.73 as=2.73 pd=19.4 ps=19.4  $ width scaled with weight
XML0 NL0 G0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.99 L=0.5 ad=0.287 as=0.287 pd=2.56 ps=2.56  $ 2.6 kohm on

* TAP SELECT
* Equal gates on both taps, so the select resistance appears in both modes.
XMS1N TAP1 TMB TAP VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ well below Rth
XMS1P TAP1 TMD TAP VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ helps at low VDD
XMS2N TAP2 TMD TAP VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ equal to TAP1 side
XMS2P TAP2 TMB TAP VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ equal to TAP1 side

* GATE DRIVERS
* Code bits drive both ends of their pair. The sign bit is inverted once, so code 0 is the centre.
XMB0N T0B TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static input
XMB0P T0B TRIM0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ static input
XMG0N G0 T0B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static gate net
XMG0P G0 T0B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ static gate net
XMB1N T1B TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static input
XMB1P T1B TRIM1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ static input
XMG1N G1 T1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static gate net
XMG1P G1 T1B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ static gate net
XMB2N T2B TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static input
XMB2P T2B TRIM2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ static input
XMG2N G2 T2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static gate net
XMG2P G2 T2B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ static gate net
XMB3N T3B TRIM3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static input
XMB3P T3B TRIM3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ static input
XMG3N G3 T3B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static gate net
XMG3P G3 T3B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ static gate net
XMG4N G4 TRIM4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sign bit inverted
XMG4P G4 TRIM4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sign bit inverted

* HYSTERESIS DRIVER
* BELOW has slow edges, so the first inverter is long to limit its crowbar current.
* GH is slowed and its switches are small, because the charge they couple into the string
* kicks the tap against the new state and made BELOW chatter.
XMH1N HB HYST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ slow input edge
XMH1P HB HYST VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ slow input edge
XMH2N GH HB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ slow edge
XMH2P GH HB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ slow edge

* TEST-MODE DRIVER
XMM1N TMB TM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMM1P TMB TM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum
XMM2N TMD TMB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMM2P TMD TMB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum

* WIRE LOADS
Cw_tap1 TAP1 VSS 20f  $ wire load estimate
Cw_tap2 TAP2 VSS 20f  $ wire load estimate
Cw_tap TAP VSS 10f    $ wire load estimate
Cw_gh GH VSS 10f      $ wire load estimate
Cw_hyst HYST VSS 5f   $ wire load estimate
.ends baotrip_divider
