* half of the driver, also the replica's and the word-line copy's driver
.subckt row_decoder_driver_finger A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.878 as=0.878 pd=7.04 ps=7.04
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.338 as=0.338 pd=3.04 ps=3.04
.ends
