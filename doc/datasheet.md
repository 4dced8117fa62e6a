# achquad datasheet

achquad is a 256-bit static RAM macro, 16 words of 16 bits, for SKY130 at 1.62 to 1.98 V and -40
to 105 C. It holds data through single-node particle strikes: every bit is a Quatro-10T cell, whose
four storage nodes restore a struck node, and each word has one footer gated by its word line that
cuts standby leakage. Reads and writes take one clock cycle. Q holds the last word read until the
next read, and a write never moves it.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock, every input sampled on its rising edge |
| CE | input | chip enable, high for an access |
| WE | input | write enable, high for a write, low for a read |
| A0..A3 | input | word address |
| D0..D15 | input | write data |
| Q0..Q15 | output | read data, held until the next read |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Timing

```
          ___     _______         _______         _______
CLK     _|   |___|       |_______|       |_______|       |___
           ____________    ____________
CE, WE,  =X__read_A____X==X__write_A,D_X=====================
A, D
                  |<-- t_access -->|
Q       =========X xxxxxxxxxxxxxxxxX__word at A______________ (held through the write)
```

| Cycle | CE | WE | What happens on the rising edge of CLK |
|---|---|---|---|
| read | 1 | 0 | the word at A is sensed and drives Q within t_access |
| write | 1 | 1 | D is written to the word at A; Q holds |
| idle | 0 | any | nothing; Q holds, the bitlines stay precharged |

The data registers are clocked through a clock gate opened by WE, which delays their clock, so D
must be held longer than the other inputs after the edge.

| Pin | Setup, ss_n40C_1v62 (ns) | Hold, ss_n40C_1v62 (ns) | Setup, ff_105C_1v98 (ns) | Hold, ff_105C_1v98 (ns) |
|---|---|---|---|---|
| CE | -0.008 | 0.196 | -0.049 | 0.090 |
| WE | 0.070 | 0.205 | -0.023 | 0.098 |
| A0..A3 | 0.092 | 0.265 | -0.028 | 0.111 |
| D0..D15 | -0.634 | 0.899 | -0.328 | 0.405 |

| Clock (ns) | ss_n40C_1v62 | fs_n40C_1v62 | ff_105C_1v98 |
|---|---|---|---|
| shortest CLK high phase at the pin, 4 ns low phase | 3.76 | 2.66 | 1.28 |
| shortest period, 50% duty | 7.29 | 5.26 | 2.46 |

Setup and hold are taken at the pins against the rising edge of CLK, on a reduced deck of the
input paths (registers, clock buffer, clock gate, control and their loads) with every kit cell,
those inside control too, simulated from its extracted layout, so with its junction areas, by
`make timing` on the working tree of 27 December 2026, whose benches are those of commit eaf46b0.
The shortest clock comes from whole-macro runs on the extracted slice without mismatch, by
`make timing`'s clock bench at commit eaf46b0 with fs_n40C_1v62 added; each figure is within one
search step (55 ps for the high phase, 51 ps for the period) of the boundary. At all
three corners a short high phase loses the write, not the read: reads whose own high phase was
shorter still gave the right Q. doc/timing.md gives the definitions. The whole-macro benches of the sign-off drive a 10 ns cycle
with a 5 ns high phase, and move the inputs 4 ns before the rising edge (read) or at the falling
edge (retention, seu).

## Figures at each corner

Every figure in this table comes from the clean-clone CI run of commit 3d61cb9 (`bash .ci/run`,
2026-12-27, empty HOME), unless its row names another run. The macro benches simulate all 16
columns with the extracted slice (capacitance only), every kit cell, those inside control
too, from its own extracted layout, and the rest of the macro as schematic netlists with estimated wire loads. Rows marked
schematic cell use the hand-written cell without the drawn wire, and rows marked model come from
the timed model's block runs.

