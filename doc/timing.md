# Row decoder, replica and control

The access cycle is self-timed from one clock edge. Control buffers CLK into CLKI for the input registers, waits for a dummy address path, then raises WLEN. The decoder opens one word line. In a read the replica fires SAE and the done latch ends WLEN, and in a write the word line stays up until CLK falls. Precharge is released when the cycle starts and returns only after the word line has fallen.

Unless a section names another run, every simulated figure below comes from the clean-clone CI run of commit 3d61cb9 (`bash .ci/run`, 27 December 2026), with the extracted slice in every column and the rest of the macro as schematic netlists.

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

The read testbench simulates achquad_core with each supply branch on its own source and every input through a buf_2. Each Q drives a dfxtp_1 and 10 fF. CLK has a 10 ns period with a 5 ns high phase. Word 15 starts at 0 and word 14 at 1, each cell held on its high nodes in the operating point alone. The testbench reads word 15, writes 1, reads it, writes 0 and reads it, reads word 14 in the next cycle, and after an idle cycle reads word 15 again. The dummy address register in control toggles every cycle, and in the cycles where its output rises, SETTLED and everything after it come later, so the reads of 1 and of 0 are timed on both phases of the toggle. Times are from CLK at the pin to the 50% point of the word line, RWL, SAE or the last Q to change, all at 50% of VDD. wl_ns, rwl_ns, sae_ns and wl_width_ns come from the slower of the two reads of 1, and write_wl_width_ns from the write of 1. access_ns is the latest of the four timed reads.

These figures come from the clean-clone CI run of commit 3d61cb9 (`bash .ci/run`, 27 December 2026), read bench, on the extracted slice with every kit cell, those inside control too, from its extracted layout and the rest of the macro as schematic netlists, without mismatch.

| Figure (ns) | tt_27C_1v80 | ss_n40C_1v62 | fs_n40C_1v62 | sf_105C_1v98 | ff_105C_1v98 |
|---|---|---|---|---|---|
| access_ns, latest of the four | 2.761 | 4.445 | 3.417 | 2.416 | 2.113 |
| read of 1 (access_up_ns) | 2.761 | 4.445 | 3.417 | 2.416 | 2.113 |
| read of 0 (access_down_ns) | 2.666 | 4.291 | 3.285 | 2.338 | 2.036 |
| read of 1, other phase (access_up_next_ns) | 2.666 | 4.233 | 3.246 | 2.339 | 2.076 |
| read of 0, other phase (access_down_next_ns) | 2.567 | 4.077 | 3.118 | 2.261 | 2.008 |
| wl_ns | 1.725 | 2.865 | 2.146 | 1.506 | 1.309 |
| rwl_ns | 1.765 | 2.936 | 2.196 | 1.539 | 1.335 |
| sae_ns | 2.118 | 3.463 | 2.626 | 1.855 | 1.610 |
| SAE after the word line | 0.393 | 0.598 | 0.480 | 0.349 | 0.300 |
| wl_width_ns, read | 1.130 | 1.710 | 1.363 | 1.007 | 0.891 |
| write_wl_width_ns | 4.138 | 3.562 | 3.909 | 4.276 | 4.346 |
| wl_precharge_overlap_ns | 0 | 0 | 0 | 0 | 0 |

RWL crosses 50% 26 ps (ff_105C_1v98) to 71 ps (ss_n40C_1v62) after the selected word line, so at every corner of the run SAE is timed from a word line that has already opened. The row read_access is met at 4.44 ns against 6 ns. Its 4 ns stretch at ss_n40C_1v62 is missed by every read: 4.29 and 4.44 ns in the cycles where the dummy address toggle rises, 4.08 and 4.23 ns on the other phase. The split at SAE and the VG of the word under read are in doc/column.md and doc/cell.md.

The read energy is the supply charge of each branch over the read cycles of 1 and 0 (10 ns each), averaged over the two, in the same run.

| Branch (pJ) | tt_27C_1v80 | ss_n40C_1v62 | fs_n40C_1v62 | sf_105C_1v98 | ff_105C_1v98 |
|---|---|---|---|---|---|
| registers | 0.47 | 0.37 | 0.37 | 0.57 | 0.61 |
| control | 1.56 | 1.23 | 1.25 | 1.93 | 1.99 |
| replica | 1.40 | 1.09 | 1.11 | 1.72 | 1.78 |
| row | 0.65 | 0.50 | 0.51 | 0.83 | 1.19 |
| column | 7.27 | 5.96 | 5.86 | 8.94 | 9.24 |
| outputs | 0.54 | 0.43 | 0.43 | 0.67 | 0.69 |
| energy_pj | 11.88 | 9.58 | 9.53 | 14.66 | 15.49 |

