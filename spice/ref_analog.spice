* ref_analog: the reference, its amplifier, trim and calibration switches
.subckt ref_analog VDD VSS CAL HOLD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF OUT GH

* reference
Xbias VDD VSS IBP IREF GH GHC bias_bm
Xcore VDD VSS G PC TX TY VREF bgr_core
Xstart VDD VSS G TX VREF IBP core_startup

* error amplifier and its trim
Xamp VDD VSS INP INN OUT FP FN IBP ea_fc
Xdac VDD VSS FP FN IREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_dac
Xsw VDD VSS CAL CALB HOLD HOLDB G GH GHC OUT TX TY INP INN cal_switch
Xcalb CAL VSS VSS VDD VDD CALB sky130_fd_sc_hd__inv_2
Xholdb HOLD VSS VSS VDD VDD HOLDB sky130_fd_sc_hd__inv_2

* wire estimates between blocks
Cw_calb CALB VSS 15f
Cw_holdb HOLDB VSS 15f
Cw_out OUT VSS 10f
Cw_gh GH VSS 15f
Cw_ghc GHC VSS 15f
Cw_tx TX VSS 10f
Cw_ty TY VSS 10f
Cw_iref IREF VSS 10f
Cw_ibp IBP VSS 10f
.ends ref_analog
