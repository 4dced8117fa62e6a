# Inner pull-downs outside the device set

The specification builds the macro on nfet_01v8 and pfet_01v8. The third attempt of
doc/notes/write-fails-at-fs.md made N3 and N4 nfet_01v8_lvt at 2.0/0.35, and the cell tile and
the extracted slice carried them too. Nothing held the device set: LVS compares the layout with
the schematic, which agreed. tests/test_device_set.py now fails on any kit device in
cells/*.spice other than nfet_01v8 and pfet_01v8.

Cause: in the slowest write of 0 over 1 at fs_n40C_1v62, N6 passes B only to about 0.65 V and C
stalls near 0.85 V, where P3, with its body at VDD, stops pulling it toward the collapsed VDDC.
N3, gated by B, finishes the fall near its threshold, and P2 and P4, gated by C, lift B and D
only once C is lower. With a standard N3 of the same size, C of a lost sample was still at
0.80 V when WAS fell 2.5 ns after the word line, and the cell went back.

## Attempts

Each scan below is the run.sp of `signoff sim signoff/achquad.toml write_trip --corner
fs_n40C_1v62` (30 samples, extracted slice for words 0 to 3) with the device lines of the
schematic cell and of the extracted slice edited in place, and run with `ngspice -b`. Lost means
that D - C was negative 2 ns after WEP fell. The low-Vt cell gives 1.48 to 2.49 ns on the same
deck.

| N3, N4 | P1, P2 | P3, P4 | N5, N6 | write_ns worst | lost |
|---|---|---|---|---|---|
| 2.0/0.15 | 0.42/0.25 | 0.42/0.25 | 0.42/0.2 | 3.16 ns | 7 |
| 3.0/0.15 | 0.42/0.25 | 0.42/0.25 | 0.42/0.2 | 3.05 ns | 6 |
| 2.0/0.25 | 0.42/0.25 | 0.42/0.25 | 0.42/0.2 | 3.29 ns | 8 |
| 2.0/0.15 | 0.42/0.25 | 0.42/0.25 | 0.6/0.2 | 2.99 ns | 0 |
| 3.0/0.15 | 0.42/0.25 | 0.42/0.25 | 0.6/0.2 | 2.68 ns | 0 |
| 3.0/0.15 | 0.42/0.25 | 0.42/0.15 | 0.6/0.2 | 2.48 ns | 0 |
| 3.0/0.15 | 0.42/0.2 | 0.42/0.2 | 0.6/0.2 | 2.13 ns | 0 |
| 3.0/0.15 | 0.42/0.2 | 0.42/0.2 | 0.42/0.2 | 2.81 ns | 0 |
| 3.0/0.15 | 0.42/0.18 | 0.42/0.18 | 0.42/0.2 | 2.48 ns | 0 |
| 3.0/0.15 | 0.42/0.18 | 0.42/0.2 | 0.42/0.2 | 2.51 ns | 0 |
| 3.0/0.15 | 0.6/0.25 | 0.42/0.2 | 0.42/0.2 | 4.41 ns | 5 |

What each lever costs:
- Width of N3 alone helps little, since it adds junction to C and D as it adds current.
- A wider access device lifts B sooner. At 0.5/0.2 on the drawn cell below the write took 2.32 ns,
  but vg_read rose from 84.6 to 97.4 mV at ff_105C_1v98 against its 100 mV row (read bench, the
  same in-place edit), and the replica's mirror devices and the word-line loads would follow. It
  was not taken.
- Shorter PMOS let C start lower through P3 and let P2 lift B earlier, at the cost of leakage into
  VG. P3 and P4 at 0.15, with N3 at 3.0/0.15 and the access device at 0.6/0.2, leaked 1.75 uA at
  ff_105C_1v98 (leakage bench, same edit). All four at
  0.18 with N3 at 4.0 um held standby VG at 249.98 mV at fs_n40C_1v62 against 250.
- A wider P1 holds A up against N5 and slows the write.

## Fix

N3 and N4 are nfet_01v8 at 3.0/0.15, drawn as three single fingers of 1.0 um (VG shared with N1,
C, VG, C), since the generator adds gate contacts to a multi-finger device at l=0.15. P1 and P2
are 0.42/0.18 and P3 and P4 0.42/0.2. Without the low-Vt implant the 0.36 um step between the
outer and inner pull-downs is gone, so the tile keeps its 6.00 x 5.845 um. The two C contacts of
N3 (D of N4) join over the row, and C and D face each other across the axis, which the shared VG
contact used to shield. C carries 2.3 fF of wire on the drawn cell against 1.6 fF before.

On the drawn cell, with `signoff sim` on the tree (schematic cells in the quads above the slice):

| Figure | Low-Vt cell | This cell |
|---|---|---|
| write_trip write_ns, 30 samples at fs_n40C_1v62 | 1.48 to 2.49 ns | 1.59 to 2.67 ns |
| write_trip split_mv | 1673 to 1676 mV | 1674 to 1676 mV |
| leakage vg_standby_mv, fs_n40C_1v62 | 246.3 mV | 248.5 mV |
| leakage array_ua, ff_105C_1v98 | 0.116 uA | 0.555 uA |
| snm read_snm_mv, 3 sigma of 30 at sf_105C_1v98 | 288.8 mV | 402.5 mV |
| read vg_read_mv, ff_105C_1v98 | 84.6 mV | 84.6 mV |

The write time is 7% over that of the low-Vt cell, inside the tenth that a listed miss may move.
The write completes close to the fall of WAS in the slowest samples, as it did before.

## Operating point of the seu bench

With this cell the seu bench at ss_n40C_1v62 ran out of its 60 minutes inside the dynamic gmin
stepping of its first operating point (`signoff sim signoff/achquad.toml seu --corner
ss_n40C_1v62`), and at fs_n40C_1v62 the two operating points of its two passes took most of 40
minutes. Only the six struck words were set by .ic, and the other 160 cells were left for the
operating point to find. The operating point alone (the same deck, `tran 1p 2p`, `ngspice -b`)
took 13 min with the low-Vt cell. With every word outside the drawn slice set to its pattern it
took 8 min 55 s, and setting the drawn slice's words too saved about a minute more, so only the
undrawn words are set. The ladder of ten gmin steps failed and went on to source stepping, and
nodesets of VG and of the low nodes at 0.2 V did not help. VG of word 5 came out at 244.6 mV
against 244.2 mV with the low-Vt cell.
