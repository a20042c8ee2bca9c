* bittle_column: one column's periphery
.subckt bittle_column BL BLB PCHB WDE SAE CLK D Q VDD VDDA VSS
xpre BL BLB PCHB VDDA bittle_precharge
xwd BL BLB dl WDE VDDA VDD VSS bittle_wdrv
xsa BL BLB SAE out outb VDD VSS bittle_sa
xdo out outb Q VDD VSS bittle_dout
xdl D CLK dl dlb VDD VSS bittle_latch
.ends bittle_column
