# Drawn slice: wire load misses three rows

The first drawn column slice (layout/column_slice.tcl, doc/layout.md) passes DRC and LVS, and
the macro reads, writes and holds on it at every corner. Three rows that held on the schematic
are missed once the extracted slice replaces the schematic:

| Row | Schematic | Extracted slice | Run |
|---|---|---|---|
| read_energy, tt_27C_1v80 | 7.82 pJ | 15.02 pJ | clean-clone CI run, commit 44d0580 |
| write_time (own row), worst of 30 at fs_n40C_1v62 | 1.28 ns | 2.73 ns | clean-clone CI run, commit 44d0580 |
| sa_offset sigma, 30 samples at tt_27C_1v80 | 5.96 mV | 9.49 mV | `signoff sim signoff/column_slice.toml sa_offset --corner tt_27C_1v80 --samples 30` |

The CI run is `bash .ci/run` on a clean clone with an empty HOME. The schematic sa_offset figure is from the same command with `--schematic`, on the present ramp.

## Cause

The slice is drawn by a generator that gives every terminal its own metal2 stub and every net a
metal1 track in a channel. It is about four times the area of a hand-packed column (22.8 x 78.1
um), and its wires load every node:
- Each bitline carries 30 fF of wiring in the slice, and the undrawn quads of the same pitch add
  13 to 14 fF each (cells/quad_wires.spice), about 70 fF a bitline against 13 fF on the
  schematic. The cell still sinks about 200 uA, so every read bitline swings fully, and the
  column branch grows with that capacitance.
- The sense amplifier's internal nodes carry 12 to 16 fF of wiring each, where the schematic had
  only junctions and gates. They are charged on every read.
- The inner supplies VDDC and VDDD carry about 24 fF in the slice and 16 to 18 fF a quad, and
  the storage nodes 4 to 5 fF each, so the write assist and the cell's own PMOS take longer to
  move them at fs_n40C_1v62.
- The wired sense amplifier shows a systematic offset of 35 mV (mean of the 30 samples) and a
  wider spread. With every wiring capacitor removed from the extracted netlist, the same sample
  gave 1 mV. With each capacitor of the sense amplifier made equal to its mirror image across the
  axis (a scratch edit of the extracted netlist), the mean was 47.5 mV and the sigma 9.16 mV.
  Removing the couplings between the sense amplifier's own nodes does remove most of it (see
  the attempts below).

## Writes failed at the slow corner

The first whole sign-off on the drawn slice, with the periphery unchanged, gave 146 bit errors in
retention at ss_n40C_1v62 and no read data there. WEP, an and2_4 sized for 16 fF of wire, now
drives about 28 fF of wire and gates in each of the 16 columns, and took 3 ns to rise. The word
line had fallen before the write driver pulled the bitline, and the cell was left half written
(A and C at 0.23 V, D at 0.86 V in a scratch copy of the read deck). A buf_16 after the and2_4
mended the writes: retention at ss_n40C_1v62 and fs_n40C_1v62 gave 0 bit errors
(`signoff sim signoff/achquad.toml retention --corner C`).

The word line also grew from 94 fF to about 178 fF, so the driver fingers were doubled and the
replica word line and the word-line copy got half of the new load. After that a word line passed
0.4 V about 60 ps before PRE_N reached VDD/2 in every access at ss_n40C_1v62 (0.33 ns in the read
bench, 2.7 ns over the retention bench). Neither a buf_16 on PRE_N (0.93 ns) nor a larger copy or
replica load moved it, because the race is at the rise. With the 36 fF of its 180 um along the
decoder of the drawn rows on WLEN the read bench gave 0 ns at ss_n40C_1v62 and ff_105C_1v98, but
retention still gave 0.12 ns at ss_n40C_1v62. WLEN now carries 50 fF, and retention there gives
0 ns (scratch copy of the tree, `signoff sim signoff/achquad.toml retention --corner
ss_n40C_1v62`).

## Attempts recorded

