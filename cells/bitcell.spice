.subckt bitcell BL BLB WL VG VDDC VDDD VDD VSS

* OUTER PAIR
* P1 and P2 are short so that P2 lifts B while C is still near a threshold in a write.
XP1 A D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.113 as=0.113 pd=1.38 ps=1.38  $ l=0.15 leaks 8 nA at ff_105C_1v98
XP2 B C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.113 as=0.113 pd=1.38 ps=1.38
XN1 A B VG VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54  $ cell ratio 3.2 over the 0.42/0.2 access device
XN2 B A VG VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* INNER PAIR
* P3 and P4 take their sources from the column's inner supplies. The write driver pulls the
* supply of the inner node that must fall to VSS for the whole write, so N3 or N4 never fights
* a pull-up and the node across rises at once through the other, still supplied, device.
* In a write at fs_n40C_1v62 N6 passes B only to about 0.65 V, so N3 finishes the fall of C
* near its threshold. N3 and N4 are wide, and P3 is short so that C starts lower.
XP3 C D VDDC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XP4 D C VDDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XN3 C B VG VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XN4 D A VG VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54

* ACCESS
* Minimum width, because the write assist carries the write and a wider device only adds read
* current. The footer's length, so the footer turns on with them on a slow word-line edge.
XN5 A WL BL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XN6 B WL BLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.113 as=0.113 pd=1.38 ps=1.38

.ends
