* two fingers on a 94 fF word line
.subckt row_decoder_driver A Y VDD VSS
XF1 A Y VDD VSS row_decoder_driver_finger
XF2 A Y VDD VSS row_decoder_driver_finger
.ends
