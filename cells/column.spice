.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15
+ PRE_N WEP WAS D SAE Q VDD VSS
XSLICE BL BLB VDDC VDDD WL0 WL1 WL2 WL3 VG0 VG1 VG2 VG3 PRE_N WEP WAS D SAE Q VDD VSS column_slice
XQUAD1 BL BLB WL4 WL5 WL6 WL7 VG4 VG5 VG6 VG7 VDDC VDDD VDD VSS cell_quad
XQUAD2 BL BLB WL8 WL9 WL10 WL11 VG8 VG9 VG10 VG11 VDDC VDDD VDD VSS cell_quad
XQUAD3 BL BLB WL12 WL13 WL14 WL15 VG12 VG13 VG14 VG15 VDDC VDDD VDD VSS cell_quad
XWIRES1 BL BLB VDDC VDDD WL4 WL5 WL6 WL7 VG4 VG5 VG6 VG7 VSS quad_wires
XWIRES2 BL BLB VDDC VDDD WL8 WL9 WL10 WL11 VG8 VG9 VG10 VG11 VSS quad_wires
XWIRES3 BL BLB VDDC VDDD WL12 WL13 WL14 WL15 VG12 VG13 VG14 VG15 VSS quad_wires
.ends
