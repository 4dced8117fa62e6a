# Bit cell and word footer

The bit cell is a Quatro-10T cell with four storage nodes. A and B are reached from BL and BLB through the access devices N5 and N6, and C and D form the inner pair. A stored 1 is A = C = 1 and B = D = 0. All four pull-downs return to the word's virtual ground VG, which a footer gated by the word line pulls to VSS only while the word is accessed. The outer pull-ups P1 and P2 sit on VDD. The inner pull-ups P3 and P4 take their sources from the column's inner supplies VDDC and VDDD, which the write driver holds at VDD outside writes and uses as a write assist (doc/column.md).

Each word's footer is split into 16 fingers, one in each column. cell_quad holds four cells of one column together with one footer finger and one standby clamp for each of their words.

Every figure below comes from the schematic. Unless another source is named, it comes from the whole sign-off run `signoff run signoff/achquad.toml -j 4` of the present tree.

## Sizes

| Device | Model | Drain, gate, source | W/L (um) |
|---|---|---|---|
| P1, P2 | pfet_01v8 | A, D, VDD and B, C, VDD | 0.42/0.18 |
| N1, N2 | nfet_01v8 | A, B, VG and B, A, VG | 1.0/0.15 |
| P3, P4 | pfet_01v8 | C, D, VDDC and D, C, VDDD | 0.42/0.2 |
| N3, N4 | nfet_01v8 | C, B, VG and D, A, VG | 3.0/0.15 |
| N5, N6 | nfet_01v8 | A, WL, BL and B, WL, BLB | 0.42/0.2 |
| footer finger | nfet_01v8 | VGk, WLk, VSS | 2.0/0.2 |
| standby clamp | nfet_01v8 | VGk, VGk, VSS | 4.0/0.15 |

Every PMOS body is at VDD, including those of P3 and P4, and every NMOS body is at VSS. The cell is drawn as a tile of the column slice (doc/layout.md), and the undrawn quads carry the wire of four extracted cell tiles (cells/quad_wires.spice), taken from the tile before its redraw with the 3.0 um inner pull-downs (signoff/pending, quad_wires_before_redraw).

| Port | Function |
|---|---|
| BL, BLB | bitlines |
| WL | word line |
| VG | virtual ground of the word |
| VDDC, VDDD | inner supplies of the column, sources of P3 and P4 |
| VDD, VSS | supplies |

The ratios, as W/L, are:

| Ratio | Value | Start point |
|---|---|---|
| cell ratio N1/N5 | 3.17 | 1.5 to 1.7 |
| pull-up ratio P1/N5 | 1.11 | 1 |
| second pull-up ratio P4/N4 | 0.11 | below 0.75 |

We started from Table 1 of "Reducing Static Leakage in Soft Error Tolerant SRAM Cell" (Section III). The access devices were later narrowed to cut the read current (doc/notes/packed-slice-attempts.md), which doubled the cell ratio, and the write at fs_n40C_1v62 set the inner pull-downs and the pull-up lengths.

## Write

Writing 0 over a stored 1 pulls A down through N5 at once. B can only rise through N6, to a threshold below VDD. For the whole of WEP the write driver pulls VDDC to VSS (VDDD for a write of 1), so C falls through P3 to about a threshold above VSS with no pull-up fighting N3. N3, gated by B, takes C the rest of the way. P4 lifts D at once because its own supply stays at VDD, and P2 lifts B further once C is low. This feedback through P2 is what completes the write.

The sizes follow from that sequence:
- P3 stops conducting once C is about a threshold above VDDC, and its body at VDD raises that threshold. The rest of the fall is left to N3, gated by B at its passed level. In the slowest samples at fs_n40C_1v62 N6 passes B only to about 0.65 V, so N3 and N4 are 3.0 um wide at the minimum length, and P3 and P4 are 0.2 um long so that C starts its fall lower.
- P1 and P2 are 0.18 um long, so that P2 lifts B while C is still high. Shorter pull-ups leak into VG, and the settled standby VG at fs_n40C_1v62 sets the limit (doc/notes/inner-pull-downs-low-vt.md). Wider ones slow the write, because P1 holds A up against N5.
- N5 and N6 are narrow so that a read swings the bitline slowly, which the write assist made possible (doc/notes/read-energy-over-limit.md, attempt 2).

The collapsed inner supply also reaches the 15 words of the column that are not written. In those that hold the complement of the new bit, the high inner node falls toward a threshold. C and D drive only PMOS gates, so these words keep their data on the outer pair and recover when WEP falls. The first cut, the attempts without the assist and the review of the assist are in doc/notes/write-fails-at-fs.md and in W1 to W4 of doc/design_review.rst.

The write_trip testbench is one column with its write driver and precharge. Word 0 is written with 0 over a stored 1 while the other 15 words hold alternating data on the same inner supplies. The word line comes from a buf_2 with 78 fF for the other columns, and WEP rises 0.1 ns after it. write_ns is the time from the word line's 50% point to the last of the four nodes crossing 50%, and split_mv is D - C 2 ns after WEP falls.

| Figure, write_trip at fs_n40C_1v62, 30 samples | Value | Limit |
|---|---|---|
| write_ns | 1.60 to 2.68 ns (mean 2.17 ns) | 1.5 ns (row write_time, missed) |
| split_mv | 1673 to 1676 mV | 1000 mV or more |
| others_kept_mv, A - B of the words not written | 1351 mV or more | |
| lowest VDDC during the write | -30.6 to -28.5 mV | |

