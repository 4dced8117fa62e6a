* half of the driver, also the replica's and the word-line copy's driver
.subckt row_decoder_driver_finger A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.674 as=1.674 pd=12.94 ps=12.94
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.648 as=0.648 pd=5.34 ps=5.34
.ends
