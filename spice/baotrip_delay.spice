.subckt baotrip_delay VDD VSS VBP RST DLY RSTD

* The release waits for C_T, charged by a stack of sixteen unit PMOS, to reach the drop of
* one unit in R_T, so t = M R_T C_T and the bias current cancels. Body effect in the stack
* makes M about 19 rather than 16. Every current source is the same W=1 L=8 PMOS on VBP,
* alone or in series, so the ratio holds over the corners. R_T is res_high_po, whose
* temperature coefficient ngspice keeps.
* No node is bistable: the end of the delay is held by C_T itself, clamped above V_R.

* ENABLE
* With DLY low the timer draws nothing and stands still, and RSTD follows RST.
XMdp DLYB DLY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ strong, threshold above VDD/2 for the keeper
XMdn DLYB DLY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ weak, threshold above VDD/2 for the keeper
XMdk DLY DLYB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ keeper, an undriven DLY reads low
XMen VDDT DLYB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ under 1 mV drop at 0.2 uA

* THRESHOLD
XMR VR VBP VDDT VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit, about 0.11 uA at tt
XRT01 VR vr01 VSS sky130_fd_pr__res_high_po W=0.35 L=130   $ R_T, 2.6 Mohm in all
XRT02 vr01 vr02 VSS sky130_fd_pr__res_high_po W=0.35 L=130
XRT03 vr02 vr03 VSS sky130_fd_pr__res_high_po W=0.35 L=130
XRT04 vr03 vr04 VSS sky130_fd_pr__res_high_po W=0.35 L=130
XRT05 vr04 vr05 VSS sky130_fd_pr__res_high_po W=0.35 L=130
XRT06 vr05 vr06 VSS sky130_fd_pr__res_high_po W=0.35 L=130
XRT07 vr06 vr07 VSS sky130_fd_pr__res_high_po W=0.35 L=130
XRT08 vr07 vr08 VSS sky130_fd_pr__res_high_po W=0.35 L=130
XRT09 vr08 vr09 VSS sky130_fd_pr__res_high_po W=0.35 L=130
XRT10 vr09 vr10 VSS sky130_fd_pr__res_high_po W=0.35 L=130
XRT11 vr10 vr11 VSS sky130_fd_pr__res_high_po W=0.35 L=130
XRT12 vr11 vr12 VSS sky130_fd_pr__res_high_po W=0.35 L=130
XRT13 vr12 vr13 VSS sky130_fd_pr__res_high_po W=0.35 L=130
XRT14 vr13 vr14 VSS sky130_fd_pr__res_high_po W=0.35 L=130
XRT15 vr14 vr15 VSS sky130_fd_pr__res_high_po W=0.35 L=130
XRT16 vr15 vr16 VSS sky130_fd_pr__res_high_po W=0.35 L=130
XRT17 vr16 vr17 VSS sky130_fd_pr__res_high_po W=0.35 L=130
XRT18 vr17 vr18 VSS sky130_fd_pr__res_high_po W=0.35 L=130
XRT19 vr18 vr19 VSS sky130_fd_pr__res_high_po W=0.35 L=130
XRT20 vr19 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=130

* CHARGING CURRENT
XMC01 c01 VBP VDDT VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.145 as=0.29 pd=1.29 ps=2.58   $ unit, stack of 16
XMC02 c02 VBP c01 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ unit, stack of 16
XMC03 c03 VBP c02 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ unit, stack of 16
XMC04 c04 VBP c03 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ unit, stack of 16
XMC05 c05 VBP c04 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ unit, stack of 16
XMC06 c06 VBP c05 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ unit, stack of 16
XMC07 c07 VBP c06 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ unit, stack of 16
XMC08 c08 VBP c07 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ unit, stack of 16
XMC09 c09 VBP c08 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ unit, stack of 16
XMC10 c10 VBP c09 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ unit, stack of 16
XMC11 c11 VBP c10 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ unit, stack of 16
XMC12 c12 VBP c11 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ unit, stack of 16
XMC13 c13 VBP c12 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ unit, stack of 16
XMC14 c14 VBP c13 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ unit, stack of 16
XMC15 c15 VBP c14 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ unit, stack of 16
XMC16 CT VBP c15 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.145 pd=2.58 ps=1.29   $ unit, stack of 16