The row read_energy bounds tt_27C_1v80 alone, at 8 pJ, and is missed (signoff/pending). How the first cut's 10.5 pJ came down, and why the packed slice stays above the limit, are in doc/notes/read-energy-over-limit.md and doc/notes/packed-slice-attempts.md.

The retention testbench writes every word, holds 10 us of standby, and reads every word, with clocked CE-low cycles on both sides of standby and the address steps 0011 to 0100 and 0111 to 1000. Its figures, from the same run:

| Figure | tt_27C_1v80 | ss_n40C_1v62 | fs_n40C_1v62 | sf_105C_1v98 | ff_105C_1v98 | Limit |
|---|---|---|---|---|---|---|
| bit_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| q_write_changes | 0 | 0 | 0 | 0 | 0 | 0 |
| unselected_wl_mv | 5.04 | 3.58 | 4.28 | 5.67 | 6.07 | 200 |
| idle_pre_n_mv | 0.27 | 0.70 | 2.43 | 0.19 | 0.11 | 200 |
| wl_precharge_overlap_ns | 0 | 0 | 0 | 0 | 0 | 0 |

## Input setup and hold

Every input is registered on CLKI except D, whose registers run on CLKD from the data clock gate. Setup and hold are given at the macro's pins, from the 50% point of an input's edge to the 50% point of CLK's rising edge (setup) or from CLK to the input (hold). A negative setup means that the input may change after CLK has risen.

We take a register to capture when its output reaches the new value with a clock-to-Q, from its own clock (CLKI, or CLKD for D), no more than 10% longer than with the input moved half a cycle away from the edge. Setup is the latest input edge before CLK at which the register still captures, and hold is the earliest edge after CLK. WE is judged on its register and on the clock gate together: in a write the data registers must take D within the same 10%, and in a read they must not move. Both edge directions are run, and the table gives the worse one over every pin of the group.

| Pin group | Setup, ss_n40C_1v62 (ns) | Hold, ss_n40C_1v62 (ns) | Setup, ff_105C_1v98 (ns) | Hold, ff_105C_1v98 (ns) |
|---|---|---|---|---|
| CE | -0.008 | 0.196 | -0.049 | 0.090 |
| WE | 0.070 | 0.205 | -0.023 | 0.098 |
| A0..A3 | 0.092 | 0.265 | -0.028 | 0.111 |
| D0..D15 | -0.634 | 0.899 | -0.328 | 0.405 |

| Clock path (ns) | ss_n40C_1v62 | ff_105C_1v98 |
|---|---|---|
| CLK to CLKI | 0.208 | 0.112 |
| CLK to CLKD | 0.754 | 0.390 |
| CLKI to Q, fastest CE or address register | 0.622 | 0.256 |

These figures come from `make timing` on the working tree of 27 December 2026, whose input bench and netlists are those of commit eaf46b0 (bench input_timing of benches/timing.toml, run at ss_n40C_1v62, ff_105C_1v98 and fs_n40C_1v62). Its deck is reduced: schematic netlists of the hand-written blocks, and every kit cell (registers, clock buffer, clock gate, inverters, pin buffers, and the kit cells inside control) from its own layout, extracted with capacitance, so with its junction areas; tests/check_junctions.py passed on its run folders. It holds four copies of the input paths, each behind buf_2 pin drivers as in the whole-macro testbenches:

- control, with the clock buffer and every CLKI load inside it
- the 22 input registers, the address inverters and the dlclkp_2 with its 22 fF of CLKD wire
- the loads on the register outputs, which are control, the row decoder (WLEN held low) and on each D_Q a write driver with the 3.7 fF of D wire taken from the extracted slice

The replica and the columns are left out, since they load none of these nets. Each figure comes from 8 bisection steps over a 1.6 ns bracket, so it lies within 6.25 ps of the boundary. The copies are bisected together in the same runs. The same bench with the kit cells inside control from the kit's plain netlists (working tree of 26 December 2026) gave a D hold of 0.854 ns at ss_n40C_1v62 and 0.392 ns at ff_105C_1v98, and with every kit cell so (working tree of 25 December 2026) 0.685 ns and 0.322 ns.

The data clock gate puts CLKD 0.55 ns (ss) and 0.28 ns (ff) behind CLKI, which moves the whole D window late. D may arrive 0.63 ns after CLK at ss_n40C_1v62 but must then be held for 0.90 ns. A register that drives D from the same CLK edge changes its output one clock-to-Q after its clock, which for the kit's dfxtp_1 is 0.62 ns (ss) and 0.26 ns (ff) in this deck, or 0.83 ns and 0.37 ns behind a clock buffer like the macro's. Every one of these is shorter than the D hold, so such a path breaks the hold by up to 0.28 ns at ss and 0.15 ns at ff and writes the next cycle's data (W5 in doc/design_review.rst). The setup of D has room for a delay in front of its registers, as D may arrive after CLK at both corners. CE, WE and A hold for less than the clock-to-Q at both corners.

