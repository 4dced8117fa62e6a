# Row decoder, replica and control

The access cycle is self-timed from one clock edge. Control buffers CLK into CLKI for the input registers, waits for a dummy address path, then raises WLEN. The decoder opens one word line. In a read the replica fires SAE and the done latch ends WLEN, and in a write the word line stays up until CLK falls. Precharge is released when the cycle starts and returns only after the word line has fallen.

Every figure below comes from the schematic. Unless another source is named, it comes from the whole sign-off run `signoff run signoff/achquad.toml -j 4` of the present tree.

## Access cycle as built

- CLK is buffered by a sky130_fd_sc_hd__clkbuf_8 into CLKI, which carries 8 fF of wire (40 um) to the six control and address registers (CE, WE, A0 to A3), the data clock gate and the timing logic of control.
- The 16 data registers are clocked by CLKD from a dlclkp_2 gated by WE, with 16 fF of wire (80 um), so a read does not clock them. Four inv_2 give the address complements A0_N to A3_N.
- The dummy address path is a dfxtp_1 toggle register on CLKI, the inv_2 that copies the top level's address inverter (its output feeds the register's D) and the decoder's own row_decoder_nor2. A second NOR2 on DUMMY_N stands for the other predecoder input on A_N. DUMMY_N carries 10 fF of address wire and DUMMY_P 31 fF (four row NAND inputs and 55 um of predecode wire).
- A dlxtn_1 latch holds the path's output while CLKI is high. An xor2_2 of the two gives SETTLED, which rises once the new value is through the path and falls after CLKI falls.
- DONE is a NOR latch of two nor2_1, set by SAE and cleared when SETTLED falls. It keeps WLEN low after SAE has returned low.
- WLEN is SETTLED and CLKI and CE and not DONE (nand4_2 and inv_6), with 36 fF on it: 22 fF of wire (94 um) along the decoder, and 14 fF that keep the word lines behind PRE_N.
- The low predecoder (A1, A0) is four row_decoder_nor2 and is never gated. The high predecoder (A3, A2) is four row_decoder_nand3 with WLEN as the input next to the output, each followed by a row_decoder_inv. WLEN enters only here, so no word line can rise while WLEN is low, whatever the address registers do. Each predecode line carries 22 fF (94 um).
- Each row is a row_decoder_nand2, with the high predecode line as the late input next to the output, and a row_decoder_driver of two row_decoder_driver_finger.
- RDEN is CE and not WE (nor2b_1), from the registered values.
- The replica word line RWL runs through the decoder's own gate files, with RDEN in place of the address on the NAND3, so RWL never rises in a write. Its driver is one finger on half a word line's load, and the full-size stages before it carry the rest of their real loads, so RWL tracks the word line.
- RWL opens four replica cells on a replica bitline that carries 12 off access devices and 22 fF of wire. A skewed inverter detects the fall, and a NAND with RDEN drives the SAE driver.
- The word-line copy WL_COPY in control is the same chain with WE in place of the address, so it fires in writes only and falls with the real word line at the end of a write.
- PRE_N is CE and ((SETTLED and not DONE) or RWL or WL_COPY), from two a21oi_1 and a buf_8, with 16 fF of wire. It rises with SETTLED. In a read it falls once RWL has fallen after SAE, and in a write once WL_COPY has fallen after CLK.
- WEP is PRE_N and WE (and2_4 into a buf_16, 16 fF), so the write drivers and the write assist are held until precharge returns. The buf_16 drives the WEP wire of the 16 drawn slices.

CE from its register settles well before SETTLED rises, because SETTLED waits for a register, an inverter, a gate and the XOR. A cycle with CE low therefore never pulses PRE_N or WLEN, even when the previous cycle had CE high. RWL holds PRE_N high on its own, outside the SETTLED term, so a read whose SAE comes after the fall of CLK still keeps precharge off until its word line is down (W6 in doc/design_review.rst).

## Ports

