.subckt replica WLEN RDEN PRE_N RWL SAE VDD VSS

* REPLICA WORD LINE
* Same stages as WLEN to a word line, with RDEN on the predecoder input so RWL
* stays low in writes. Quarter driver on a quarter load. The full-size stages
* before it keep their full loads, so RWL tracks the word line within 20 ps.
XH RDEN VDD WLEN RWL_H_N VDD VSS replica_nand3
XHI RWL_H_N RWL_H VDD VSS replica_inv
CH RWL_H VSS 26f ; rest of a predecode line: three NAND inputs and the wire
XR RWL_H VDD RWL_B VDD VSS replica_nand2
XD RWL_B RWL VDD VSS replica_wl_driver
CB RWL_B VSS 19f ; other three quarters of a driver's gate
CRWL RWL VSS 40f ; quarter of a 257 fF word line, less the replica gates

* REPLICA BITLINE
XPRE RBL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
CRBL RBL VSS 11f ; 55 um of bitline
* off cells: their node on the replica side holds 1, so they add junctions without leakage
XOFF0 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XOFF1 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XOFF2 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XOFF3 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XOFF4 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XOFF5 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XOFF6 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XOFF7 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XOFF8 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XOFF9 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XOFF10 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XOFF11 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XOFF12 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XOFF13 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XOFF14 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XOFF15 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54

* 2 CONDUCTING CELLS
* Access and pull-down mirror the bitcell's N5 and N1. Both cells share one footer
* finger of the cell_quad size.
XA0 RBL RWL RA0 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XN0 RA0 VDD RVG VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.864 as=0.864 pd=6.94 ps=6.94
XA1 RBL RWL RA1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XN1 RA1 VDD RVG VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.864 as=0.864 pd=6.94 ps=6.94
XF RVG RWL VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.16 ad=2.16 as=2.16 pd=16.54 ps=16.54

* DETECTOR AND SAE DRIVER
XDP DET RBL VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54 ; skewed to trip early on the falling bitline
XDN DET RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XG DET RDEN SAE_N VDD VSS replica_sae_nand
XSP0 SAE SAE_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XSP1 SAE SAE_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XSP2 SAE SAE_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XSP3 SAE SAE_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XSN0 SAE SAE_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XSN1 SAE SAE_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
CSAE SAE VSS 16f ; 80 um along the sense amplifiers
.ends

* copy of row_decoder_nand3
.subckt replica_nand3 A B C Y VDD VSS
XN1 Y C M1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
XN2 M1 B M2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
XN3 M2 A VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
.ends

* copy of row_decoder_inv
.subckt replica_inv A Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
.ends

* copy of row_decoder_nand2
.subckt replica_nand2 L E Y VDD VSS
XN1 Y L M VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XN2 M E VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XP1 Y L VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
XP2 Y E VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
.ends

* quarter of row_decoder_driver
.subckt replica_wl_driver A Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.878 as=0.878 pd=7.04 ps=7.04
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.338 as=0.338 pd=3.04 ps=3.04
.ends

* drives the 10 um SAE driver
.subckt replica_sae_nand A B Y VDD VSS
XN1 Y A M VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XN2 M B VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
.ends
