* two fingers on a 123 fF word line: 16 columns of 2.78 fF wire and 4.9 fF of gates
.subckt row_decoder_driver A Y VDD VSS
XF1 A Y VDD VSS row_decoder_driver_finger
XF2 A Y VDD VSS row_decoder_driver_finger
.ends