sa_offset on the drawn slice (the locked row, 8 mV):
1. The committed layout, with the sense-amplifier stages mirror-symmetric and the input pair
   ABBA BAAB: 9.49 mV, mean 35.2 mV. Earlier layouts of the same generator, without the mirror,
   gave 69 to 129 mV of systematic offset in a single sample (scratch runs, not kept).
2. Input pair 2.0/0.5 instead of 1.25/0.5 (scratch copy, layout and schematic): 9.42 mV, mean
   46.7 mV. A wider pair alone does not set the spread on the drawn slice.
3. Input pair 2.0/1.0 (scratch copy, layout and schematic): 8.65 mV, mean 60 mV (41 to 79 mV),
   `signoff sim signoff/column_slice.toml sa_offset --corner tt_27C_1v80 --samples 30`. The same
   copy read at 2.84 ns and 16.69 pJ at tt_27C_1v80 (`signoff sim signoff/achquad.toml read`),
   against 2.72 ns and 15.02 pJ. It was not kept, because it still misses the row and adds 1.7 pJ
   to a row that is missed already.

Before attempt 3 we looked for the device that sets the spread. Each case below reruns the 30
run folders of one `--samples 30` run of the committed slice with one change typed into the
extracted netlist, so every case sees the same mismatch draws (scratch decks, tt_27C_1v80):

| Change to the extracted slice | sigma | mean |
|---|---|---|
| none | 9.49 mV | 35.2 mV |
| every capacitor of the sense amplifier's nodes removed | 8.67 mV | 3.9 mV |
| every capacitor of the slice removed | 8.24 mV | 2.5 mV |
| latch NMOS at w=4.0 | 9.36 mV | 62.7 mV |
| latch PMOS at 1.68/0.3 | 9.93 mV | 45.9 mV |
| reset PMOS at twice the width and length | 9.19 mV | 33.7 mV |
| input pair at 1.25/1.0 | 7.63 mV | 36.9 mV |
| input pair at 2.0/1.0 | 6.05 mV | 40.7 mV |
| input pair at 2.5/1.0 | 5.76 mV | 40.4 mV |

The input pair's area sets the spread, and its length more than its width. The wiring adds about
1.3 mV to it. With another 30 seeds the schematic gave 6.99 mV and the extracted slice without its
capacitors 7.45 mV, so the schematic's 5.96 mV was a low draw and the schematic's own margin to
8 mV is thinner than that figure shows.

Drawn at 2.0/1.0, the longer pair moved the tracks of the channel, and the extracted couplings
inside the sense amplifier came out uneven: TAIL couples 1.76 fF to OUT1 and 0.16 fF to OUT2, SET
1.31 fF to X1 where CLR has 0.14 fF to X2, and CLR 1.98 fF to OUT2 where SET has 0.45 fF to OUT1.
Removing only the couplings between the sense amplifier's own nodes halved the mean offset of
four samples (52.5 to 24.5 mV), so those couplings set most of the systematic part and add to the
spread. The generator puts the two nets of a pair on different tracks of a channel, each with
other neighbours. A track order that nests the pairs about the axis (X1 OUT1 OUT2 X2, with a
self-symmetric net only at the centre), or a hand-drawn sense amplifier, is the next step.

read_energy: attempts 1 to 3 are on the schematic (doc/notes/read-energy-over-limit.md), the
third met at 7.82 pJ. The drawn slice is attempt 4. write_time: attempts 1 to 3 are on the
schematic (doc/notes/write-fails-at-fs.md), the drawn slice is attempt 4.

## Fix

The rows need a packed layout, not a different circuit: a hand-drawn cell pair that shares
diffusion and carries the bitlines, VDDC and VDDD straight over the cells, and a hand-drawn
sense amplifier whose internal nodes stay within its own rows and whose SET and CLR see equal
loads. With the bitline back near the schematic's 13 fF the column branch returns to about its
schematic figure. Until then the three rows stand in signoff/pending with their figures.

## Outcome

The slice was redrawn as abutted tiles (doc/layout.md). The sense amplifier's mirror nodes now
carry equal wiring and its offset sigma meets the limit, but the bitline of a column is still
42.9 fF, not 13 fF, and read energy and write time stay missed. The figures and attempts of the
packed slice are in doc/notes/packed-slice-attempts.md.
