* selfcal_ref: 0.8 V self-calibrating Banba reference
.subckt selfcal_ref VDD VSS CLK RST_N VREF DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
Xref VDD VSS CAL HOLD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF OUT GH ref_analog
Xcmp VDD VSS OUT GH CMPCLK CMP cmp_sa
Xsar VDD VSS CLK RST_N CMP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL HOLD CMPCLK DONE cal_sar

* wire estimates between blocks
Cw_trim5 TRIM5 VSS 15f
Cw_trim4 TRIM4 VSS 15f
Cw_trim3 TRIM3 VSS 15f
Cw_trim2 TRIM2 VSS 15f
Cw_trim1 TRIM1 VSS 15f
Cw_trim0 TRIM0 VSS 15f
Cw_cal CAL VSS 10f
Cw_hold HOLD VSS 10f
Cw_cmpclk CMPCLK VSS 10f
Cw_cmp CMP VSS 10f
.ends selfcal_ref
