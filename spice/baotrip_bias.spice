.subckt baotrip_bias VDD VSS VBP VBN BIASOK

* Junction areas are those of the drawn block, where neighbouring fingers split a shared strip.

* PMOS MIRROR
* Unit devices are pfet_g5v0d10v5 W=2 L=10 on VBP and two nfet_g5v0d10v5 W=8 L=4 halves on
* VBN, each unit carrying about 124 nA at tt (85 nA at slow_cold, 210 nA at fast_hot).
XMP1 VBN VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ unit, feeds diode side
XMP2 VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ unit, mirror diode

* NMOS PAIR 1:9
* Twenty W=8 halves in a common-centroid array: two for XMN1 and eighteen for XMN2.
XMN1A VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of the x1 side, weak inversion
XMN1B VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of the x1 side, weak inversion
XMN2A VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ half of the x9 side
XMN2B VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ half of the x9 side
XMN2C VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ half of the x9 side
XMN2D VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ half of the x9 side
XMN2E VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ half of the x9 side
XMN2F VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ half of the x9 side
XMN2G VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=2.32 as=1.16 pd=16.58 ps=8.29 $ half of the x9 side
XMN2H VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=2.32 as=1.16 pd=16.58 ps=8.29 $ half of the x9 side
XMN2I VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=1.16 as=1.16 pd=8.29 ps=8.29 $ half of the x9 side
XMN2J VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=1.16 as=1.16 pd=8.29 ps=8.29 $ half of the x9 side
XMN2K VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=1.16 as=1.16 pd=8.29 ps=8.29 $ half of the x9 side
XMN2L VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=1.16 as=1.16 pd=8.29 ps=8.29 $ half of the x9 side
XMN2M VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=1.16 as=1.16 pd=8.29 ps=8.29 $ half of the x9 side
XMN2N VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=1.16 as=1.16 pd=8.29 ps=8.29 $ half of the x9 side
XMN2O VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=1.16 as=1.16 pd=8.29 ps=8.29 $ half of the x9 side
XMN2P VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=1.16 as=1.16 pd=8.29 ps=8.29 $ half of the x9 side
XMN2Q VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=1.16 as=1.16 pd=8.29 ps=8.29 $ half of the x9 side
XMN2R VBP VBN degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=1.16 as=1.16 pd=8.29 ps=8.29 $ half of the x9 side

* R1 in twelve segments, in one row with those of R2
XR1_01 degen r1_01 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59 $ R1 sets the unit current, 742 kohm in all
XR1_02 r1_01 r1_02 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59
XR1_03 r1_02 r1_03 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59
XR1_04 r1_03 r1_04 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59
XR1_05 r1_04 r1_05 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59
XR1_06 r1_05 r1_06 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59
XR1_07 r1_06 r1_07 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59
XR1_08 r1_07 r1_08 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59
XR1_09 r1_08 r1_09 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59
XR1_10 r1_09 r1_10 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59
XR1_11 r1_10 r1_11 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59
XR1_12 r1_11 VSS VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59

* CURRENT SENSE
* The x3 sink with its own R equals the unit copy at about half the settled current,
* because the loop sets I*R1 = n*VT*ln(9) and the sink crosses at I*R2 = n*VT*ln(3).
* The sink takes its gate from a private replica of the PMOS current, so the sense
* follows the PMOS side alone. The small replica devices and XC1 keep the sense
* behind the replica node, which avoids a false BIASOK early in a fast ramp.
XMP7 replica VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ unit copy of the cell current
XMN7 replica replica VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, settles ahead of sense
XMP3 sense VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ unit copy of the cell current
XMN3A sense replica sdegen VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=0.58 pd=8.58 ps=4.29 $ x3 sink, equal at half current
XMN3B sense replica sdegen VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ x3 sink, equal at half current
XMN3C sense replica sdegen VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ x3 sink, equal at half current

* R2 in twelve segments, in one row with those of R1
XR2_01 sdegen r2_01 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59 $ same as R1
XR2_02 r2_01 r2_02 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59
XR2_03 r2_02 r2_03 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59
XR2_04 r2_03 r2_04 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59
XR2_05 r2_04 r2_05 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59
XR2_06 r2_05 r2_06 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59
XR2_07 r2_06 r2_07 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59
XR2_08 r2_07 r2_08 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59
XR2_09 r2_08 r2_09 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59
XR2_10 r2_09 r2_10 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59
XR2_11 r2_10 r2_11 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59
XR2_12 r2_11 VSS VSS sky130_fd_pr__res_xhigh_po W=0.69 L=19.59

* START-UP AND BIASOK
* The start-up pulls VBP down while the sense is low and releases it at half current.
XMP4 start sense VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, start follows VDD
XMN4 start sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=4 ad=0.145 as=0.0725 pd=1.58 ps=0.79 $ long, low crowbar current
XMN5 VBP start VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.0725 pd=1.58 ps=0.79 $ weak pull on VBP
XMP6 BIASOK start VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, skews BIASOK low
XMN6 BIASOK start VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, skews BIASOK low
XC1 sense VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6 $ sense lags the replica node
XC2 VDD start sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ start follows a VDD ramp
XC3 BIASOK VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ holds BIASOK low below threshold

* VBP TO VDD
* On a fast fall of VDD, VBP follows only through the PMOS gate capacitance, so the comparator
* tail and this cell's mirror starve until the loop recovers. XC4 holds VBP to VDD. Its top
* plate is on VBP, so the bottom plate's capacitance to the substrate lands on VDD.
XC4 VBP VDD sky130_fd_pr__cap_mim_m3_1 W=29 L=35.8 $ 2.1 pF, twice the gate load on VBP; L fills the cell's height

.ends baotrip_bias
