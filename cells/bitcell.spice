.subckt bitcell BL BLB WL VG VDD VSS
* OUTER PAIR
XP1 A D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XP2 B C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XN1 A B VG VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.184 as=0.184 pd=1.90 ps=1.90
XN2 B A VG VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.184 as=0.184 pd=1.90 ps=1.90
* INNER PAIR
XP3 C D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.113 as=0.113 pd=1.38 ps=1.38
XP4 D C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.113 as=0.113 pd=1.38 ps=1.38
XN3 C B VG VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XN4 D A VG VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
* ACCESS
XN5 A WL BL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XN6 B WL BLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
.ends
