.subckt baotrip_comparator VDD VSS A B VBP VBN BELOW

* Junction areas are those of the drawn block, where neighbouring fingers split a shared strip.

* TAIL
XMP1 tail VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=34 L=10 ad=5.22 as=5.51 pd=41.22 ps=43.51 $ 17 units, about 2 uA

* INPUT PAIR
XMP2 first A tail tail sky130_fd_pr__pfet_g5v0d10v5 W=30 L=15 ad=4.35 as=4.35 pd=31.16 ps=31.16 $ 450 um2, 1 mV sigma
XMP3 mirror B tail tail sky130_fd_pr__pfet_g5v0d10v5 W=30 L=15 ad=4.35 as=4.35 pd=31.16 ps=31.16 $ 450 um2, 1 mV sigma

* MIRROR LOAD
XMN1 mirror mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=20 ad=1.16 as=0.58 pd=9.16 ps=4.58 $ low gm against the pair
XMN2 first mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=20 ad=1.16 as=0.58 pd=9.16 ps=4.58 $ low gm against the pair

* LOW CLAMP
* The follower holds the first-stage output a few hundred millivolts under the trip of
* XMN3, so the ramp delay stays short after a large overdrive. XMN4 makes the level track XMN3.
XMP5 clampg VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ unit, clamp reference
XMN5 clampg clampg clampm VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of XMN6
XMN4 clampm clampm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.7 L=5 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ twice XMN3, sets clamp level
XMN6 VDD clampg first VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower, holds first up

* SECOND STAGE
* The leaker is a stack of long devices with the gate at VSS, so BELOW stays high when
* the tail current is gone. Its current still grows with VDD and moves the trip of XMN3.
* XMN7 opens the second stage while the mirror carries no current, which holds BELOW
* high when VDD is too low for the input pair even though the bias already runs.
XMN3 BELOW first enable VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=5 ad=0.247 as=0.247 pd=2.28 ps=2.28 $ trip near mirror balance, small gate
XMN7 enable mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, small drop when on
XMP4 BELOW VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=10 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ 6 units
XML1 BELOW VSS leak1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ leaker, stack of 16
XML2 leak1 VSS leak2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ leaker, stack of 16
XML3 leak2 VSS leak3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ leaker, stack of 16
XML4 leak3 VSS leak4 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ leaker, stack of 16
XML5 leak4 VSS leak5 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ leaker, stack of 16
XML6 leak5 VSS leak6 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ leaker, stack of 16
XML7 leak6 VSS leak7 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ leaker, stack of 16
XML8 leak7 VSS leak8 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ leaker, stack of 16
XML9 leak8 VSS leak9 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ leaker, stack of 16
XML10 leak9 VSS leak10 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ leaker, stack of 16
XML11 leak10 VSS leak11 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ leaker, stack of 16
XML12 leak11 VSS leak12 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ leaker, stack of 16
XML13 leak12 VSS leak13 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ leaker, stack of 16
XML14 leak13 VSS leak14 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ leaker, stack of 16
XML15 leak14 VSS leak15 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ leaker, stack of 16
XML16 leak15 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ leaker, stack of 16

* OUTPUT FEEDBACK
* A small sink on the first stage while BELOW is high gives about 10 mV of trip hysteresis,
* which holds the decision against the kick of the divider's hysteresis switches.
XMH1 first BELOW hold VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ switch
XMH2 hold VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=9 ad=0.145 as=0.29 pd=1.29 ps=2.58 $ 1/36 unit

.ends baotrip_comparator