| Figure | tt_27C_1v80 | ss_n40C_1v62 | fs_n40C_1v62 | sf_105C_1v98 | ff_105C_1v98 | Limit |
|---|---|---|---|---|---|---|
| read access, CLK to the last Q at 50%, latest of four reads (ns) | 2.76 | 4.44 | 3.42 | 2.42 | 2.11 | 6 (stretch 4 at ss) |
| read energy, one 16-bit read (pJ) | 11.88 | 9.58 | 9.53 | 14.66 | 15.49 | 8 at tt |
| register branch (pJ) | 0.47 | 0.37 | 0.37 | 0.57 | 0.61 | |
| control branch (pJ) | 1.56 | 1.23 | 1.25 | 1.93 | 1.99 | |
| replica branch (pJ) | 1.40 | 1.09 | 1.11 | 1.72 | 1.78 | |
| row branch (pJ) | 0.65 | 0.50 | 0.51 | 0.83 | 1.19 | |
| column branch (pJ) | 7.27 | 5.96 | 5.86 | 8.94 | 9.24 | |
| output branch (pJ) | 0.54 | 0.43 | 0.43 | 0.67 | 0.69 | |
| write energy, a 16-bit write of the complement (pJ) | 15.97 | 13.74 | 13.74 | 21.04 | 29.05 | |
| bitline split when SAE fires (mV) | 828 | 930 | 741 | 910 | 823 | 100 or more |
| bitline swing when the word line falls (mV) | 1781 | 1625 | 1611 | 1942 | 1924 | |
| array standby leakage, footered, schematic array (uA) | 0.0045 | 0.0029 | 0.0028 | 0.088 | 0.555 | 2 at ff |
| array standby leakage, VG at VSS, schematic array (uA) | 0.0059 | 0.0034 | 0.0033 | 0.133 | 0.705 | printed |
| whole-macro standby current, periphery included (uA) | 0.043 | | | | 24.3 | reported |
| settled standby VG, highest word (mV) | 127 | 245 | 249 | 82 | 177 | 250 |
| read SNM, mean - 3 sigma of 30 samples, schematic cell (mV) | 439 | 349 | 325 | 396 | 429 | 100 or more |
| critical charge of the weakest node, schematic cell (fC) | 38.1 | 25.3 | 25.3 | 44.1 | 42.0 | reported |
| least charge delivered by a seu strike (fC) | 12.05 | 12.06 | 12.06 | 12.05 | 12.05 | 12 or more |
| bits flipped by the seu strikes | 0 | 0 | 0 | 0 | 0 | 0 |
| sense-amplifier offset sigma, 30 samples (mV) | 5.13 | | | | | 8 (stretch 5) |
| sense-amplifier mean offset, 30 samples (mV) | 3.23 | | | | | within 5 |
| write time, worst of 30 samples (ns) | | | 2.68 | | | 1.5 |
| model read margin, model (mV) | 1057 | 1142 | 928 | 1150 | 1037 | 0 or more |

- Read energy is the supply charge of the macro's six branches over the read cycle, times VDD.
  The column branch is most of it, because every read bitline swings nearly fully before the word
  line falls (the cell sinks about 124 uA into 43.1 fF). The 8 pJ limit is missed
  (doc/notes/packed-slice-attempts.md). The reads in the cycles where the dummy address toggle
  rises are the slower ones, and the energy is that of the first read of 1 and of 0.
- Write energy is taken the same way over the read bench's two writes, each of which writes the
  complement of the word held. Most of it is the column branch, where the write assist pulls one
  inner supply of each column to VSS and restores it.
- Array leakage is that of the 256 cells, their footers and the VG clamps, with the periphery off
  (leakage bench, schematic array, each cell held in its state by sources in the operating point
  alone, which give the figures of `.ic` to four digits, doc/runtime.md). The whole-macro standby current adds the periphery: the
  macro is parked with CLK, CE and every input low, from its standby operating point, and each
  branch is averaged over the last of 2 us (standby bench, extracted slice). At ff_105C_1v98 the
  row decoder's branch is 18.5 uA of it.
- The weakest node at every corner is A holding 0 in hold, struck by charge into the node (a hit
  on a PMOS drain). Every strike of the seu bench delivers 12 fC or
  more through its series source, in hold, at the word line's rise, at SAE and during a write, and
  no bit flips at any corner.
- The sense-amplifier offset is measured with 30 mismatch samples at tt_27C_1v80 on the extracted
  slice, with SAE low for 3 ns between decisions (doc/notes/sa-offset-reset-time.md).
- Write time is from the word line's 50% point until all four storage nodes are written, worst of
  30 samples at fs_n40C_1v62, against the own bound of 1.5 ns.

![Read access against corner, extracted slice, clean-clone CI run of commit 3d61cb9](datasheet_access.png)

Read access at each corner, from CLK to the last Q at 50%, the latest of the bench's four timed
reads, with the 6 ns limit and the 4 ns stretch (read bench, extracted slice, clean-clone CI run of
commit 3d61cb9).

![Read energy by supply branch at tt_27C_1v80, extracted slice, clean-clone CI run of commit 3d61cb9](datasheet_energy.png)