| Block | Ports |
|---|---|
| row_decoder | A0 A1 A2 A3 A0_N A1_N A2_N A3_N WLEN WL0..WL15 VDD VSS |
| replica | WLEN RDEN PRE_N RWL SAE VDD VSS |
| control | CLK CE WE SAE RWL CLKI WLEN RDEN PRE_N WEP VDD VSS |
| row_decoder_nor2 | A B Y VDD VSS |
| row_decoder_nand3 | A B C Y VDD VSS (C next to the output) |
| row_decoder_inv | A Y VDD VSS |
| row_decoder_nand2 | L E Y VDD VSS (L next to the output) |
| row_decoder_driver, row_decoder_driver_finger | A Y VDD VSS |

In the macro, control takes the registered CE_Q and WE_Q on its CE and WE ports.

## Sizes

Widths in um, l = 0.15 um. A finger count is written as count x width.

| Stage | NMOS | PMOS | Load |
|---|---|---|---|
| Low predecoder NOR2 | 0.84 each | 2.0 each, in series | four row NANDs, 22 fF |
| High predecoder NAND3 | 1.5 each, in series | 1.0 each | inverter |
| Predecoder inverter | 1.5 | 3.0 | four row NANDs, 22 fF |
| Row NAND2 | 2.0 each, in series | 1.5 each | driver |
| Word-line driver | 2 x 2.4 | 2 x 6.2 | word line, 123 fF |
| Replica driver | 2.4 | 6.2 | RWL, 57 fF and the replica cells |
| Word-line copy driver | 2.4 | 6.2 | WL_COPY, 62 fF |
| Replica cell access, pull-down, footer finger | 4 x (0.42/0.2, 1.0/0.15, 2.0/0.2) | | mirror N5, N1 and one cell_quad finger |
| Replica off cells | 12 x 0.42/0.2 | | gates at VSS, far side at VDD |
| Replica precharge | | 1.0 | |
| Detector inverter | 0.42 | 2.0 | |
| SAE NAND | 2.0 each, in series | 1.0 each | SAE driver |
| SAE driver | 2 x 1.0 | 4 x 2.0 | 16 sense amplifiers with 6.6 fF of wire each, and 2 fF |

The replica's predecode node and the copy's carry 37 fF for the rest of a predecode line (three NAND inputs and the wire), and each single-finger driver input carries 12.1 fF for the missing finger. WLEN carries 36 fF, 22 fF of wire and 14 fF that delay the word lines behind PRE_N. The replica's pull-downs have their gates at VDD, so the four replica cells conduct whenever RWL is high, and the replica bitline carries 22 fF, 16 cell tiles of bitline.

Control uses kit cells for its logic: clkbuf_8 (CLKI), dfxtp_1 and inv_2 (dummy path), dlxtn_1, xor2_2, three inv_1, two nor2_1 (done latch), nand4_2 with inv_6 (WLEN), nor2b_1 (RDEN), two a21oi_1 with buf_8 (PRE_N) and and2_4 with buf_16 (WEP). The top level adds 22 dfxtp_1, the dlclkp_2, four inv_2 and 16 buf_2 on Q.

The word-line load is about 123 fF: 16 columns of 2.78 fF of wire (cell tile, cells/quad_wires.spice) and 4.9 fF of gates. The driver fingers were doubled for the 178 fF of the channel-routed slice and kept, and the replica and the copy take half of the present load. The periphery's wire loads and their derivation are in doc/layout.md. A change of the cell's access devices or footer moves this load, and the driver, the replica cells and the half loads must follow it (doc/notes/word-line-load-grew.md).

## Timing

The read testbench simulates achquad_core with each supply branch on its own source and every input through a buf_2. Each Q drives a dfxtp_1 and 10 fF. CLK has a 10 ns period with a 5 ns high phase. The testbench writes word 15 with 0, reads it, writes 1, reads it, writes 0 and reads it. Times are from CLK at the pin to the 50% point of WL15, RWL, SAE or the last Q to change, all at 50% of VDD. wl_width_ns comes from the read of 1 and write_wl_width_ns from the write of 1. access_ns is the later of the reads of 1 and 0.

