.subckt column_slice BL BLB VDDC VDDD WL0 WL1 WL2 WL3 VG0 VG1 VG2 VG3 PRE_N WEP WAS D SAE Q VDD VSS
XQUAD BL BLB WL0 WL1 WL2 WL3 VG0 VG1 VG2 VG3 VDDC VDDD VDD VSS cell_quad
XPRE BL BLB PRE_N VDD precharge
XWD BL BLB D WEP WAS VDDC VDDD VDD VSS write_driver
XSA BL BLB SAE Q VDD VSS sense_amp
.ends
