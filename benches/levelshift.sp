baotrip level shifters and VCCD-present detector at one VDD
.include ../spice/baotrip_levelshift.spice
.param vdd=3.3 vccd=1.8

* TIMING
* VCCD rises from 0.2 V and falls back to 0.5 V at 1 V/ms, so both detector thresholds are
* read on a slow ramp. The shifters' edges come between the two ramps, 20 us apart.
.param rate=1e3 vstart=0.2 vend=0.5
.param ton=0.2m tup={ton+10u+(vccd-vstart)/rate}
.param e1={tup+50u} e2={e1+20u} e3={e2+20u} e4={e3+20u} e5={e4+20u}
.param tdown={e5+(vccd-vend)/rate} tzero={tdown+10u} tend={tzero+50u}

* SUPPLIES
* The shifters have their own ammeter on VDD.
Rsupply vsrc vdd 10
Vsupply vsrc 0 PWL(0 0 100u {vdd})
Vidd vdd vdd_shift 0
Rvccd vccds vccd 1
Vvccd vccds 0 PWL(0 0 {ton} 0 {ton+10u} {vstart} {tup} {vccd} {e5} {vccd} {tdown} {vend} {tzero} 0 {tend} 0)

* SHIFTERS UNDER TEST
Xshift vdd_shift 0 vccd rst tm_core rst_n tm baotrip_levelshift

* TEST MODE FROM THE CONTROLLER
* TM_CORE follows VCCD while it is selected, as a controller in an unknown state can do
* during the ramps.
Vtmsel tmsel 0 PWL(0 1 {e1} 1 {e1+1n} 0 {e2} 0 {e2+1n} 1)
Btmc tmcs 0 V = v(vccd)*v(tmsel)
Rtmc tmcs tm_core 2k
Cw_tm_core tm_core 0 10f

* DETECTOR RESET
Vrstsel rstsel 0 PWL(0 0 {e3} 0 {e3+1n} 1 {e4} 1 {e4+1n} 0)
Brst rsts 0 V = v(vdd)*v(rstsel)
Rrst rsts rst 2k
Cw_rst rst 0 20f

* TM LOAD
* Copies of the gates that TM drives, the TMB inverter of baotrip_divider (XMM1N, XMM1P)
* and the TRIP gate of baotrip_output (XMtp1, XMtp2, XMtn1, XMtn2), with BELOWD low as in
* normal operation. The whole detector is TM's load in the vccd_absent bench.
XMm1n tmb tm 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMm1p tmb tm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtp1 tripb 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtn1 tripb 0 tnm 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtn2 tnm tm 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtp2 tripb tm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ctripb tripb 0 3f
Cw_tm tm 0 20f

* CONTROLLER LOAD
* One kit flip-flop stands for the seventeen of the controller, and the other sixteen reset
* pins are their 1.623 fF each from the kit's typical library. Its clock loads a 1 before
* the reset pulse and again after it.
Vtick tick 0 PWL(0 0 {e2+5u} 0 {e2+5u+2n} 1 {e2+7u} 1 {e2+7u+2n} 0 {e4+5u} 0 {e4+5u+2n} 1 {e4+7u} 1 {e4+7u+2n} 0)
Btck tcks 0 V = v(vccd)*v(tick)
Rtck tcks tclk 2k
Xload tclk vccd rst_n 0 0 vccd vccd qload sky130_fd_sc_hd__dfrtp_1
Cpins rst_n 0 26f
Cw_rst_n rst_n 0 10f

* PROBE OF THE LOWEST LOGIC SUPPLY
* A kit flip-flop on a supply of its own toggles on a 1 MHz clock while that supply rises
* at 10 V/ms, so each clock period is 10 mV. It runs while VDD powers up.
Vlogic vlogic 0 PWL(0 0 10u 0 20u 0.2 140u 1.4 200u 1.4)
Vprobetick probetick 0 PULSE(0 1 20u 100p 100p 0.5u 1u 130)
Bprobeclk probeclks 0 V = v(vlogic)*v(probetick)
Rprobeclk probeclks probeclk 2k
Xprobe probeclk dprobe vlogic 0 0 vlogic vlogic qprobe sky130_fd_sc_hd__dfrtp_1
Xprobeinv qprobe 0 0 vlogic vlogic dprobe sky130_fd_sc_hd__inv_1

.save v(vdd) v(vccd) v(tm) v(tm_core) v(rst) v(rst_n) v(xshift.x) v(qload) v(vlogic) v(qprobe) v(probeclk) i(vidd)
.tran 10n {tend} 0 1u uic
.control
set num_threads=1
run
write levelshift.raw
.endc
.end
