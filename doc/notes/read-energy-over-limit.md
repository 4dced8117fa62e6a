# Read energy over the limit

The read bench at tt_27C_1v80 (schematic) gives 10.5 pJ a read against the specification's 8 pJ.
The column branch alone is 6.0 pJ, against 1.6 pJ planned for bitlines, sense amplifiers and
output latches together. At ss_105C_1v62 the same bench gives 8.9 pJ.

Cause:
- The write at fs_n40C_1v62 needed 2.0 um access devices and 3.2 um pull-downs, so a cell sinks
  about 150 uA in a read at tt_27C_1v80 (doc/cell.md). The bitline falls at up to 6 V/ns.
- The bitlines carry the junctions of those access devices and the gates of a sense-amplifier
  input pair of 8 um, sized for the offset row, so each is several times the 25 fF planned.
- SAE closes the word line through the done latch, WLEN and the decoder, 0.6 to 0.9 ns after it
  fires. By then every bitline has swung fully (split_mv is 1,510 mV at ss_105C_1v62 and more at
  tt_27C_1v80), so the self-timed split saves nothing.

Attempts recorded:
1. The first-cut macro as it stands (this note). 10.5 pJ at tt_27C_1v80, 8.9 pJ at ss_105C_1v62.

Ways forward, to be tried against the write and offset rows together: close the word line from
SAE through a shorter path, limit the bitline swing (a lower precharge or a swing-limited
replica), or shrink the access devices once a write assist carries the write.

2. Narrow cell with a write assist. Access devices 0.6/0.15,
   pull-downs 1.0/0.15, N3 and N4 2.0/0.15, P3 and P4 0.42/0.25 on column inner supplies that
   the write driver collapses on the side that must fall. Footer fingers 3.0/0.15, word line
   94 fF (scratch charge deck, tt_27C_1v80), word-line driver two fingers, replica and copy one
   finger on half a word line, replica cells mirroring the new N5, N1 and footer.
   `signoff sim signoff/achquad.toml read --corner tt_27C_1v80` (schematic): 9.13 pJ (column
   5.35, control 1.47, replica 0.85, row 0.52, registers 0.48, outputs 0.46), access 2.06 ns,
   word line to SAE 0.33 ns, split at SAE 1334 mV, VG of the word read 45 mV. The split is still
   above 1.3 V with about a third of the cell current, so the bitline is not set by the cell
   alone. A waveform run of the first read of that deck (tran cut at 26 ns, tt_27C_1v80,
   schematic) shows why. The read bitline falls from 1.69 V to 0.51 V in 0.25 ns (about 4.7 V/ns,
   so the cell still sinks near 100 uA). The replica bitline falls no faster: it is at 0.02 V
   when SAE is only at 0.67 V. The replica therefore fires when the main bitline is already more
   than 1 V down. Next: more replica cells or less replica bitline load, so that the replica is
   several times faster than a column, and a weaker read path (a narrower or longer access
   device), checked against the write. Still missed.

3. Energy by block, then the sense amplifier and the clocks. The tree of attempt 2, with the
   skewed output latch of doc/notes/outputs-move-in-first-write.md, gave 9.51 pJ at tt_27C_1v80
   (column 5.69, control 1.49, replica 0.86, row 0.52, registers 0.48, outputs 0.48) and
   bl_swing_mv 1813, so every read bitline swings fully. A copy of that read deck with a 0 V
   source in front of each block of column 0 (scratch, tt_27C_1v80, schematic) split one read of
   a column into 134.5 fC for the sense amplifier and 58.6 fC for precharge, with nothing in the
   write driver or the cells not read. 100 fC of the sense amplifier's share flows when SAE falls
   and XR3 and XR4 pull X1, X2 and TAIL back up: the channel charge of the 4 um^2 input pair a side.

   The bitline swing cannot be cut with this cell. One cell sinks 200 uA at tt_27C_1v80 with the
   bitline at VDD (scratch DC deck), so the bitline is down within 0.45 ns of the word line's
   rise, and the replica, detector and SAE driver need about 0.3 ns however fast the replica
   bitline falls. A split of a few hundred millivolts at SAE needs a cell about four times
   weaker. The access devices carry the write against P1, and a weaker pull-down costs read
   stability first: N1 and N2 at 0.42/0.5 cut the current to 72 uA at tt_27C_1v80 but flip the
   cell at ff_105C_1v98 (same deck).

   So the energy came out of the sense amplifier and the clocks (read bench at tt_27C_1v80,
   schematic, scratch copies of the tree for all but the last row):

   | Change | energy_pj | sa_offset sigma, 30 samples at tt |
   |---|---|---|
   | attempt 2 tree | 9.51 | 5.02 mV |
   | word-line copy fires in writes only, input pair w=1.5 | 8.52 | 5.92 mV |
   | data registers on a clock gate opened by WE | 8.19 | |
   | input pair w=1.25 | 7.86 | 6.24 mV |
   | N3, N4 low-Vt, RWL holds precharge off, CLKD wire (committed tree) | 7.82 | |

   Narrower pairs trade offset for energy. A scratch deck of one sense amplifier reading
   alternating data gives 161, 136, 123 and 111 fC a read at w=2.0, 1.5, 1.25 and 1.0, and
   w=1.0 gave 7.45 mV, too close to the 8 mV row. Halving the latch NMOS (1.0/0.3) saved 7.5 fC a
   read but raised the sigma to 7.25 mV at w=1.5. The copy and the clock gate are architecture
   changes, reviewed in a scratch copy before they entered the tree (W5 and W6 in
   doc/design_review.rst).
   `signoff sim signoff/achquad.toml read --corner tt_27C_1v80` on the committed tree gives
   7.82 pJ (column 4.77, control 0.98, replica 0.86, row 0.51, outputs 0.47, registers 0.22),
   access 2.00 ns. Met at attempt 3. The split at SAE stays above 1.4 V, so the self-timed
   word line saves no bitline energy, and the margin to 8 pJ is small.