| Figure | tt_27C_1v80 | ss_n40C_1v62 | fs_n40C_1v62 | sf_105C_1v98 | ff_105C_1v98 |
|---|---|---|---|---|---|
| access_ns | 2.00 | 3.08 | 2.39 | 1.77 | 1.58 |
| wl_ns | 1.25 | 1.94 | 1.46 | 1.12 | 0.99 |
| rwl_ns | 1.28 | 2.00 | 1.51 | 1.15 | 1.02 |
| sae_ns | 1.59 | 2.45 | 1.89 | 1.40 | 1.25 |
| SAE after the word line (ns) | 0.33 | 0.51 | 0.43 | 0.28 | 0.25 |
| wl_width_ns, read | 0.92 | 1.37 | 1.13 | 0.82 | 0.74 |
| write_wl_width_ns | 4.33 | 3.82 | 4.14 | 4.42 | 4.50 |
| wl_precharge_overlap_ns | 0 | 0 | 0 | 0 | 0 |

RWL crosses 50% 23 ps (ff_105C_1v98) to 57 ps (ss_n40C_1v62) after the selected word line, so at every corner of the run SAE is timed from a word line that has already opened. The row read_access is met at 3.08 ns against 6 ns, and so is its 4 ns stretch at ss_n40C_1v62. The split at SAE and the VG of the word under read are in doc/column.md and doc/cell.md.

The read energy is the supply charge of each branch over the read cycles of 1 and 0 (10 ns each), averaged over the two.

| Branch (pJ) | tt_27C_1v80 | ss_n40C_1v62 | fs_n40C_1v62 | sf_105C_1v98 | ff_105C_1v98 |
|---|---|---|---|---|---|
| registers | 0.22 | 0.17 | 0.17 | 0.29 | 0.30 |
| control | 0.98 | 0.75 | 0.78 | 1.27 | 1.35 |
| replica | 0.86 | 0.67 | 0.69 | 1.08 | 1.11 |
| row | 0.51 | 0.40 | 0.41 | 0.65 | 0.88 |
| column | 4.77 | 3.96 | 3.86 | 5.97 | 6.37 |
| outputs | 0.47 | 0.37 | 0.37 | 0.57 | 0.60 |
| energy_pj | 7.82 | 6.33 | 6.28 | 9.83 | 10.61 |

The row read_energy bounds tt_27C_1v80 alone, at 8 pJ. How the first cut's 10.5 pJ came down is in doc/notes/read-energy-over-limit.md.

The retention testbench writes every word, holds 10 us of standby, and reads every word, with clocked CE-low cycles on both sides of standby and the address steps 0011 to 0100 and 0111 to 1000.

| Figure | tt_27C_1v80 | ss_n40C_1v62 | fs_n40C_1v62 | sf_105C_1v98 | ff_105C_1v98 | Limit |
|---|---|---|---|---|---|---|
| bit_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| q_write_changes | 0 | 0 | 0 | 0 | 0 | 0 |
| unselected_wl_mv | 5.91 | 3.40 | 4.59 | 7.36 | 8.42 | 200 |
| idle_pre_n_mv | 0.40 | 0.21 | 0.65 | 1.16 | 0.87 | 200 |
| wl_precharge_overlap_ns | 0 | 0 | 0 | 0 | 0 | 0 |

## Known limits

- Every read bitline swings fully before the word line falls, so the self-timed word line saves no bitline energy, and the read energy at tt_27C_1v80 is only 0.18 pJ under its limit (doc/notes/read-energy-over-limit.md).
- The data clock gate delays CLKD behind CLKI and lengthens the hold of the D pins. The delay cells that would restore it are not built, and no testbench changes D at its hold time (W5 in doc/design_review.rst).
- The RWL hold of precharge is built, but no read runs with a CLK high phase shorter than CLK to SAE (W6 in doc/design_review.rst).
- The read and retention testbenches have no mismatch. The crossings outside the five corners are in doc/corners.md.
