.subckt baotrip_levelshift VDD VSS VCCD RST TM_CORE RST_N_CORE TM

* VCCD SENSE
* The threshold is set on VCCD alone, where the sense PMOS outgrows the long NMOS leg, so
* it does not move with VDD. Both legs draw their current from VCCD.
XMps1 Y VSS SP1 VCCD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ sets the VCCD threshold
XMps2 SP1 VSS SP2 VCCD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ sets the VCCD threshold
XMps3 SP2 VSS VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ sets the VCCD threshold
XMph1 Y VSS PH VCCD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ hysteresis, keeps the switch's kick off Y
XMph2 PH X VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ hysteresis, on once present
XMnr0 Y VCCD NR1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ short, keeps the long gates off Y
XMnr1 NR1 VCCD NR2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long leg, low VCCD current
XMnr2 NR2 VCCD NR3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long leg, low VCCD current
XMnr3 NR3 VCCD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long leg, low VCCD current
XCy Y VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3   $ holds Y low against gate coupling on a fast VCCD ramp

* SQUARING ON VCCD
XMs1p YB Y VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum logic
XMs1n YB Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ reads a low Y as low
XMs2p P YB VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ minimum logic
XMs2n P YB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ minimum logic

* VCCD ABSENT, VDD SIDE
* X is high while VCCD is absent or below the threshold. The series NMOS on the VCCD rail
* keeps the pull-down off while VCCD is at 0 V and P floats.
XMk01 X VSS K01 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ weak keeper, sets the VDD current
XMk02 K01 VSS K02 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak keeper
XMk03 K02 VSS K03 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak keeper
XMk04 K03 VSS K04 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak keeper
XMk05 K04 VSS K05 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak keeper
XMk06 K05 VSS K06 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak keeper
XMk07 K06 VSS K07 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak keeper
XMk08 K07 VSS K08 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak keeper
XMk09 K08 VSS K09 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak keeper
XMk10 K09 VSS K10 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak keeper
XMk11 K10 VSS K11 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak keeper
XMk12 K11 VSS K12 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak keeper
XMk13 K12 VSS K13 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak keeper
XMk14 K13 VSS K14 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak keeper
XMk15 K14 VSS K15 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak keeper
XMk16 K15 VSS K16 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak keeper
XMk17 K16 VSS K17 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak keeper
XMk18 K17 VSS K18 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak keeper
XMk19 K18 VSS K19 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak keeper
XMk20 K19 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak keeper
XMpc X VCCD PC VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ beats the keeper at 5.5 V
XMpd PC P VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ beats the keeper at 5.5 V

* CLEAR
* ENABLE is low while RST is high or VCCD is absent, and CLEAR is its inverse.
XMep1 EP RST VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ series pair, 1.5 V supply
XMep2 ENABLE X EP VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ series pair, 1.5 V supply
XMen1 ENABLE RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ minimum logic
XMen2 ENABLE X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ minimum logic
XMcp CLEAR ENABLE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives the latch reset and TM
XMcn CLEAR ENABLE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the latch reset and TM

* DOWN-SHIFTER
* ENABLE buffered on VCCD, so the controller stays in reset while VDD is too low to drive
* ENABLE high. The input inverter's gates take the whole of VDD.
XMdip ENB_CORE ENABLE VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ minimum logic
XMdin ENB_CORE ENABLE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ minimum logic
XMdp RST_N_CORE ENB_CORE VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ seventeen reset pins at 1.62 V
XMdn RST_N_CORE ENB_CORE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ seventeen reset pins

* UP-SHIFTER
XMip TMB_CORE TM_CORE VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the latch NMOS
XMin TMB_CORE TM_CORE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ minimum logic
XMla LA LB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak, so 1.62 V on the NMOS wins at 5.5 V
XMlb LB LA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak, so 1.62 V on the NMOS wins at 5.5 V
XMna LA TM_CORE NA VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ overpowers XMla from 1.62 V
XMne NA ENABLE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ in series, full VDD on its gate
XMnb LB TMB_CORE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ overpowers XMlb from 1.62 V
XMnc LB CLEAR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ resets the latch from VDD

* TM OUTPUT
* TM is the NOR of LA and CLEAR, so it is 0 while CLEAR is high in either latch state.
XMop1 TO LA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ series pair, 1.5 V supply
XMop2 TM CLEAR TO VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ series pair, 1.5 V supply
XMon1 TM LA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ minimum logic
XMon2 TM CLEAR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum logic

* WIRE LOADS
Cw_x X VSS 3f          $ wire load estimate
Cw_clear CLEAR VSS 5f  $ wire load estimate
Cw_la LA VSS 2f        $ wire load estimate
Cw_lb LB VSS 2f        $ wire load estimate

.ends baotrip_levelshift
