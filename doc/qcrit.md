# Critical charge

The qcrit testbench finds the smallest strike charge that upsets a word, for each of the four storage nodes of the Quatro cell, for both strike polarities and both stored values, in hold and in read. It is a command bench that writes its own decks from the bitcell, precharge and cell_quad netlists and runs them at the corner that signoff passes to it. The weakest of the sixteen cases is printed as weakest_fc, the figure of the qcrit row, which is reported and not bound.

## Circuit

The decks hold one word row and one column of the array: a precharge in each of the 16 columns, a full column of 16 words on BL0 and BLB0, and one cell_quad (words 0 to 3) in each of the other 15 columns. That is 76 cells with the footer finger and clamp of every word they belong to. WL0 is driven by a sky130_fd_sc_hd__buf_8 and PRE_N by a buf_4, both extracted from the kit's layout, from PWL sources with 100 ps edges. The other word lines are tied to VSS.

Every bitline carries the load of 16 cells. In the 15 short columns the 12 cells left out are replaced by copies of the cell's own bitline devices (N5 on BL, N6 on BLB), six times as wide with six times the junction areas and perimeters, one with its storage side at VDD and one at VSS, and by the bitline wire capacitors of three more cell_quad. Both are read from the netlists, so they follow a resize. The load matters because the read currents of all 16 columns flow into the VG of the word under read. This was checked with standard-Vt 2.0/0.15 inner pull-downs, before N3 and N4 became low-Vt. Without the load the neighbouring bitlines fell early, VG before a read strike was 27.6 mV instead of 44.8 mV at tt_27C_1v80, and a discharge of A in read needed 122 fC instead of 43 fC. With it the read cases matched a run of the full 16 by 16 array at tt_27C_1v80 (43.07 fC and 38.14 fC for the stored-1 cases, VG 44.8 mV), which costs about five times as much CPU a run (1110 s for the 42 read runs).

The inner pull-up supplies of the cell (VDDC and VDDD, or VDDI where the cell has a single one) are tied to VDD, their level outside writes. In the macro they come through the write driver's PMOS, so a strike on C or D sees a slightly softer supply there than in this testbench.

The script reads the port lists of bitcell, cell_quad and precharge from the netlists and connects every port by name. A new inner supply port needs one more name in INNER_SUPPLIES. An unknown port, or a bitcell without nets A to D, stops the run with an error.

## Strike

Every strike is a double-exponential current with a rise constant of 5 ps and a fall constant of 50 ps, so its amplitude is the charge divided by 45 ps. It is an ngspice EXP current source in series with a 0 V source that measures it.

| Polarity | Struck node | Source | Physical case |
|---|---|---|---|
| discharge | holding 1 | current source from the node to VSS | hit on an NMOS drain |
| charge | holding 0 | current source from VDD into the node | hit on a PMOS drain |

A charged node can rise above VDD until the drain junctions of its PMOS conduct. A stored 1 is A = C = 1 and B = D = 0, so every node is discharged with one stored value and charged with the other:

| Node | Stored 1 | Stored 0 |
|---|---|---|
| A, C | discharge | charge |
| B, D | charge | discharge |

ngspice sets no breakpoint where an EXP source starts. A first version of the testbench stepped over the 5 ps rise of the strike in a single 50 ps step, and its weakest charge at fs_n40C_1v62 came out at 27.8 fC instead of 24.1 fC (with the standard-Vt inner pull-downs). Each deck therefore carries a PWL source (VMARK) with corners from 0 to 300 ps after the strike, which forces the time steps to follow it. Every run integrates the current of each strike and fails if it differs from the charge asked for by more than 2%.

## Hold and read

In hold the word lines are low, precharge is on and every footer is off. Only the high nodes of each cell are set by .ic, so the low nodes and every VG settle in the operating point, and the strike starts 0.5 ns into the run. hold_vg_strike_mv is the highest VG of a struck word 10 ps before the strike.

