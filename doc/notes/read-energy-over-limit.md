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
