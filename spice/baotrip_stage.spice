.subckt baotrip_stage TAP VSS A B

* BRANCH RESISTORS
* One width for both R1 and for R2, so that their ratios track. (R1 + 2 Rth) / R2 sets the PTAT gain.
* Every resistor is a chain of equal 14.51 um segments, interleaved in one row with a dummy at
* each end. With the head resistance of each segment, 34 and 5 of them stay within 0.1% of the
* single bodies of 494.2 and 72.75 um.
XR1A_01 TAP r1a_01 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51   $ R1 = 34 segments, 0.73 Mohm
XR1A_02 r1a_01 r1a_02 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_03 r1a_02 r1a_03 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_04 r1a_03 r1a_04 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_05 r1a_04 r1a_05 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_06 r1a_05 r1a_06 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_07 r1a_06 r1a_07 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_08 r1a_07 r1a_08 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_09 r1a_08 r1a_09 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_10 r1a_09 r1a_10 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_11 r1a_10 r1a_11 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_12 r1a_11 r1a_12 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_13 r1a_12 r1a_13 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_14 r1a_13 r1a_14 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_15 r1a_14 r1a_15 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_16 r1a_15 r1a_16 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_17 r1a_16 r1a_17 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_18 r1a_17 r1a_18 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_19 r1a_18 r1a_19 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_20 r1a_19 r1a_20 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_21 r1a_20 r1a_21 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_22 r1a_21 r1a_22 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_23 r1a_22 r1a_23 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_24 r1a_23 r1a_24 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_25 r1a_24 r1a_25 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_26 r1a_25 r1a_26 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_27 r1a_26 r1a_27 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_28 r1a_27 r1a_28 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_29 r1a_28 r1a_29 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_30 r1a_29 r1a_30 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_31 r1a_30 r1a_31 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_32 r1a_31 r1a_32 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_33 r1a_32 r1a_33 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1A_34 r1a_33 A VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51

XR1B_01 TAP r1b_01 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51   $ R1, equal to the other branch
XR1B_02 r1b_01 r1b_02 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_03 r1b_02 r1b_03 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_04 r1b_03 r1b_04 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_05 r1b_04 r1b_05 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_06 r1b_05 r1b_06 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_07 r1b_06 r1b_07 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_08 r1b_07 r1b_08 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_09 r1b_08 r1b_09 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_10 r1b_09 r1b_10 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_11 r1b_10 r1b_11 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_12 r1b_11 r1b_12 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_13 r1b_12 r1b_13 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_14 r1b_13 r1b_14 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_15 r1b_14 r1b_15 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_16 r1b_15 r1b_16 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_17 r1b_16 r1b_17 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_18 r1b_17 r1b_18 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_19 r1b_18 r1b_19 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_20 r1b_19 r1b_20 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_21 r1b_20 r1b_21 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_22 r1b_21 r1b_22 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_23 r1b_22 r1b_23 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_24 r1b_23 r1b_24 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_25 r1b_24 r1b_25 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_26 r1b_25 r1b_26 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_27 r1b_26 r1b_27 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_28 r1b_27 r1b_28 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_29 r1b_28 r1b_29 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_30 r1b_29 r1b_30 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_31 r1b_30 r1b_31 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_32 r1b_31 r1b_32 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_33 r1b_32 r1b_33 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR1B_34 r1b_33 B VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51

XR2_01 B r2_01 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51   $ R2 = 5 segments, delta-VBE over R2 sets 0.5 uA
XR2_02 r2_01 r2_02 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR2_03 r2_02 r2_03 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR2_04 r2_03 r2_04 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XR2_05 r2_04 E8 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51

* ROW END DUMMIES
XRD_1 VSS VSS VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51
XRD_2 VSS VSS VSS sky130_fd_pr__res_xhigh_po W=1.41 L=14.51

* UNIT DEVICE Q1
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40

* EIGHT UNITS Q8
* Written as separate instances so that each draws its own mismatch.
XQ8A VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8B VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8C VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8D VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8E VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8F VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8G VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8H VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* DUMMY RING
* Sixteen units around the 3 x 3 array, all terminals on VSS.
XQD01 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD02 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD03 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD04 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD05 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD06 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD07 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD08 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD09 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD10 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD11 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD12 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD13 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD14 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD15 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD16 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends baotrip_stage