* TIMING CAPACITOR
* Both MIM layers stacked on one footprint, with C_T on the shared metal 4 plate, so the
* outer plates and their substrate capacitance sit on VSS.
XCT1 CT VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70   $ 10 pF, lower layer
XCT2 VSS CT sky130_fd_pr__cap_mim_m3_2 W=70 L=70   $ 10 pF, upper layer

* DISCHARGE AND CLAMP
* XMD empties C_T while reset is asserted, from VDD + 0.6 V within 2 us with 1.5 V on RST.
* L = 1 keeps its leakage at 125 C far below the charging current. Once the delay has ended,
* XMCL holds C_T about a threshold above V_R and so far below VDD, because a C_T near VDD
* lags a fast fall of VDD and the charging stack then draws its channel charge out of VBP.
XMD CT RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1.5 V gate drive at slow_cold
XMCL CT CT VR VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long, little leakage while C_T is below V_R

* COMPARATOR
* PMOS pair in its own well, inputs from 0.23 to 0.41 V over the corners.
XMT01 t01 VBP VDDT VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.145 as=0.29 pd=1.29 ps=2.58   $ unit, stack of 2
XMT02 TAILT VBP t01 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.145 pd=2.58 ps=1.29   $ unit, stack of 2
XMI1 O1M CT TAILT TAILT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 16 um2, about 1% of V_R sigma
XMI2 OUT1 VR TAILT TAILT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 16 um2, about 1% of V_R sigma
XMM1 O1M O1M VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ mirror load
XMM2 OUT1 O1M VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ mirror load
XMS OUT2 OUT1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ second stage
XML01 l01 VBP VDDT VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.145 as=0.29 pd=1.29 ps=2.58   $ unit, stack of 4
XML02 l02 VBP l01 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ unit, stack of 4
XML03 l03 VBP l02 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.145 as=0.145 pd=1.29 ps=1.29   $ unit, stack of 4
XML04 OUT2 VBP l03 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.145 pd=2.58 ps=1.29   $ unit, stack of 4
XMO OUT2 DLYB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ defines OUT2 with DLY low

* OUTPUT BUFFER
* OUT2 is held up by 40 nA at most, so it drives only this inverter, whose other terminals
* are still until OUT2 moves. A gate of the release logic on OUT2 let RST's fast edge kick
* it low through the gate's overlap capacitance. BUSY is high while C_T is below V_R.
XMU1 OUT2B OUT2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long, small crowbar current
XMU2 OUT2B OUT2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long, small crowbar current
XMU3 BUSY OUT2B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives the release logic
XMU4 BUSY OUT2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the release logic

* RELEASE LOGIC
* RSTD = RST + DLY BUSY, an AOI21 and an inverter.
XMA1 AP RST VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ minimum logic
XMA2 RSTDB DLY AP VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ minimum logic
XMA3 RSTDB BUSY AP VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ minimum logic
XMA4 RSTDB RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum logic
XMA5 RSTDB DLY AN VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum logic
XMA6 AN BUSY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum logic
XMB1 RSTD RSTDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives the open-drain gate
XMB2 RSTD RSTDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the open-drain gate

* WIRE LOADS
Cw_ct CT VSS 20f      $ wire load estimate
Cw_vr VR VSS 20f      $ wire load estimate
Cw_out1 OUT1 VSS 3f   $ wire load estimate
Cw_out2 OUT2 VSS 3f   $ wire load estimate
Cw_rstd RSTD VSS 5f   $ wire load estimate

.ends baotrip_delay
