.subckt write_driver BL BLB D WEP VDD VSS
* DATA AND ENABLE INVERTERS
XPD DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XND DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XPE WEPB WEP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XNE WEPB WEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* BL DRIVER
* Enable devices sit on the bitline, so an idle driver adds only one drain junction to each bitline.
* Two w=4.0 in series match the w=2.0 access device, so the bitline stays near VSS
* while the cell fights it at fs_n40C_1v62.
XPBL1 PBL DB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPBL2 BL WEPB PBL VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XNBL2 BL WEP NBL VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XNBL1 NBL DB VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54

* BLB DRIVER
XPBB1 PBB D VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPBB2 BLB WEPB PBB VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XNBB2 BLB WEP NBB VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
XNBB1 NBB D VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
.ends
