.subckt cell_quad BL BLB WL0 WL1 WL2 WL3 VG0 VG1 VG2 VG3 VDDC VDDD VDD VSS

* CELLS
X0 BL BLB WL0 VG0 VDDC VDDD VDD VSS bitcell
X1 BL BLB WL1 VG1 VDDC VDDD VDD VSS bitcell
X2 BL BLB WL2 VG2 VDDC VDDD VDD VSS bitcell
X3 BL BLB WL3 VG3 VDDC VDDD VDD VSS bitcell

* FOOTER FINGERS
* One finger per word in each column, so 16 in parallel carry a whole word read.
* Above the minimum length, which leaks about ten times more per micron at 0.15, and at the
* access devices' length, so the footer turns on with them on a slow word-line edge.
XF0 VG0 WL0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54
XF1 VG1 WL1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54
XF2 VG2 WL2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54
XF3 VG3 WL3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54

* STANDBY CLAMPS
* With the 8.0/0.16 footer of an earlier cell the footer alone let VG float to 0.73 V at ff_105C_1v98 and 0.39 V at tt_27C_1v80,
* because the off pull-downs of the high nodes see no negative gate bias. A diode per
* word in each column holds VG under 0.25 V in standby and barely conducts in a read.
XC0 VG0 VG0 VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XC1 VG1 VG1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XC2 VG2 VG2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XC3 VG3 VG3 VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
.ends
