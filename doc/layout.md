# Column slice layout

The column slice is the one drawn block of the macro: the four cells of words 0 to 3 with the
footer finger and standby clamp of each word, the precharge, the write driver and the sense
amplifier of one column. It is built from three tiles of the column's 6.00 um pitch, stacked and
abutted as a memory array is drawn. `make layout` runs layout/column_slice.tcl in Magic, which
draws the tiles and writes build/layout/column_slice.gds. The sign-off extracts it (capacitance
only) and simulates the extracted netlist in every macro bench in place of the schematic, in all
16 columns.

![Column slice](column_slice_layout.png)

The slice as drawn, write tile at the bottom, then the sense amplifier and the four cells
(`$PYTHON_EXE scripts/plot_layout.py` from build/layout/column_slice.gds).

## Tiles

| Tile | Script | Size | Content |
|---|---|---|---|
| cell | layout/cell_tile.tcl | 6.00 x 5.845 um | one Quatro-10T cell, its word's footer finger (2.0/0.2 in two fingers) and clamp (4.0/0.15 in four) |
| sense amplifier | layout/sense_amp_tile.tcl | 6.00 x 23.755 um | input pair with dummies, tail, latch, reset, output inverters and the output latch |
| write | layout/write_tile.tcl | 6.00 x 12.595 um | write assist, bitline drivers, data and enable inverters, precharge |

layout/devices.tcl holds the few drawing procedures that the tiles share: a box in um, a
generated device placed by its channel's centre, vias and taps. layout/column_slice.tcl (68
lines) draws each tile once, stacks the write tile, the sense amplifier and four cells with every
other cell flipped, and labels the ports. Every coordinate follows from the tile's own numbers.
There is no search, track assignment or constraint graph. The three tile scripts are 307, 392
and 265 lines, longer in all than the 583 lines of the channel-routed generator they replace,
because every wire is written out.

Every tile carries the same metal2 tracks over its full height, so the tiles join by abutment:

| Track | x (um) | Width (um) |
|---|---|---|
| VDD | 0.2 and 5.8 | 0.3 |
| BL | 0.9 | 0.2 |
| Q (write and sense-amplifier tiles) | 1.5 | 0.2 |
| VDDC | 2.1 | 0.2 |
| VSS | 3.0 | 0.3 |
| VDDD | 3.9 | 0.2 |
| D (write tile) | 4.5 | 0.2 |
| BLB | 5.1 | 0.2 |

VDDC and VDDD sit between BL and BLB, so the bitlines never run side by side. Word lines, VG,
PRE_N, WEP, WAS and SAE cross the tiles on metal3 and are labelled at the left edge. Every well
keeps 0.635 um from the top and bottom edges of its tile, half the well spacing, and flipped
cells share their well and supply rail. Each tile taps its substrate and its wells.

The cell tile places its generated devices at chosen coordinates and flattens them, so the
access device, the outer and the inner pull-down of each half share diffusion. The inner
pull-down is three single fingers (VG shared with the outer one, C, VG, C), because the kit's
generator adds gate contacts to a multi-finger device at the minimum length, and its two C
contacts join over the row. The footer finger
and the clamp of the word sit in a row of their own under the cell, on the tile's VSS rail, with
VG as a bus above them.

The sense amplifier is one half mirrored about the column's axis at x = 3.0 um: the latch NMOS
and PMOS, the reset devices and the output inverters mirror each other, and the tail device XT
sits on the axis, turned, with SAE. The input pair is two rows of six fingers, D A B A B D and
D B A B A D (A on BL, B on BLB, D a dummy on TAIL with its gate on VSS), so both inputs share
their centroid in both directions and every finger has a neighbour on each side. Two placements
were set for equal wiring rather than for compactness: XPB1 and XPB2 sit 0.8 um higher than the
row, so that SET picks up as much wire as CLR, and the metal2 drop of X2 runs 0.5 um past the X1
line, to match the coupling to BL that X1 picks up inside the pair.

## Figures

Figures from the clean-clone CI run of commit 0a29ee2 (`bash .ci/run`, 27 December 2026): its
`signoff run signoff/column_slice.toml` and the extracted netlist it simulates
(build/signoff/column_slice/netlists/column_slice.spice), each net's capacitors summed:

