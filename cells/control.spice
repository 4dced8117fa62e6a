.subckt control CLK CE WE SAE RWL CLKI WLEN RDEN PRE_N WEP VDD VSS

* CLOCK BUFFER
XCKB CLK VSS VSS VDD VDD CLKI sky130_fd_sc_hd__clkbuf_8
CCLKI CLKI VSS 24f ; 120 um to the 22 input registers

* DUMMY ADDRESS PATH
* A toggle register gives an address-like edge every cycle. Its inverter and
* gate copy the top level's inv_2 and the decoder's low predecoder NOR2.
XTOG CLKI DUMMY_N VSS VSS VDD VDD DUMMY sky130_fd_sc_hd__dfxtp_1
XDINV DUMMY VSS VSS VDD VDD DUMMY_N sky130_fd_sc_hd__inv_2
XDGATE DUMMY_N VSS DUMMY_P VDD VSS control_nor2
XDLOAD DUMMY_N VSS DUMMY_SPARE VDD VSS control_nor2 ; second predecoder input on A_N
CDN DUMMY_N VSS 10f ; address wire from the registers
CDP DUMMY_P VSS 31f ; four row NAND inputs and 55 um of predecode wire

* SETTLE DETECTOR
* The latch keeps last cycle's DUMMY_P while CLKI is high, so SETTLED rises once
* the new value is through the dummy path and falls after CLKI falls.
XHOLD DUMMY_P CLKI VSS VSS VDD VDD HELD sky130_fd_sc_hd__dlxtn_1
XSET DUMMY_P HELD VSS VSS VDD VDD SETTLED sky130_fd_sc_hd__xor2_2
XSETN SETTLED VSS VSS VDD VDD SETTLED_N sky130_fd_sc_hd__inv_1

* READ DONE LATCH
* Set by SAE, cleared when SETTLED falls. It keeps WLEN low after SAE has
* returned low, which happens once precharge is back.
XDONE SETTLED_N DONE_N VSS VSS VDD VDD DONE sky130_fd_sc_hd__nor2_1
XDONEN SAE DONE VSS VSS VDD VDD DONE_N sky130_fd_sc_hd__nor2_1

* WORD LINE ENABLE
XWLEN SETTLED CLKI CE DONE_N VSS VSS VDD VDD WLEN_N sky130_fd_sc_hd__nand4_2
XWLENB WLEN_N VSS VSS VDD VDD WLEN sky130_fd_sc_hd__inv_6
CWLEN WLEN VSS 16f ; 80 um to the decoder and the replica

* READ ENABLE
XRDEN WE CE VSS VSS VDD VDD RDEN sky130_fd_sc_hd__nor2b_1

* WORD LINE COPY
* Same stages as WLEN to a word line, the last one at a quarter of the driver
* and load, so WL_COPY falls with the real word lines at the end of a write.
XCNAND3 VDD VDD WLEN COPY_H_N VDD VSS control_nand3
XCINV COPY_H_N COPY_H VDD VSS control_inv
CCH COPY_H VSS 26f ; rest of a predecode line: three NAND inputs and the wire
XCNAND2 COPY_H VDD COPY_WLB VDD VSS control_nand2
XCDRV COPY_WLB WL_COPY VDD VSS control_wl_driver
CCWB COPY_WLB VSS 19f ; other three quarters of a driver's gate
CWLC WL_COPY VSS 62f ; quarter of a 257 fF word line
XWLCN WL_COPY VSS VSS VDD VDD WL_COPY_N sky130_fd_sc_hd__inv_1

* PRECHARGE RELEASE
* PRE_N is high from SETTLED until the word line has fallen: RWL falling
* after SAE in reads, WL_COPY falling after CLK in writes.
XCEN CE VSS VSS VDD VDD CE_N sky130_fd_sc_hd__inv_1
XPRE1 DONE_N RWL SETTLED VSS VSS VDD VDD OPEN_N sky130_fd_sc_hd__o21ai_1
XPRE2 OPEN_N WL_COPY_N CE_N VSS VSS VDD VDD PRE sky130_fd_sc_hd__a21oi_1
XPREB PRE VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__buf_8
CPRE PRE_N VSS 16f ; 80 um along the precharge row

* WRITE ENABLE
XWEP PRE_N WE VSS VSS VDD VDD WEP sky130_fd_sc_hd__and2_4
CWEP WEP VSS 16f ; 80 um along the write drivers
.ends

* copy of row_decoder_nor2
.subckt control_nor2 A B Y VDD VSS
XP1 M A VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XP2 Y B M VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
.ends

* copy of row_decoder_nand3
.subckt control_nand3 A B C Y VDD VSS
XN1 Y C M1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
XN2 M1 B M2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
XN3 M2 A VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
XP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
.ends

* copy of row_decoder_inv
.subckt control_inv A Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
.ends

* copy of row_decoder_nand2
.subckt control_nand2 L E Y VDD VSS
XN1 Y L M VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XN2 M E VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
XP1 Y L VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
XP2 Y E VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
.ends

* quarter of row_decoder_driver
.subckt control_wl_driver A Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.878 as=0.878 pd=7.04 ps=7.04
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.338 as=0.338 pd=3.04 ps=3.04
.ends