These come from the clean-clone CI run of commit 0a29ee2 on the schematic cell. Every sample writes, with D - C far above its bound, but every one takes longer than the 1.5 ns budget of write_time: N6 passes B only to about 0.65 V in the slowest samples, and the standard-Vt N3 gated by B takes C the rest of the way more slowly than the low-Vt device of the cell before (1.48 to 2.49 ns, doc/notes/inner-pull-downs-low-vt.md). write_time is listed in signoff/pending.

## Read margin

The snm testbench reads one word of 16 cells through 16 footer fingers and clamps, with all bitlines clamped at VDD, so every finger carries a read current. It breaks the loop at A and then at B and applies Seevinck's rotation to the two curves.

| Corner | read_snm_mv, mean - 3 sigma of 30 samples | vg_read_mv in the snm testbench |
|---|---|---|
| tt_27C_1v80 | 439.2 | 62.0 to 66.7 |
| ss_n40C_1v62 | 349.4 | 43.1 to 47.2 |
| fs_n40C_1v62 | 324.8 | 42.6 to 47.0 |
| sf_105C_1v98 | 396.4 | 83.5 to 88.6 |
| ff_105C_1v98 | 428.6 | 85.1 to 90.4 |

These come from the snm bench of the clean-clone CI run of commit 0a29ee2 (schematic cell, 30
mismatch samples a corner, the worse of the two data values). The weakest corner is fs_n40C_1v62,
at 324.8 mV against the specification's 100 mV.

## Footer

The footer finger is 0.2 um long, above the kit's minimum, and the access devices have the same length, so the footer turns on together with them on a slow word-line edge. A longer footer let VG of the word under read rise before the footer conducted at the slow corner (F2 in doc/design_review.rst). The width is set by the VG rise budget of 100 mV with 16 fingers carrying a whole word read.

The reasoning of the length sweep still holds. `make footer-sweep` (benches/dev/footer_sweep.sp, ff_105C_1v98) compares the on resistance of a 1 um finger with its off current at VDD and at 0.25 V for lengths from 0.15 to 0.5 um. Off current does not decide the length, because the footers are a small share of the array's leakage at every length. Beyond about 0.2 um a longer finger even leaks more per micron (reverse short-channel effect). The sweep was not part of the sign-off run, so its figures are not repeated here.

The word line carries about 123 fF: 16 columns of 2.78 fF of wire in the cell tile and 4.9 fF of gates (doc/layout.md). A change of the access devices or the footer moves it, and the decoder driver and the replica must follow (doc/notes/word-line-load-grew.md).

| Corner | vg_read_mv, read testbench |
|---|---|
| tt_27C_1v80 | 62.2 |
| ss_n40C_1v62 | 43.7 |
| fs_n40C_1v62 | 43.5 |
| sf_105C_1v98 | 82.6 |
| ff_105C_1v98 | 84.6 |

vg_read_mv is the highest VG of the word under read in the whole-macro read testbench, against the 100 mV row vg_read (clean-clone CI run of commit 3d61cb9, extracted slice). The word_read testbench reads one word of 16 column slices from its settled standby VG through the decoder's driver. At fs_n40C_1v62 with 30 samples no cell flipped in the read word or in the other words of its columns, and the VG of the read word peaked at 231 to 235 mV as the word line crossed 50% (same CI run, extracted slice).

## Standby clamp

The footer alone does not hold standby VG under 0.25 V, because the off pull-downs of the high nodes see no negative gate bias (doc/notes/vg-floats-in-standby.md). A diode-connected clamp of 4.0/0.15 from each VG to VSS in every column, 16 per word, holds it there and barely conducts in a read.

The leakage testbench holds the whole array in standby with the data of the retention testbench. Only the high nodes are set, so the operating point settles VG and the transient confirms it. VDDC and VDDD are tied to the cell supply, so the off stacks of the write assist are not counted in the array (doc/design_review.rst).

| Corner | vg_standby_mv | array_ua, footered | unfootered_ua |
|---|---|---|---|
| tt_27C_1v80 | 127.4 | 0.0045 | 0.0059 |
| ss_n40C_1v62 | 244.6 | 0.0029 | 0.0034 |
| fs_n40C_1v62 | 248.5 | 0.0028 | 0.0033 |
| sf_105C_1v98 | 81.7 | 0.088 | 0.133 |
| ff_105C_1v98 | 176.5 | 0.555 | 0.705 |

These come from the leakage bench of the clean-clone CI run of commit 0a29ee2 (schematic array, each cell held in its state by sources in the operating point alone, which give the figures of `.ic` to four digits, doc/runtime.md). The limits are 250 mV on the settled standby VG (row vg_standby) and 2 uA on the footered array at ff_105C_1v98 (row standby_leakage). At ff_105C_1v98 the clamps carry 0.536 uA and the off PMOS 0.490 uA. The shorter pull-ups and the wider standard-Vt inner pull-downs of the present cell leak more than the low-Vt cell before it, whose footered array drew 0.116 uA at ff_105C_1v98 in the clean-clone CI run of commit 9c60ba6.

## Open points

- Standby VG at fs_n40C_1v62 is 248.5 mV, 1.5 mV under its 250 mV limit, and 244.6 mV at ss_n40C_1v62.
- One cell sinks about 128 uA at tt_27C_1v80 with the bitline at VDD, so every read bitline still swings fully before the word line falls (doc/notes/packed-slice-attempts.md). A cell weak enough to fix that slows the write, which already misses its budget at fs_n40C_1v62.
- The write energy is printed by supply branch, but its column branch is not split into the assist, the bitline drivers and the array (W3 in doc/design_review.rst).
- The cell tile is 35.1 um2 a bit with its footer finger and clamp, over the plan's 25 um2 (doc/layout.md).
