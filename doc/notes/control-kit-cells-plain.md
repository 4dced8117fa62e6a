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

What moved (clean-clone CI run of eaf46b0 against that of 0a29ee2, extracted slice): read access
4.19 to 4.44 ns at ss_n40C_1v62 and 2.61 to 2.76 ns at tt_27C_1v80, CLK to the word line 2.62 to
2.87 ns at ss_n40C_1v62, read energy 11.60 to 11.88 pJ at tt_27C_1v80 (control's branch 1.33 to
1.56 pJ), and the assist strobe WAS, now 2.95 to 4.32 ns wide, so that VDDC is back at 90% only
after WEP has fallen at tt_27C_1v80, ss_n40C_1v62 and fs_n40C_1v62 (own row assist_recovery,
missed and listed). make timing's clock bench (commit eaf46b0) gives a shortest period at 50% duty of
7.29 ns at ss_n40C_1v62, 5.26 ns at fs_n40C_1v62 and 2.46 ns at ff_105C_1v98, against 6.38, 4.85
and 2.21 ns before: at those earlier periods a write is lost at all three corners.

A second fault of the first cut of the check: the CI run of eaf46b0 ended with both sign-offs OPEN
on their pending rows, and then tests/check_junctions.py failed on the six run folders of benches
that run no SPICE deck (the self-test's Icarus and flow benches, mirror_caps), which hold only the
cells.spice and header.spice that signoff writes. Fix (3d61cb9): such a folder is listed as
simulating none, and the check fails only where no folder holds a deck.
