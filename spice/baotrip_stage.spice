.subckt baotrip_stage TAP VSS A B

* BRANCH RESISTORS
* One width for both R1 and for R2, so that their ratios track. (R1 + 2 Rth) / R2 sets the PTAT gain.
XR1A TAP A VSS sky130_fd_pr__res_xhigh_po W=1.41 L=494.2   $ R1, 0.73 Mohm
XR1B TAP B VSS sky130_fd_pr__res_xhigh_po W=1.41 L=494.2  $ R1, equal to the other branch
XR2 B E8 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=72.75     $ delta-VBE over R2 sets 0.5 uA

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

* WIRE LOADS
Cw_tap TAP VSS 20f   $ wire load estimate
Cw_a A VSS 15f       $ wire load estimate
Cw_b B VSS 15f       $ wire load estimate
Cw_e8 E8 VSS 10f    $ wire load estimate
.ends baotrip_stage
