# Packed slice: read energy and sense-amplifier offset

The slice drawn as abutted tiles (doc/layout.md) is a new design, so its attempts on
read_energy and sa_offset are counted from one here. Every figure is from the extracted slice
unless it says schematic. A run named `signoff sim ... BENCH` is `signoff sim
signoff/achquad.toml BENCH --corner tt_27C_1v80` (or signoff/column_slice.toml where named) on
the commit given, or on that commit with the one change of the attempt in a copy of the project.

## Read energy

| Attempt | Change | read energy, tt_27C_1v80 | Run | Kept |
|---|---|---|---|---|
| 1 | the packed slice as drawn, latch NMOS 2.0/0.3 | 10.83 pJ | `read`, commit b32d495 | yes |
| 2 | input pair at l=0.35 instead of 0.5 | 10.54 pJ | `read`, b32d495 with the change | no |
| 3 | six conducting replica cells instead of four | 11.10 pJ | `read`, 18fa416 with the change | no |
| - | latch NMOS 3.0/0.3 (sense-amplifier offset, below) | 11.11 pJ | `read`, commit 18fa416 | yes |

The wider latch NMOS, kept for the offset, costs 0.28 pJ over attempt 1. In attempt 1 the energy splits into 7.00 pJ in the columns, 1.37 pJ in the replica, 1.16 pJ in
control, 0.64 pJ in the row path, 0.46 pJ in the output buffers and 0.22 pJ in the registers.
The same tree on the schematic gave 8.45 pJ (columns 5.14 pJ). Attempt 2 cut 0.29 pJ, but the
smaller pair raised the offset sigma on the schematic from 6.94 mV to 8.28 mV (`signoff sim
signoff/column_slice.toml sa_offset --schematic --samples 30`), past the limit.

The cause is the full swing of every read bitline. The cell sinks about 128 uA at tt_27C_1v80,
and a bitline of the column carries 42.9 fF (bench bitline_cap), so it falls about 3 V/ns. The
word line falls about 0.9 ns after it rises, seven gates after SAE through the done latch, WLEN
and the decoder, so the bitline of the cell that holds 0 has swung 1771 mV by then (bl_swing_mv,
attempt 1), and the split at SAE is 899 mV. Firing SAE earlier does not shorten the swing by much
(attempt 3: split at SAE 836 against 909 mV, swing 1766 against 1774 mV), because the word
line's fall follows SAE by the decoder's delay. The 16 bitlines
take about 2.2 pJ of each read (42.9 fF, 1.77 V, 1.8 V), and the 16 sense amplifiers about
3.5 pJ, most of it the charge of X1, X2 and TAIL restored by the reset devices (70 fC of about
100 fC an amplifier on the schematic, scratch deck of the amplifier alone with its reset
devices on a supply of their own).

What would meet the limit is a cell current of about 40 uA, so that the bitline swings a few
hundred millivolts in the 0.9 ns, or a word line turned off from SAE at the row. The first needs
longer access devices, which slow the write, already over its budget at fs_n40C_1v62 (write_time
below). The second needs a word-line reset path in every row driver. Neither is drawn, and
read_energy stays in signoff/pending.

## Sense-amplifier offset

| Attempt | Change | sigma | mean | Run | Kept |
|---|---|---|---|---|---|
| 1 | the packed amplifier, latch NMOS 2.0/0.3 | 9.69 mV | 3.73 mV | `signoff run signoff/column_slice.toml`, commit b32d495 | no |
| 2 | latch NMOS 3.0/0.3 | 5.57 mV | 7.67 mV | the same, commit 18fa416 | yes |

Both are 30 samples at tt_27C_1v80. The mirror nodes carry equal wiring in both (X1 and X2 6.885
and 6.895 fF, OUT1 and OUT2 4.325 and 4.331 fF, SET and CLR 1.485 and 1.484 fF, attempt 2), so
the spread of attempt 1 is that of the devices. On the schematic the wider latch NMOS took the
sigma from 6.94 to 6.03 mV, and a longer latch PMOS (0.84/0.3) left it at 6.92 mV. Attempt 1 has
one sample at +37 mV, a true offset: in a transient of that sample OUT1 stays high until BL - BLB
reaches 39 mV.

The wider latch NMOS moved the mean to 7.67 mV, past the own row sa_mean_offset (5 mV). Without
mismatch the extracted slice has an offset of 7 mV, the schematic 1 mV (`--samples 0`, 2 mV
steps). Removing capacitors from the extracted netlist of a nominal run located it in the wiring
as a whole: with none the offset is 1 mV, without those on OUT1, OUT2, SET and CLR 3 mV, without
those on X1, X2 and TAIL 5 mV, and without those on BL and BLB 5 mV. No single pair of
capacitors differs by more than 0.05 fF between the two halves, and the cause has not been found.
sa_mean_offset stays in signoff/pending.

## Write time

The own row write_time (1.5 ns, worst of 30 samples at fs_n40C_1v62) is missed on the packed
slice: 1.50 to 2.50 ns, every sample over (`signoff sim signoff/achquad.toml write_trip --corner
fs_n40C_1v62 --samples 30`, commit b32d495), against 1.23 to 2.12 ns on the schematic of the same
tree. The channel-routed slice gave 2.73 ns.
