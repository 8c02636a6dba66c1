.subckt baotrip_bias VDD VSS VBP VBN BIASOK

* PMOS MIRROR
* Unit devices are pfet_g5v0d10v5 W=2 L=10 on VBP and nfet_g5v0d10v5 W=16 L=4 on VBN,
* each carrying about 120 nA at tt and 27 C (95 nA at slow_cold, 160 nA at fast_hot).
XMP1 VBN VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, feeds diode side
XMP2 VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, mirror diode

* NMOS PAIR 1:9
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit, weak inversion
XMN2A VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of the x9 side
XMN2B VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of the x9 side
XMN2C VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of the x9 side
XMN2D VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of the x9 side
XMN2E VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of the x9 side
XMN2F VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of the x9 side
XMN2G VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of the x9 side
XMN2H VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of the x9 side
XMN2I VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of the x9 side
XR1 degen VSS VSS sky130_fd_pr__res_xhigh_po W=0.69 L=235.08 $ sets the unit current, 742 kohm at a kit width

* CURRENT SENSE
* The x3 sink with its own R equals the unit copy at about half the settled current,
* because the loop sets I*R1 = n*VT*ln(9) and the sink crosses at I*R2 = n*VT*ln(3).
* The sink takes its gate from a private replica of the PMOS current, so the sense
* follows the PMOS side alone. The small replica devices and XC1 keep the sense
* behind the replica node, which avoids a false BIASOK early in a fast ramp.
XMP7 replica VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy of the cell current
XMN7 replica replica VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, settles ahead of sense
XMP3 sense VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy of the cell current
XMN3A sense replica sdegen VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x3 sink, equal at half current
XMN3B sense replica sdegen VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x3 sink, equal at half current
XMN3C sense replica sdegen VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x3 sink, equal at half current
XR2 sdegen VSS VSS sky130_fd_pr__res_xhigh_po W=0.69 L=235.08 $ same as R1

* START-UP AND BIASOK
* The start-up pulls VBP down while the sense is low and releases it at half current.
XMP4 start sense VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, start follows VDD
XMN4 start sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ long, low crowbar current
XMN5 VBP start VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=10 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak pull on VBP
XMP6 BIASOK start VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak, skews BIASOK low
XMN6 BIASOK start VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, skews BIASOK low
XC1 sense VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6 $ sense lags the replica node
XC2 VDD start sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ start follows a VDD ramp
XC3 BIASOK VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ holds BIASOK low below threshold

* WIRE LOADS
Cw_vbp VBP VSS 20f $ wire load estimate
Cw_vbn VBN VSS 20f $ wire load estimate
Cw_sense sense VSS 3f $ wire load estimate
Cw_replica replica VSS 3f $ wire load estimate
Cw_start start VSS 3f $ wire load estimate
Cw_biasok BIASOK VSS 5f $ wire load estimate

.ends baotrip_bias
