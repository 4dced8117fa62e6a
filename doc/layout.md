# Column slice layout

The column slice is the one drawn block of the macro: the four cells of words 0 to 3 with the
footer finger and standby clamp of each word, the precharge, the write driver and the sense
amplifier of one column. layout/column_slice.tcl draws it in Magic from the kit's device
generators (`make layout`, which writes build/layout/column_slice.gds). The sign-off extracts it
(capacitance only) and simulates the extracted netlist in every macro bench in place of the
schematic, in all 16 columns.

![Column slice](column_slice_layout.png)

The picture is made by `$PYTHON_EXE scripts/plot_layout.py` from the built GDS.

## Floorplan

The slice is built of eight stages stacked from the output at the bottom to the cells at the
top. A stage is a row of devices with their gate contacts up, a routing channel, and a mirrored
row with its gate contacts down, each row on its own supply rail. Each terminal of a device rises
or falls on its own metal2 stub to a metal1 track of its net in the channel, and nets that do not
overlap share a track. A net that reaches more than one channel gets a metal2 trunk, either
through a column that is free in every stage between, or in the gutter on the right. The gutter
also carries the bitlines, the inner supplies and the supplies and outputs that leave the slice.

| Stage | Lower row | Upper row |
|---|---|---|
| 1 | sense amplifier input pair, 8 fingers ABBA BAAB | latch NMOS, tail in two fingers |
| 2 | latch and reset PMOS, output inverter PMOS | output inverter NMOS |
| 3 | output latch NMOS, data and enable inverter NMOS | output latch PMOS, data and enable inverter PMOS |
| 4 | bitline and write-assist NMOS | write-assist, bitline driver and precharge PMOS |
| 5 to 8 | cell NMOS with the word's footer finger and clamp | cell PMOS |

Word lines, VG, PRE_N, WEP and SAE run across the slice on metal1 and are labelled at the left
edge. BL, BLB, VDDC and VDDD leave at the top edge for the quads above, D, Q, VDD and VSS at the
bottom. The wells are tied by one tap at the end of each row.

Stages 1 and 2 are mirror images about the slice's axis, with X1, OUT1, SET and BL on the left.
Devices right of the axis have drain and source swapped, and the tail device is split in two
fingers so that it can sit on the axis. The input pair is a common-centroid row, and each pair of
nets gets tracks of equal span.

## Figures

Figures of the drawn slice from `signoff run signoff/column_slice.toml` and from the extracted
netlist (build/extracted/column_slice.spice, `signoff extract signoff/column_slice.toml
column_slice`):

| Figure | Value |
|---|---|
| size | 22.8 x 78.1 um |
| area (column_slice.area_um2) | 1786 um2 |
| DRC (KLayout deck and Magic's full rules), LVS | clean, match (100 devices, 19 ports) |
| wiring capacitance, whole slice | 317 fF |
| BL, BLB | 30.2 fF, 31.7 fF |
| each word line, each VG | 6.2 fF, 9.4 fF |
| SAE, PRE_N | 15.0 fF, 6.0 fF |
| sense amplifier X1, X2, OUT1, OUT2 | 15.8, 15.6, 12.6, 12.6 fF |
| cell storage node A, C | 5.3, 3.7 fF |

The schematic had assumed 4.7 fF on each bitline and 1 fF on each word line of the slice, and
no wiring on the sense amplifier's nodes. The undrawn quads of each column (cells/quad_wires.spice)
now carry the wiring of the drawn cells: 12.7 and 14.1 fF on BL and BLB, 15.9 and 17.7 fF on VDDC
and VDDD from the four cell stages extracted alone, and the slice's own 6.2 fF on each word line
and 9.4 fF on each VG.

## What the drawn slice costs

The generator's layout is about four times the area of a hand-packed column, and its wires load
every node. Three rows that held on the schematic are missed on the extracted slice: read
energy, the own row write_time, and the locked sa_offset, where the drawn sense amplifier also
shows a systematic offset. The figures, causes and the way forward are in
doc/notes/drawn-slice-wire-load.md.

The word-line path follows the drawn slice: the word line is about 178 fF, its driver fingers
were doubled, the replica word line and the word-line copy carry half of it, and WLEN carries
50 fF, 36 fF for 180 um along the decoder and 14 fF that hold the word lines behind PRE_N. WEP is driven by a buf_16, because the and2_4 alone took 3 ns
to raise it at ss_n40C_1v62 and the writes failed. The other periphery wire estimates (predecode
lines, replica bitline, data clock) are still those of a column pitch of about 5 um, and the
replica bitline still models 55 um of bitline. The drawn slices carry PRE_N, WEP and SAE across
the array, so the 16 fF on each of those lines in control and replica counts that wire twice.