Read energy by supply branch at tt_27C_1v80 (read bench, extracted slice, same run).

## Footer

Each word's footer is 16 fingers of 2.0/0.2, one in each column, with a diode-connected clamp of
4.0/0.15 from VG to VSS in each column. The finger has the access devices' length, so it turns on
with them on a slow word-line edge. The sweep below shows the off current of a finger against its
on resistance for lengths from the minimum up. The off current at VDD falls elevenfold from
0.15 um to 0.2 um (105 to 9.5 pA/um) for 1.3 times the on resistance, and rises again beyond, so
0.2 um gives a word's footer, sized for the same on resistance, its least off current.

![Footer off current against on resistance, schematic, make footer-sweep](datasheet_footer.png)

Off current of a 1 um footer finger at VDD and at 0.25 V on its drain, against its on resistance,
labelled by length in um (`make footer-sweep`, benches/dev/footer_sweep.sp at ff_105C_1v98,
schematic device, working tree of 25 December 2026).

## Area

| Item | Size |
|---|---|
| drawn column slice (four cells with their footer fingers and clamps, precharge, write driver, sense amplifier) | 6.00 x 59.73 um, 358.4 um2 |
| cell tile, with its word's footer finger and clamp | 6.00 x 5.845 um, 35.1 um2 |
| column, the slice and three more quads of four cell tiles, estimate | 6.00 x 129.9 um |
| array with its column periphery, 16 columns, estimate | 96.0 x 129.9 um, 0.0125 mm2 |

The slice's size is measured on the drawn layout (signoff/column_slice.toml, column_slice.area_um2).
The other rows are estimates from the tile sizes. The decoder, control, replica and registers are
not drawn and are not in them.

![Column slice layout, drawn by layout/column_slice.tcl](column_slice_layout.png)

The drawn column slice, 6.00 x 59.73 um, from the sense amplifier at the bottom through the write
driver and precharge to the four cell tiles at the top (build/layout/column_slice.gds rendered by
scripts/plot_layout.py).

## Model and self-test

The timed model (model/achquad.sv, doc/model.md) composes access time, read energy, leakage and
read margin from block runs at a corner. In the CI run above at tt_27C_1v80 it gives 2.738 ns
against 2.761 ns on the transistors with the extracted slice (0.84%), 11.61 pJ of read
energy and a read margin of 1057 mV, the split at SAE less six offset sigmas (taken at the
8 mV bound) and the nominal mean offset. Its least margin over the five corners is 928 mV, at
fs_n40C_1v62. A read whose margin is negative gives x on Q. The March C- controller
(rtl/achquad_bist.sv, doc/bist.md) runs over a solid and a checkerboard background against the
model and reports pass, fail and the first failing address. Its testbench makes 72 checks in the
CI run, all passed.

## Cautions

- Only the column slice is drawn. The rest of the array uses the slice's extracted wire loads per
  quad, and the periphery uses estimated wire loads.
- The extraction is capacitance only. Wire resistance, supply drop and substrate coupling are not
  simulated.
- The read SNM, critical charge and array leakage figures use the schematic cell, without the
  drawn wire.
- Devices are silent in transient, so the sense amplifier's offset includes mismatch but no
  noise.
- A strike is modelled as one double-exponential current on one node. Multi-node and multi-cell
  upsets are not simulated, apart from the four cells of one word struck at once in the seu bench.
- The D hold (0.90 ns at ss_n40C_1v62) is longer than the clock-to-Q of a register on the same
  CLK edge, so logic that drives D from such a register needs a delay on D. The delay cells are not
  built (signoff/pending, review_w5_data_hold).
- Setup and hold are measured at ss_n40C_1v62 and ff_105C_1v98 only, and the shortest clock at
  those and fs_n40C_1v62, all without mismatch. Reads whose CLK high phase is about 0.5 ns shorter
  than CLK to SAE give the right Q at the three corners run.
- Read energy, write time, the bitline capacitance and the cell area miss their limits or budgets
  on the drawn slice, as listed in signoff/pending.
- The write assist strobe WAS is 2.95 to 4.32 ns wide in the seu bench, and at tt_27C_1v80,
  ss_n40C_1v62 and fs_n40C_1v62 VDDC is back at 90% of VDD only 0.36 to 1.00 ns after WEP has
  fallen, so the project's own row assist_recovery is missed (signoff/pending). No word lost data in
  that bench's writes with strikes at any corner.
