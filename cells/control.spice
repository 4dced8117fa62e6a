.subckt control CLK CE WE SAE RWL CLKI WLEN RDEN PRE_N WEP WAS VDD VSS

* CLOCK BUFFER
XCKB CLK VSS VSS VDD VDD CLKI sky130_fd_sc_hd__clkbuf_8
CCLKI CLKI VSS 8f ; 40 um to the six control and address registers and the data clock gate

* DUMMY ADDRESS PATH
* A toggle register gives an address-like edge every cycle, through the top level's
* inv_2 and the decoder's own low predecoder NOR2.
XTOG CLKI DUMMY_N VSS VSS VDD VDD DUMMY sky130_fd_sc_hd__dfxtp_1
XDINV DUMMY VSS VSS VDD VDD DUMMY_N sky130_fd_sc_hd__inv_2
XDGATE DUMMY_N VSS DUMMY_P VDD VSS row_decoder_nor2
XDLOAD DUMMY_N VSS DUMMY_SPARE VDD VSS row_decoder_nor2 ; second predecoder input on A_N
CDN DUMMY_N VSS 10f ; address wire from the registers
CDP DUMMY_P VSS 42f ; four row NAND inputs and 94 um of predecode wire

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
* WLEN runs 94 um along the decoder (22 fF). With the channel-routed slices on PRE_N a word
* line passed 0.4 V before PRE_N reached VDD/2 at ss_n40C_1v62, by about 60 ps, so 14 fF more
* delay the word lines.
CWLEN WLEN VSS 36f

* READ ENABLE
XRDEN WE CE VSS VSS VDD VDD RDEN sky130_fd_sc_hd__nor2b_1

* WORD LINE COPY
* The decoder's gates from WLEN to a word line, the last one at half the driver
* and load, so WL_COPY falls with the real word lines at the end of a write.
* WE gates it, so it stays low in reads, where RWL does its job.
XCNAND3 WE VDD WLEN COPY_H_N VDD VSS row_decoder_nand3
XCINV COPY_H_N COPY_H VDD VSS row_decoder_inv
CCH COPY_H VSS 37f ; rest of a predecode line: three NAND inputs and 94 um of wire
XCNAND2 COPY_H VDD COPY_WLB VDD VSS row_decoder_nand2
XCDRV COPY_WLB WL_COPY VDD VSS row_decoder_driver_finger
CCWB COPY_WLB VSS 12.1f ; the driver's other finger
CWLC WL_COPY VSS 62f ; half of a 123 fF word line
XWLCN WL_COPY VSS VSS VDD VDD WL_COPY_N sky130_fd_sc_hd__inv_1

* PRECHARGE RELEASE
* PRE_N is high from SETTLED until the word line has fallen: RWL falling
* after SAE in reads, WL_COPY falling after CLK in writes. RWL holds it
* on its own, so a read whose SAE comes after the clock's fall keeps
* precharge off until its word line is down.
XCEN CE VSS VSS VDD VDD CE_N sky130_fd_sc_hd__inv_1
XPRE1 SETTLED DONE_N RWL VSS VSS VDD VDD OPEN_N sky130_fd_sc_hd__a21oi_1
XPRE2 OPEN_N WL_COPY_N CE_N VSS VSS VDD VDD PRE sky130_fd_sc_hd__a21oi_1
XPREB PRE VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__buf_8
CPRE PRE_N VSS 2f ; 10 um to the first column, whose tiles carry the rest

* WRITE ENABLE
* Every column puts the gates of its write driver on WEP, so a buf_16 drives the row. With the
* channel-routed slices the and2_4 alone took 3 ns to raise WEP at ss_n40C_1v62.
XWEP PRE_N WE VSS VSS VDD VDD WEP_I sky130_fd_sc_hd__and2_4
XWEPB WEP_I VSS VSS VDD VDD WEP sky130_fd_sc_hd__buf_16
CWEP WEP VSS 2f ; 10 um to the first column, whose tiles carry the rest

* WRITE ASSIST STROBE
* WAS rises with WEP and falls seven delay gates later, about 3 ns at fs_n40C_1v62, once the
* written cell has flipped with mismatch. Each column's inner supply is then back before WEP
* ends, so the words not written spend less time on the collapsed supply.
XWAS1 WEP_I VSS VSS VDD VDD WAS_D1 sky130_fd_sc_hd__dlygate4sd3_1
XWAS2 WAS_D1 VSS VSS VDD VDD WAS_D2 sky130_fd_sc_hd__dlygate4sd3_1
XWAS3 WAS_D2 VSS VSS VDD VDD WAS_D3 sky130_fd_sc_hd__dlygate4sd3_1
XWAS4 WAS_D3 VSS VSS VDD VDD WAS_D4 sky130_fd_sc_hd__dlygate4sd3_1
XWAS5 WAS_D4 VSS VSS VDD VDD WAS_D5 sky130_fd_sc_hd__dlygate4sd3_1
XWAS6 WAS_D5 VSS VSS VDD VDD WAS_D6 sky130_fd_sc_hd__dlygate4sd3_1
XWAS7 WAS_D6 VSS VSS VDD VDD WAS_D7 sky130_fd_sc_hd__dlygate4sd3_1
XWASG WAS_D7 WEP_I VSS VSS VDD VDD WAS_I sky130_fd_sc_hd__and2b_2
XWASB WAS_I VSS VSS VDD VDD WAS sky130_fd_sc_hd__buf_8
CWAS WAS VSS 2f ; 10 um to the first column, whose tiles carry the rest
.ends
