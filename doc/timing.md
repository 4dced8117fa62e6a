# Row decoder, replica and control

The access cycle is self-timed from one clock edge. Control buffers CLK into CLKI for the 22 input registers, waits for a dummy address path, then raises WLEN. The decoder opens one word line, and in a read the replica closes it again through SAE. Precharge is released when the cycle starts and returns only after the word line has fallen.

## Access cycle as built

- CLK is buffered by a sky130_fd_sc_hd__clkbuf_8 into CLKI, which carries 24 fF of wire (120 um) and the 22 register clock pins.
- The dummy address path is a dfxtp_1 toggle register, the inv_2 that copies the top level's address inverter (its output feeds the register's D) and a NOR2 that copies the low predecoder gate with its load. A dlxtn_1 latch holds the path's output while CLKI is high. An XOR of the two gives SETTLED, which rises once the new value is through the path and falls shortly after CLK falls.
- WLEN is SETTLED and CLKI and CE and not DONE. DONE is a NOR latch set by SAE and cleared when SETTLED falls, so WLEN stays low after SAE has returned low.
- The decoder's low predecoder (A1, A0) is four NOR2 gates and is never gated. The high predecoder (A3, A2) is four NAND3 gates with WLEN as the third input, followed by inverters. WLEN enters only here, so no word line can rise while WLEN is low, whatever the address registers do. Each row is a NAND2 and an inverter driver.
- The replica word line RWL runs through copies of the NAND3, inverter and NAND2, with RDEN in place of the address on the NAND3, so RWL never rises in a write. Its driver is a quarter of a word-line driver on a quarter of a word line's load. The full-size copies carry the rest of their real loads so that RWL tracks the word line.
- RWL opens two replica cells on a replica bitline that carries the junctions of 16 off cells and 55 um of wire. A skewed inverter detects the fall, and a NAND with RDEN drives the SAE inverter.
- PRE_N is CE and (SETTLED and (not DONE or RWL), or WL_COPY). It rises with SETTLED. In a read it falls when RWL has fallen after SAE. In a write it falls when WL_COPY, a quarter-size copy of the word-line path inside control, has fallen after CLK. WEP is PRE_N and WE, so the write drivers are held until precharge returns.
- RDEN is CE and not WE, from the registered values.

Note that CE from its register settles well before SETTLED rises, because SETTLED waits for a register, an inverter, a gate and the XOR. A cycle with CE low therefore never pulses PRE_N or WLEN, even when the previous cycle had CE high. If SAE never fires in a read, WLEN still ends with CLK and precharge returns after WL_COPY, as in a write.

## Ports

| Block | Ports |
|---|---|
| row_decoder | A0 A1 A2 A3 A0_N A1_N A2_N A3_N WLEN WL0..WL15 VDD VSS |
| replica | WLEN RDEN PRE_N RWL SAE VDD VSS |
| control | CLK CE WE SAE RWL CLKI WLEN RDEN PRE_N WEP VDD VSS |

## Sizes

Widths in um, l = 0.15 um unless given. A finger count is written as count x width.

| Stage | NMOS | PMOS | Load |
|---|---|---|---|
| Low predecoder NOR2 | 0.84 each | 2.0 each, in series | four row NANDs, 11 fF wire |
| High predecoder NAND3 | 1.5 each, in series | 1.0 each | inverter |
| Predecoder inverter | 1.5 | 3.0 | four row NANDs, 11 fF wire |
| Row NAND2 | 2.0 each, in series | 1.5 each | driver |
| Word-line driver | 4 x 1.25 | 4 x 3.25 | word line, 257 fF |
| Replica and copy driver | 1.25 | 3.25 | a quarter of a word line |
| Replica cell access, pull-down | 2.0, 3.2 | | mirror bitcell N5 and N1 |
| Replica footer finger | 8.0, l = 0.16 | | mirrors one cell_quad finger |
| Replica precharge | | 2.0 | |
| Detector inverter | 0.42 | 2.0 | |
| SAE NAND | 2.0 each, in series | 1.0 each | SAE driver |
| SAE driver | 2 x 1.0 | 4 x 2.0 | 16 sense amplifiers, 16 fF wire |

Control uses kit cells for its logic: clkbuf_8 (CLKI), dfxtp_1 and inv_2 (dummy path), dlxtn_1, xor2_2, nor2_1, nand4_2 with inv_6 (WLEN), nor2b_1 (RDEN), o21ai_1 and a21oi_1 with buf_8 (PRE_N), and2_4 (WEP).

The word-line load was measured by charging one word line of 16 cell_quad columns from a source. It takes 0.463 pC at 1.8 V, or 257 fF with the footer gates (scratch word-line load deck, tt_27C_1v80, schematic). The replica's predecode node, driver input and word line carry 26 fF, 19 fF and 40 fF of plain capacitance, set in a scratch tracking deck so that RWL crosses 50% 8 ps (tt_27C_1v80) and 15 ps (ss_105C_1v62) after the word line and falls 22 to 31 ps after it, which is the safe side for the precharge release.

## Timing

