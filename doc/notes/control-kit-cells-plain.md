# The kit cells inside control were simulated without junction areas

Seen: the cells.spice that signoff wrote for the read bench (`signoff sim signoff/achquad.toml read
--corner tt_27C_1v80` on a clean clone of 41d64a4, 27 December 2026) took dfxtp_1, buf_2,
dlclkp_2 and inv_2 from their extracted layouts, and the 14 kit cells that control instantiates
(clkbuf_8, dlxtn_1, xor2_2, inv_1, nor2_1, nand4_2, inv_6, nor2b_1, a21oi_1, buf_8, and2_4,
buf_16, dlygate4sd3_1, and2b_2) from the kit's plain netlists, after control's schematic, with no
ad, as, pd or ps. tests/check_junctions.py over that run folder finds 198 of the 458 transistors in
the subcircuits that it simulates without junction areas, all in those 14 cells. They hold the
clock buffer, the dummy path's latch and XOR, the word-line enable, PRE_N, WEP and the seven delay
cells of the assist strobe, so every figure that runs through them was early: CLK to the word line,
read access, the write's word-line width, the assist strobe and the shortest clock.

Cause: signoff builds a bench's netlist from the cells that its deck instantiates. A cell of the
configuration's [library] list is given by its schematic with the kit's plain cell netlists under
it, and the walk that finds the kit cells to take from their layouts stops at such a cell. control
was on that list, so the [[cell]] entries of its 14 kit cells were never used. The model bench and
the two benches of benches/timing.toml listed the kit cells that they simulate, and none of the 14.

Fix: control, which is a netlist of kit cells, is off the [library] list, and the macro benches
include cells/control.spice as they include cells/achquad.spice (scripts/gen_benches.py); the model
bench and the timing benches include it in their decks and list the 14 cells. `make test` runs
tests/check_junctions.py over every run folder of the sign-off, and `make timing` over its own, and
it fails where a transistor that a bench simulates has no junction areas. The same read bench on the
mended tree simulates 18 kit cells, all from their layouts, and gave an access of 2.761 ns and a
read energy of 11.88 pJ at tt_27C_1v80 (`signoff sim`, working tree of 27 December 2026).
