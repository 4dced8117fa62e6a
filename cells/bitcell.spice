.subckt bitcell BL BLB WL VG VDD VSS

* OUTER PAIR
* P1 and P2 are kept near minimum length. A stronger P2 lifts B past the level that N6
* passes once C starts to fall, and that feedback completes a write at fs_n40C_1v62.
XP1 A D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.113 as=0.113 pd=1.38 ps=1.38  $ l=0.15 leaks 8 nA at ff_105C_1v98
XP2 B C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.113 as=0.113 pd=1.38 ps=1.38
XN1 A B VG VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.864 as=0.864 pd=6.94 ps=6.94  $ cell ratio 1.6
XN2 B A VG VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.864 as=0.864 pd=6.94 ps=6.94

* INNER PAIR
* N3 gated by B at its passed-1 level must pull C under VDD - |Vtp| against P3,
* so P3, P4 are minimum width with a long channel and N3, N4 are wide.
XP3 C D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.113 as=0.113 pd=1.38 ps=1.38
XP4 D C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.113 as=0.113 pd=1.38 ps=1.38
XN3 C B VG VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.620 as=1.620 pd=12.54 ps=12.54
XN4 D A VG VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.620 as=1.620 pd=12.54 ps=12.54

* ACCESS
XN5 A WL BL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.540 as=0.540 pd=4.54 ps=4.54
XN6 B WL BLB VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.540 as=0.540 pd=4.54 ps=4.54

.ends