In read, PRE_N rises and WL0 follows 0.5 ns later at the buffer inputs. With 0.3 ns the extracted buf_4 brought PRE_N to 90% 12 ps after WL0 passed 10% at ss_n40C_1v62. A first run of the session has no strike and measures the edges of WL0 and PRE_N. Each read strike then starts where WL0 crosses 90% of VDD, with the bitlines still precharged high and the footer on. The word line stays high for about 1 ns, and precharge returns after WL0 has fallen below 10%. The session stops with an error if the word line would start to fall within five fall constants of the strike, or if precharge overlaps the word line.

Cells are judged 3 ns after the strike. A cell of the struck word is upset when A - B or C - D has the wrong sign, so a neighbour flipped through the shared VG counts as well.

## Search

- A case is first struck at 500 fC. If it holds, it is not searched, and it is printed as a bound.
- Otherwise bisection on a logarithmic scale between 1 fC and 500 fC follows until the bracket is 2.5% wide, which takes 8 steps. The figure is the lowest charge that upset, and it is at most 2.5% above the highest charge that held.
- Each case has a mirror image, with A and B swapped, C and D swapped and the other value stored, so the struck polarity is the same (charge B in read with 1 stored mirrors charge A in read with 0 stored). Read with 1 stored is searched first. A read case with 0 stored whose mirror upset is then struck at the two ends of the mirror's bracket before anything else. If the top end upsets and the bottom end holds, that bracket is taken after two runs in place of nine. If either end disagrees, the search goes on from what the two runs showed, through the ceiling and the bisection, to the same 2.5%, so a cell that is not symmetric costs more runs but gets the same resolution. In hold a case and its mirror are struck in the same runs, so they take no seed.
- The eight hold cases run four at a time, each in its own word and column, because words share only the bitlines and the supplies. The weakest hold case is then struck alone at both ends of its bracket, and the run stops if either result differs from the shared runs.
- Each mode and stored value runs in one ngspice process in pipe mode (one session for hold and one for each stored value in read), so the kit's models are expanded only three times. The operating point is solved again for every run.

## Printed figures

| Line | Meaning |
|---|---|
| qcrit_POLARITY_NODE_MODE_fc | lowest charge that upset the word (fC) |
| qcrit_POLARITY_NODE_MODE_above_fc | no upset at the ceiling. The value is the ceiling (500 fC), a bound and not a critical charge |
| weakest_fc | lowest found charge over all cases |
| weakest_POLARITY_NODE_MODE_fc | the same charge, under the name of its case |
| weakest_data | stored value of the struck cell in that case |
| hold_vg_strike_mv | highest VG of a struck word just before a hold strike |
| read_vg_strike_mv, read_wl_strike_mv | VG of the word under read and its word line just before a read strike |
| read_strike_after_wl_ns | start of the read strike after the 50% point of WL0 |
| read_wl_high_ns | time WL0 stays above 90% |
| qcrit_runs, qcrit_cpu_s | transient runs and ngspice CPU time of the whole search |

When two cases tie, weakest_ names the first in the printed order. If no case upsets at all, the script prints a line saying so and prints no weakest_fc, so the row has no figure.

## Results

All figures are from the schematic, from the qcrit runs of the clean-clone CI run of commit 0a29ee2 (`bash .ci/run`, 27 December 2026), one at each corner, no samples. The cell has 0.42/0.2 access devices, 1.0/0.15 outer pull-downs, standard-Vt 3.0/0.15 inner pull-downs, 0.42/0.18 outer and 0.42/0.2 inner pull-ups with P3 and P4 on VDDC and VDDD, and 2.0/0.2 footer fingers (cells/bitcell.spice, cells/cell_quad.spice). Charges are in fC. Cases not listed held at 500 fC at every corner, and "above 500" marks a bound.

