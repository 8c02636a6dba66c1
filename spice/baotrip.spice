.subckt baotrip VDD VSS VCCD RESETN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST TCLK TRIP DLY SEL5

Xanalog VDD VSS RESETN TRIP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TM RST DLY SEL5 baotrip_analog
Xlevelshift VDD VSS VCCD RST TM_CORE RST_N_CORE TM baotrip_levelshift
Xtestctl TCLK TEST RST_N_CORE TM_CORE VCCD VSS baotrip_testctl

* WIRE LOADS
Cw_rst RST VSS 20f                $ wire load estimate, output stage to shifters
Cw_tm TM VSS 20f                  $ wire load estimate, up-shifter to divider and output stage
Cw_tm_core TM_CORE VSS 10f        $ wire load estimate, controller to up-shifter
Cw_rst_n_core RST_N_CORE VSS 10f  $ wire load estimate, down-shifter to controller
Cw_test TEST VSS 10f              $ wire load estimate, pad to controller
Cw_tclk TCLK VSS 10f              $ wire load estimate, pad to controller
.ends baotrip
