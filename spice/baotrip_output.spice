.subckt baotrip_output VDD VSS BELOW BIASOK TM RESETN TRIP RST RSTD SEL5 TAP VBP

* 5 V POWER-UP HOLD
* With SEL5 high the tap stays under the pnp VBE up to about 2 V of VDD at -40 C, so the stage
* carries no current and BELOW is set by the comparator's offset. HOLD keeps the filter in reset
* until the tap turns XMht on against one unit current; its threshold falls with temperature
* as VBE does. With SEL5 low the cell draws nothing and HOLD sits at VSS.
XMhip SEL5B SEL5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum logic
XMhin SEL5B SEL5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum logic
XMhe VDDH SEL5B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ switch, off with SEL5 low
XMhu HOLD VBP VDDH VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ unit, as in the timer
XMht HOLD TAP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ sets the release tap voltage
XMhc HOLD SEL5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ minimum logic

* INPUT BUFFER
* A NOR of BELOW and HOLD. XMinh is wide, so with HOLD low the filter's charging edge is unchanged.
XMinh BELOWH HOLD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ under 1% of the filter resistance
XMinp BELOWB BELOW BELOWH VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small load on comparator
XMinn BELOWB BELOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small load on comparator
XMinl BELOWB HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum logic

* DEGLITCH FILTER
* The capacitor is referenced to VSS so that DG powers up at 0 V, which is the reset state.
* After a large supply drop DG can sit above VDD for a few microseconds, which lengthens the next assertion.
* Each resistor is seven equal segments of one serpentine under XCdg, as drawn.
XRdg1_1 BELOWB dg1_1 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735   $ sets filter time constant, 7 segments
XRdg1_2 dg1_1 dg1_2 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg1_3 dg1_2 dg1_3 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg1_4 dg1_3 dg1_4 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg1_5 dg1_4 dg1_5 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg1_6 dg1_5 dg1_6 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg1_7 dg1_6 DG1 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg2_1 DG1 dg2_1 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735   $ sets filter time constant, 7 segments
XRdg2_2 dg2_1 dg2_2 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg2_3 dg2_2 dg2_3 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg2_4 dg2_3 dg2_4 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg2_5 dg2_4 dg2_5 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg2_6 dg2_5 dg2_6 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg2_7 dg2_6 DG2 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg3_1 DG2 dg3_1 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735   $ sets filter time constant, 7 segments
XRdg3_2 dg3_1 dg3_2 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg3_3 dg3_2 dg3_3 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg3_4 dg3_3 dg3_4 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg3_5 dg3_4 dg3_5 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg3_6 dg3_5 dg3_6 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg3_7 dg3_6 DG3 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg4_1 DG3 dg4_1 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735   $ sets filter time constant, 7 segments
XRdg4_2 dg4_1 dg4_2 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg4_3 dg4_2 dg4_3 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg4_4 dg4_3 dg4_4 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg4_5 dg4_4 dg4_5 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg4_6 dg4_5 dg4_6 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg4_7 dg4_6 DG4 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg5_1 DG4 dg5_1 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735   $ sets filter time constant, 7 segments
XRdg5_2 dg5_1 dg5_2 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg5_3 dg5_2 dg5_3 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg5_4 dg5_3 dg5_4 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg5_5 dg5_4 dg5_5 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg5_6 dg5_5 dg5_6 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XRdg5_7 dg5_6 DG VSS sky130_fd_pr__res_xhigh_po W=1.41 L=30.735
XCdg DG VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31            $ sets filter time constant

* SCHMITT TRIGGER
XMsp1 SPM DG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ minimum logic
XMsp2 SCH DG SPM VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ minimum logic
XMsp3 SPM SCH VSS VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sets low threshold
XMsn2 SCH DG SNM VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ minimum logic
XMsn1 SNM DG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ minimum logic
XMsn3 SNM SCH VDD VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sets high threshold

* RESET LOGIC
XMrp REL SCH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum logic
XMrn REL SCH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum logic
XMgp1 RST REL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ drives open-drain gate
XMgp2 RST BIASOK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives open-drain gate
XMgn1 RST REL GNM VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ offsets series stacking
XMgn2 GNM BIASOK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ offsets series stacking

* OPEN-DRAIN DRIVER
* RST and the timer's RSTD each hold RESETN through a device of their own, so an assertion
* never waits for the timer.
XModn RESETN RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 120 uA at ss 125 C
XModd RESETN RSTD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 550 uA at 5.5 V, 125 C, alone during the delay

* TEST OUTPUT
XMbp BELOWD BELOWB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ minimum logic
XMbn BELOWD BELOWB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ minimum logic
XMtp1 TRIPB BELOWD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives output stage
XMtp2 TRIPB TM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ drives output stage
XMtn1 TRIPB BELOWD TNM VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ offsets series stacking
XMtn2 TNM TM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ offsets series stacking
XMop TRIP TRIPB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ 5 pF pad load
XMon TRIP TRIPB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 5 pF pad load

.ends baotrip_output