## Shortest clock

The whole macro is run with word 15 preset to 0xFFFF and the output latches' Q to 1, each held in the operating point alone (doc/notes/clock-bench-power-up.md), in a write of 0x0000, a read, a write of 0xFFFF, a read and a cycle with CE low, twice, all at the clock under test. The dummy address toggle flips every cycle, so with five cycles to a pair the second pair's reads fall on the other phase of the toggle, the one that settles later in half of them. Inputs move at CLK's fall, never sooner than 1 ns after its rise. A run passes when:

- Q holds the word read at the next rising edge, every bit within 10% of its rail
- both bitlines of every column are above 90% of VDD when the next word line passes 0.4 V
- no word line is above 0.4 V while precharge is on, from the first CLK edge

The period at 50% duty is bisected in 7 steps between 1.5 and 8 ns (51 ps), and the high phase, with the low phase held at 4 ns, in 6 steps between 0.5 and 4 ns (55 ps). High phases are given at the CLK pin. The runs have no cell mismatch, and the bench simulates every kit cell, those inside control too, from its extracted layout.

The clock bench of commit eaf46b0 (`signoff sim benches/timing.toml clock_period --corner ss_n40C_1v62,ff_105C_1v98,fs_n40C_1v62 -j 3` on 27 December 2026, which is `make timing`'s clock bench with fs_n40C_1v62 added; its deck carries device bypass, as the read bench's does; 50 min of wall time and 128 CPU-minutes for the three corners, tests/check_junctions.py passed on its run folders) gave, on the extracted slice:

| Figure (ns, at the CLK pin) | ss_n40C_1v62 | fs_n40C_1v62 | ff_105C_1v98 |
|---|---|---|---|
| shortest high phase, 4 ns low phase | 3.76 | 2.66 | 1.28 |
| shortest period at 50% duty | 7.29 | 5.26 | 2.46 |
| its high phase | 3.73 | 2.65 | 1.25 |
| CLK to SAE, 8 ns period | 3.46 | 2.63 | 1.61 |

The period is given at the source, whose edges the buf_2 in front of the pin passes on unchanged in period, and each figure lies within one search step (51 ps for the period, 55 ps for the high phase) above the boundary. In every failing step the read right after a write gave 16 wrong bits of Q at the next rising edge: the word written before it was lost, since reads whose own high phase was shorter still (3.05 ns at ss_n40C_1v62, next section) gave the right Q. The write needs its high phase, so the shortest period at ss_n40C_1v62 is set by the write and not by the 4.44 ns read access. The same bench with the kit cells inside control from the kit's plain netlists (commit 28de63f, not kept in the history and folded into 0a29ee2) gave a shortest period of 6.38 ns (ss), 4.85 ns (fs) and 2.21 ns (ff), at high phases of 3.27, 2.45 and 1.12 ns, and with every kit cell so (working tree of 25 December 2026) 5.11 ns (ss) and 2.06 ns (ff); none of these holds with the junction areas.

## Read with a short high phase

W6 in doc/design_review.rst asks for a read whose CLK high phase is shorter than CLK to SAE. The clock_period bench runs one at each corner, in an 8 ns period, with each read's high phase set 0.5 ns below the relaxed CLK to SAE (3.05 ns against 3.46 ns at ss, 2.15 ns against 2.63 ns at fs, 1.13 ns against 1.61 ns at ff, at the pin) and the writes at 4 ns.

In the run above Q was correct in all four reads at each corner, SAE rose in all four, no word line was above 0.4 V while precharge was on, and the bitlines were at VDD when the next word line rose. SAE still fires because the word line and RWL fall only after WLEN, which follows CLKI down through the decoder.

## Known limits

- Every read bitline swings fully before the word line falls, so the self-timed word line saves no bitline energy, and the read energy at tt_27C_1v80 misses its 8 pJ limit (signoff/pending, doc/notes/packed-slice-attempts.md).
- The data clock gate delays CLKD behind CLKI, so the D pins hold for 0.90 ns at ss_n40C_1v62 and 0.41 ns at ff_105C_1v98, longer than the clock-to-Q of a register on the same CLK edge. The delay cells that would restore it are not built (W5 in doc/design_review.rst).
- The read with a CLK high phase shorter than CLK to SAE (W6 in doc/design_review.rst) runs in `make timing`, outside CI, and only 0.5 ns below CLK to SAE.
- Setup and hold are run at ss_n40C_1v62 and ff_105C_1v98 only, and the shortest clock at those and fs_n40C_1v62, all without mismatch.
- The read and retention testbenches have no mismatch. The crossings outside the five corners are in doc/corners.md.
