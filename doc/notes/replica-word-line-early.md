# Replica word line ran ahead of the word line

The first replica copied the decoder's NAND3, inverter and NAND2 at full size but loaded them only with the quarter-size stages that follow. RWL crossed 50% about 100 ps before the selected word line at tt_27C_1v80 and 130 ps before it at ss_105C_1v62 (scratch timing testbench, schematic), so SAE was timed from a word line that had not yet opened.

The full-size stages now carry the rest of their real loads: the replica's predecode node gets three more row NAND inputs and the predecode wire, and the driver input gets the other three quarters of a driver's gate. The word-line copy in control got the same caps. With the refined cell (26 fF, 19 fF and 40 fF on the predecode node, driver input and RWL) RWL crosses 50% 8 ps after the word line at tt_27C_1v80 and 15 ps after it at ss_105C_1v62, and falls 22 to 31 ps after it, which is the safe side for the precharge release (scratch replica tracking deck, schematic).