All figures come from the scratch timing testbench (schematic). CLK is driven through a buf_2 at 10 ns and 50% duty, and the 22 registers sit on CLKI. One real column instance (column, with its precharge, write driver and sense amplifier) is on every word line, and the other 15 columns are lumped: 241 fF on each word line, 60 fF on PRE_N, 90 fF on WEP and 75 fF on SAE. Q0 goes through a buf_2 into a register and 10 fF. The cycles are write 0111 (D = 0), write 1000 (D = 1), read 0111, read 1000, two cycles with CE low, write 0011 (D = 0), read 0011 and read 1000. Times are from CLK at the pin, at 50% of VDD.

| Figure | tt_27C_1v80 | ss_105C_1v62 |
|---|---|---|
| CLK to CLKI | 0.139 ns | 0.209 ns |
| CLK to PRE_N high | 1.14 to 1.24 ns | 1.70 to 1.82 ns |
| CLK to word line 50% | 1.32 to 1.42 ns | 1.97 to 2.09 ns |
| RWL 50% after word line 50% | 9 to 10 ps | 19 ps |
| CLK to SAE | 1.58 to 1.68 ns | 2.35 to 2.47 ns |
| Word line to SAE | 0.26 ns | 0.38 ns |
| CLK to Q0 | 1.99 to 2.14 ns | 3.00 to 3.18 ns |
| Word-line width, read | 0.93 to 0.94 ns | 1.33 to 1.34 ns |
| Word-line width, write | 4.34 to 4.44 ns | 3.99 to 4.11 ns |
| CLK to PRE_N low, read | 2.63 to 2.73 ns | 3.87 to 3.99 ns |
| CLK to PRE_N low, write | 6.09 ns | 6.57 ns |
| CLK to WEP high, low | 1.49 to 1.58 ns, 6.32 ns | 2.21 to 2.32 ns, 6.92 ns |
| CLK to SAE low | 3.25 to 3.35 ns | 4.76 to 4.88 ns |
| Bitline split at SAE | 1698 to 1734 mV | 1499 to 1531 mV |
| Word line above 0.45 V while PRE_N is below 50% | 0 ns | 0 ns |
| PRE_N high before the word line reaches 0.45 V | 0.12 ns | 0.20 ns |
| Word line below 0.45 V before PRE_N falls, write, read | 0.27 ns, 0.32 ns | 0.41 ns, 0.49 ns |
| PRE_N, WLEN, SAE and word lines in CE-low cycles | 0 V | 0 V |
| Highest unselected word line, steps 0111 to 1000 and back | below 1 mV | below 1 mV |

Every read returned the written value, and Q0 held through both writes and both CE-low cycles at both corners.

The same testbench at the other three corners (schematic):

| Figure | fs_n40C_1v62 | sf_105C_1v98 | ff_105C_1v98 |
|---|---|---|---|
| CLK to word line 50% | 1.59 to 1.74 ns | 1.17 to 1.22 ns | 1.04 to 1.08 ns |
| Word line to SAE | 0.33 ns | 0.22 ns | 0.20 ns |
| CLK to SAE | 1.92 to 2.08 ns | 1.40 to 1.45 ns | 1.24 to 1.28 ns |
| CLK to Q0 | 2.43 to 2.65 ns | 1.76 to 1.84 ns | 1.56 to 1.63 ns |
| Bitline split at SAE | 1545 to 1572 mV | 1809 to 1856 mV | 1762 to 1815 mV |
| Word line above 0.45 V while PRE_N is below 50% | 0 ns | 0 ns | 0 ns |
| PRE_N high before the word line reaches 0.45 V | 0.15 ns | 0.11 ns | 0.10 ns |
| Word line below 0.45 V before PRE_N falls, write, read | 0.34 ns, 0.40 ns | 0.22 ns, 0.27 ns | 0.19 ns, 0.23 ns |
| PRE_N in CE-low cycles | 0 V | 0 V | 0 V |

Reads and Q0 hold were correct at all three.

## Known limits

- The refined cell reads much faster than the replica was planned for. The bitline falls at up to 6 V/ns (timing testbench with the bench precharge stand-in, tt_27C_1v80, schematic), which is about 150 uA into 25 fF. The split at SAE is therefore far above 100 mV at every corner run, and the bitline swings fully, because the word line needs 0.7 ns (tt_27C_1v80) to 0.95 ns (ss_105C_1v62) from SAE to close through the done latch, WLEN and the decoder. A full swing of one bitline in each of 16 columns costs about 1.3 pJ against the 1.0 pJ budget line, unless the word line is closed sooner.
- CLK to the word line at ss_105C_1v62 is up to 0.19 ns over the sum of its budget lines (1.9 ns). Word line to SAE is 0.12 ns inside its own line, so CLK to SAE is within 0.07 ns of its budget sum.
- The crossings outside the five corners have not been run, and the testbench has no mismatch. The smallest timing margin seen is 0.10 ns between PRE_N rising and the word line reaching 0.45 V (ff_105C_1v98).
- Any change of the cell's access devices or footer moves the word-line load. The driver, the replica cells and the quarter loads must then follow it.
