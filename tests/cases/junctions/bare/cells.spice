* The cells of a made-up bench: the inverter under the block comes without junction areas
.subckt block A Y VDD VSS
X1 A Y VDD VSS inv_a
.ends block
.subckt inv_a A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends inv_a
