* The cells of a made-up bench: the inverter with its areas comes first, so the plain copy after it
* is a redefinition that ngspice ignores
.subckt inv_a A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.109 pd=1.36 as=0.109 ps=1.36 w=0.42 l=0.15
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.166 pd=1.8 as=0.166
+ ps=1.8 w=0.64 l=0.15
.ends inv_a
.subckt block A Y VDD VSS
X1 A Y VDD VSS inv_a
.ends block
.subckt inv_a A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends inv_a
.subckt unused A VSS
X0 A A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends unused
