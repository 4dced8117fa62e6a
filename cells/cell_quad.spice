.subckt cell_quad BL BLB WL0 WL1 WL2 WL3 VG0 VG1 VG2 VG3 VDD VSS
X0 BL BLB WL0 VG0 VDD VSS bitcell
X1 BL BLB WL1 VG1 VDD VSS bitcell
X2 BL BLB WL2 VG2 VDD VSS bitcell
X3 BL BLB WL3 VG3 VDD VSS bitcell
* FOOTER FINGERS
XF0 VG0 WL0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.25 ad=0.27 as=0.27 pd=2.54 ps=2.54
XF1 VG1 WL1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.25 ad=0.27 as=0.27 pd=2.54 ps=2.54
XF2 VG2 WL2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.25 ad=0.27 as=0.27 pd=2.54 ps=2.54
XF3 VG3 WL3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.25 ad=0.27 as=0.27 pd=2.54 ps=2.54
* WIRE LOADS
CBL BL VSS 2.6f
CBLB BLB VSS 2.6f
CWL0 WL0 VSS 0.9f
CWL1 WL1 VSS 0.9f
CWL2 WL2 VSS 0.9f
CWL3 WL3 VSS 0.9f
CVG0 VG0 VSS 0.9f
CVG1 VG1 VSS 0.9f
CVG2 VG2 VSS 0.9f
CVG3 VG3 VSS 0.9f
.ends