| Case | tt_27C_1v80 | ss_n40C_1v62 | fs_n40C_1v62 | sf_105C_1v98 | ff_105C_1v98 |
|---|---|---|---|---|---|
| charge A, hold (stored 0) | 38.1 | 25.3 | 25.3 | 44.1 | 42.0 |
| charge B, hold (stored 1) | 38.1 | 25.3 | 25.3 | 44.1 | 42.0 |
| charge A, read (stored 0) | 40.0 | 32.2 | 33.0 | 46.3 | 47.5 |
| charge B, read (stored 1) | 40.0 | 32.2 | 33.0 | 46.3 | 47.5 |
| weakest_fc | 38.1 | 25.3 | 25.3 | 44.1 | 42.0 |
| weakest case | charge A, hold | charge A, hold | charge A, hold | charge A, hold | charge A, hold |
| hold_vg_strike_mv | 127.4 | 244.6 | 248.6 | 81.7 | 176.5 |
| read_vg_strike_mv | 53.8 | 40.1 | 45.8 | 67.4 | 74.6 |
| read_wl_strike_mv | 1590 | 1440 | 1434 | 1738 | 1744 |
| read_strike_after_wl_ns | 0.109 | 0.176 | 0.118 | 0.105 | 0.094 |
| read_wl_high_ns | 1.073 | 1.018 | 1.070 | 1.071 | 1.085 |

Every case on C and D, in both polarities and both modes, and every discharge, in hold and in read, held at 500 fC at all five corners. These are bounds, not critical charges. The weakest node is A holding 0, or B holding 0 in the mirrored case, struck by a charge in hold. The lowest figure is 25.3 fC in hold at ss_n40C_1v62 and fs_n40C_1v62.

## Observations

- A charge on A turns on N2 and N4 together. They pull down B and D, the two nodes that restore A, which is why this is the weak case of the Quatro cell.
- A charge on C or D does not upset the cell. C drives only the gates of P2 and P4, so raising it takes the pull-ups off B and D while nothing pulls them down.
- A discharge of A during a read holds at 500 fC at every corner. With A low, N2 releases B and the access device N6 raises B from the precharged BLB, but the 3.0 um N3 and N4 keep C and D, which restore A. With the low-Vt 2.0/0.35 inner pull-downs of an earlier cell the same case upset at typical and at the hot corners (45 to 119 fC in the clean-clone CI run of commit 9c60ba6).
- Hold is weakest at the cold corners, where the settled standby VG is near 245 mV before the strike. At the hot corners standby VG is lower (82 to 177 mV) and VG under read is higher (67 to 75 mV), so the two modes come within 2 to 6 fC.
- In hold, the charge of a strike on a low node flows through its on pull-down into the floating VG. In an earlier run of this testbench, not part of the sign-off run, after 500 fC on C, which did not upset the cell, the low nodes of the word still sat at 524 mV (tt_27C_1v80) and 622 mV (fs_n40C_1v62) 3 ns later, because only the clamps discharge VG.

## Cost

| Corner | Transient runs | ngspice CPU time |
|---|---|---|
| tt_27C_1v80 | 31 | 130 s |
| ss_n40C_1v62 | 31 | 140 s |
| fs_n40C_1v62 | 31 | 135 s |
| sf_105C_1v98 | 31 | 127 s |
| ff_105C_1v98 | 31 | 130 s |

These are qcrit_runs and qcrit_cpu_s of the same CI run (schematic), with the mirror seeds. That run kept four testbenches going side by side, so the CPU times carry the noise of a busy machine, and the run counts do not. The five corners take about 10 CPU minutes. The search before and after the mirror seeds is compared in doc/runtime.md. A case that holds at 500 fC costs one run, a case that upsets costs nine, and a read case with 0 stored whose mirror bracket holds costs two. About half of every run is the operating point, which ngspice solves again for every transient. Newton from the held .ic nodes never converges directly here, so the decks set `noopiter` and go straight to gmin stepping, which halves that part.
