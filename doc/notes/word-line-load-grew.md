# Word-line driver sized for the first-cut cell

The decoder's driver (5 um PMOS, 2 um NMOS) and the replica's quarter loads were sized for a word line of 60 fF, measured with the first-cut cell (0.42 um access devices, 1.0/0.25 footer fingers). The refined cell has 2.0 um access devices and 8.0/0.16 footer fingers, and the same measurement now gives 0.463 pC at 1.8 V, or 257 fF per word line (scratch word-line load deck, tt_27C_1v80, schematic). With the old driver the word line would have been about four times slower, and the replica, still copying the light cell, would have fired SAE long before the real word line opened.

The driver is now four 3.25 um PMOS and four 1.25 um NMOS fingers, the row NAND2 and predecoder inverter were scaled up to drive it, and the replica and the word-line copy in control take a quarter of the new load. The replica cells copy the new N5, N1 and footer sizes. Any further change of the cell's access devices or footer moves the word-line load and must be followed here.

Later, with the narrow cell of the write assist (access 0.6/0.15, footer fingers 3.0/0.15), the
word line came down to about 94 fF (scratch charge deck, tt_27C_1v80, schematic,
doc/notes/read-energy-over-limit.md), and the driver went back to two fingers. The replica and the
word-line copy each take one finger on half a word line.
