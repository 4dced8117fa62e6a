.subckt row_decoder A0 A1 A2 A3 A0_N A1_N A2_N A3_N WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* LOW PREDECODER (A1 A0), ungated
XL0 A1 A0 L0 VDD VSS row_decoder_nor2
XL1 A1 A0_N L1 VDD VSS row_decoder_nor2
XL2 A1_N A0 L2 VDD VSS row_decoder_nor2
XL3 A1_N A0_N L3 VDD VSS row_decoder_nor2

* HIGH PREDECODER (A3 A2), gated by WLEN
* WLEN enters here only, so no word line can rise while WLEN is low,
* whatever the address registers do.
XH0 A3_N A2_N WLEN HN0 VDD VSS row_decoder_nand3
XHI0 HN0 H0 VDD VSS row_decoder_inv
XH1 A3_N A2 WLEN HN1 VDD VSS row_decoder_nand3
XHI1 HN1 H1 VDD VSS row_decoder_inv
XH2 A3 A2_N WLEN HN2 VDD VSS row_decoder_nand3
XHI2 HN2 H2 VDD VSS row_decoder_inv
XH3 A3 A2 WLEN HN3 VDD VSS row_decoder_nand3
XHI3 HN3 H3 VDD VSS row_decoder_inv

* PREDECODE WIRES
* 94 um along the decoder
CL0 L0 VSS 22f
CL1 L1 VSS 22f
CL2 L2 VSS 22f
CL3 L3 VSS 22f
CH0 H0 VSS 22f
CH1 H1 VSS 22f
CH2 H2 VSS 22f
CH3 H3 VSS 22f

* ROW NAND AND DRIVER
XR0 H0 L0 WLB0 VDD VSS row_decoder_nand2
XD0 WLB0 WL0 VDD VSS row_decoder_driver
XR1 H0 L1 WLB1 VDD VSS row_decoder_nand2
XD1 WLB1 WL1 VDD VSS row_decoder_driver
XR2 H0 L2 WLB2 VDD VSS row_decoder_nand2
XD2 WLB2 WL2 VDD VSS row_decoder_driver
XR3 H0 L3 WLB3 VDD VSS row_decoder_nand2
XD3 WLB3 WL3 VDD VSS row_decoder_driver
XR4 H1 L0 WLB4 VDD VSS row_decoder_nand2
XD4 WLB4 WL4 VDD VSS row_decoder_driver
XR5 H1 L1 WLB5 VDD VSS row_decoder_nand2
XD5 WLB5 WL5 VDD VSS row_decoder_driver
XR6 H1 L2 WLB6 VDD VSS row_decoder_nand2
XD6 WLB6 WL6 VDD VSS row_decoder_driver
XR7 H1 L3 WLB7 VDD VSS row_decoder_nand2
XD7 WLB7 WL7 VDD VSS row_decoder_driver
XR8 H2 L0 WLB8 VDD VSS row_decoder_nand2
XD8 WLB8 WL8 VDD VSS row_decoder_driver
XR9 H2 L1 WLB9 VDD VSS row_decoder_nand2
XD9 WLB9 WL9 VDD VSS row_decoder_driver
XR10 H2 L2 WLB10 VDD VSS row_decoder_nand2
XD10 WLB10 WL10 VDD VSS row_decoder_driver
XR11 H2 L3 WLB11 VDD VSS row_decoder_nand2
XD11 WLB11 WL11 VDD VSS row_decoder_driver
XR12 H3 L0 WLB12 VDD VSS row_decoder_nand2
XD12 WLB12 WL12 VDD VSS row_decoder_driver
XR13 H3 L1 WLB13 VDD VSS row_decoder_nand2
XD13 WLB13 WL13 VDD VSS row_decoder_driver
XR14 H3 L2 WLB14 VDD VSS row_decoder_nand2
XD14 WLB14 WL14 VDD VSS row_decoder_driver
XR15 H3 L3 WLB15 VDD VSS row_decoder_nand2
XD15 WLB15 WL15 VDD VSS row_decoder_driver
.ends