| Figure | Value |
|---|---|
| size | 6.00 x 59.73 um |
| area (column_slice.area_um2) | 358.4 um2, 89.6 um2 a bit of the slice |
| cell tile, with the word's footer finger and clamp | 35.1 um2 a bit |
| DRC (KLayout deck and Magic's full rules), LVS | clean, match (104 devices, 20 ports) |
| wiring capacitance, whole slice | 154.1 fF |
| BL, BLB in the slice | 15.4 fF, 15.6 fF |
| BL, BLB of a whole 16-cell column, devices included (bench bitline_cap, tt_27C_1v80) | 43.1 fF, 43.0 fF |
| each word line, each VG, in one column | 2.75 fF, 6.03 fF |
| SAE, PRE_N, WEP, WAS, in one column | 6.6, 2.5, 2.9, 2.3 fF |
| sense amplifier X1, X2 | 6.885, 6.895 fF |
| sense amplifier OUT1, OUT2 | 4.325, 4.331 fF |
| sense amplifier SET, CLR | 1.485, 1.484 fF |

The mirror nodes' totals agree within 0.2% (mirror_caps, mirror_mismatch_pct 0.15%). Their
capacitance to VSS alone differs by 3.7% on X1 and X2 and 3.4% on SET and CLR. The channel-routed slice had 12 to 16 fF on each of these
nodes and a mean offset of 35 mV.

Two budgets of the plan are missed. The cell tile is 35.1 um2 a bit against 25 um2, and the
bitline of a whole column is 43.1 fF against 30 fF. In the cell tile each bitline runs beside a
VDD track and over the cell's own wiring (1.36 fF a tile, 0.48 fF of it to VDD, in the tile before
its redraw with the wider inner pull-downs), so the 16 cell tiles alone give about 21.8 fF of wire,
and the sense-amplifier and write tiles add 9.9 fF, since BL crosses the whole sense amplifier to
reach the write driver below it.

## Undrawn quads and periphery wire

The three quads above the slice in each column are simulated from their schematic with
cells/quad_wires.spice, four cell tiles extracted alone, each net's total lumped to VSS. These
figures come from the cell tile before its redraw with the 3.0 um inner pull-downs and were not
extracted again: in the redrawn tile VG carries 6.03 fF in the slice against 5.49 fF here, and
the word line 2.75 fF against 2.78 fF (signoff/pending, quad_wires_before_redraw):

| Net | Per cell tile | Per quad |
|---|---|---|
| BL, BLB | 1.364, 1.355 fF | 5.46, 5.42 fF |
| VDDC, VDDD | 1.189, 1.183 fF | 4.76, 4.73 fF |
| word line, one column | 2.78 fF | |
| VG, one column | 5.49 fF | |

The periphery outside the slice is not drawn. Its wire loads are set from the new pitch, with
the array 96 um wide (16 columns of 6.00 um) and 93.5 um high (16 cell tiles of 5.845 um), and
with 0.23 fF/um for a line along the array or the decoder, the bitline's metal2 in the cell tile
(1.36 fF over 5.845 um):

| Load | Where | Value | Derivation |
|---|---|---|---|
| word line | row_decoder_driver | 123 fF | 16 columns of 2.78 fF wire and 4.9 fF of gates (two 0.42/0.2 access devices and a 2.0/0.2 footer finger) |
| WL_COPY, RWL | control, replica | 62 fF, 57 fF | half a word line, less the replica's own gates on RWL |
| predecode lines L0-L3, H0-H3 | row_decoder | 22 fF each | 94 um along the decoder |
| COPY_H, RWL_H | control, replica | 37 fF | three NAND inputs (15 fF) and 94 um of wire |
| DUMMY_P | control | 42 fF | four NAND inputs (20 fF) and 94 um of wire |
| WLEN | control | 36 fF | 94 um along the decoder (22 fF) and 14 fF that hold the word lines behind PRE_N |
| replica bitline | replica | 22 fF | 16 cell tiles of bitline |
| PRE_N, WEP, WAS, SAE | control, replica | 2 fF each | 10 um from the control block to the first column; each column's tiles carry their own 2.3 to 6.6 fF |
| CLKD | achquad | 22 fF | 96 um along the 16 data registers |

The channel-routed slice had a word line of 178 fF and counted 16 fF on PRE_N, WEP and SAE on
top of the slices' own wire. Still estimated rather than extracted are the wire of the decoder,
the replica column and the control block themselves, and the clock and address wires inside
the control block (CLKI, DUMMY_N), which do not depend on the column pitch.
