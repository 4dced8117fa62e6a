.subckt replica WLEN RDEN PRE_N RWL SAE VDD VSS

* REPLICA WORD LINE
* The decoder's own gates, with RDEN on the predecoder input so RWL stays low in writes.
* Half a driver on half a word line's load. The full-size stages before it keep their
* full loads, so RWL tracks the word line.
XH RDEN VDD WLEN RWL_H_N VDD VSS row_decoder_nand3
XHI RWL_H_N RWL_H VDD VSS row_decoder_inv
CH RWL_H VSS 37f ; rest of a predecode line: three NAND inputs and 94 um of wire
XR RWL_H VDD RWL_B VDD VSS row_decoder_nand2
XD RWL_B RWL VDD VSS row_decoder_driver_finger
CB RWL_B VSS 12.1f ; the driver's other finger
CRWL RWL VSS 57f ; half of a 123 fF word line, less the replica gates

* REPLICA BITLINE
XPRE RBL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
CRBL RBL VSS 22f ; 16 cell tiles of bitline
* 12 off cells: their node on the replica side holds 1, so they add junctions without leakage
XOFF0 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XOFF1 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XOFF2 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XOFF3 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XOFF4 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XOFF5 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XOFF6 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XOFF7 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XOFF8 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XOFF9 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XOFF10 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XOFF11 RBL VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.113 as=0.113 pd=1.38 ps=1.38

* 4 CONDUCTING CELLS
* Access, pull-down and footer finger mirror the bitcell's N5 and N1 and one cell_quad finger. Four
* of them fire SAE at a split of a few hundred millivolts, so the word line can fall before the
* read bitlines swing fully.
XA0 RBL RWL RA0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XN0 RA0 VDD RVG0 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XF0 RVG0 RWL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54
XA1 RBL RWL RA1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XN1 RA1 VDD RVG1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XF1 RVG1 RWL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54
XA2 RBL RWL RA2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XN2 RA2 VDD RVG2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XF2 RVG2 RWL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54
XA3 RBL RWL RA3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.113 as=0.113 pd=1.38 ps=1.38
XN3 RA3 VDD RVG3 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XF3 RVG3 RWL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.2 ad=0.54 as=0.54 pd=4.54 ps=4.54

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
CSAE SAE VSS 2f ; 10 um to the first column, whose tiles carry the rest
.ends

* drives the 10 um SAE driver
.subckt replica_sae_nand A B Y VDD VSS
XN1 Y A M VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XN2 M B VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
.ends
