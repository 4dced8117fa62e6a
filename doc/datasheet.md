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

The whole-macro benches drive a 10 ns cycle with a 5 ns high phase, and move the inputs 4 ns
before the rising edge (read) or at the falling edge (retention, seu). The data registers are clocked through a clock gate opened by WE, which
delays their clock, so D must be held longer than A after the edge (its bench is still open, see
Cautions).

## Figures at each corner

The figures come from the clean-clone CI run of the commit named in the README (`bash .ci/run`),
in which the macro benches simulate all 16 columns with the extracted slice (capacitance only) and
the rest of the macro as schematic netlists with estimated wire loads. Rows marked schematic cell
use the hand-written cell without the drawn wire.

| Figure | tt_27C_1v80 | ss_n40C_1v62 | fs_n40C_1v62 | sf_105C_1v98 | ff_105C_1v98 | Limit |
|---|---|---|---|---|---|---|
| read access, CLK to the last Q at 50% (ns) | 2.72 | 4.28 | 3.33 | 2.40 | 2.12 | 6 (stretch 4 at ss) |
| read energy, one 16-bit read (pJ) | 15.02 | 12.10 | 12.02 | 18.74 | 19.76 | 8 at tt |
| register branch (pJ) | 0.17 | 0.12 | 0.13 | 0.21 | 0.23 | |
| control branch (pJ) | 1.44 | 1.13 | 1.15 | 1.83 | 1.92 | |
| replica branch (pJ) | 2.11 | 1.67 | 1.69 | 2.62 | 2.65 | |
| row branch (pJ) | 0.82 | 0.66 | 0.67 | 1.05 | 1.41 | |
| column branch (pJ) | 10.00 | 8.17 | 8.02 | 12.45 | 12.90 | |
| output branch (pJ) | 0.48 | 0.35 | 0.36 | 0.57 | 0.65 | |
| write energy, a 16-bit write of the complement (pJ) | 22.47 | 19.77 | 18.59 | 28.34 | 33.81 | |
| bitline split when SAE fires (mV) | 767 | 841 | 686 | 859 | 800 | 100 or more |
| array standby leakage, footered (uA) | 0.0041 | 0.0028 | 0.0028 | 0.071 | 0.117 | 2 at ff |
| array standby leakage, VG at VSS (uA) | 0.0053 | 0.0034 | 0.0033 | 0.111 | 0.162 | printed |
| read SNM, mean - 3 sigma of 30 samples, schematic cell (mV) | 356 | 362 | 327 | 289 | 309 | 100 or more |
| critical charge of the weakest node, schematic cell (fC) | 39.1 | 25.9 | 26.5 | 45.2 | 46.3 | reported |

- Read energy is taken from the six supply branches of the macro over the read cycle. The column
  branch is most of it, because the drawn slice puts about 70 fF of wire on each bitline and every
  read bitline swings nearly fully (1.59 to 1.89 V at the word line's fall). The 8 pJ limit is met
  only on the schematic (7.82 pJ), so the row is open.
- Write energy is taken the same way over the read bench's two writes, each of which writes the
  complement of the word held. Most of it is the column branch, where the write assist pulls one
  inner supply of each column to VSS and restores it.
- Array leakage is that of the 256 cells, their footers and the VG clamps, with the periphery off
  (leakage bench). The footer saves 28% at ff_105C_1v98.
- The weakest node at every corner is A holding 0 in hold, struck by charge into the node (a hit
  on a PMOS drain). A strike of 12 fC on each node holding 1, in hold and in read, flips no bit at
  any corner (seu bench).
- Sense-amplifier offset sigma at tt_27C_1v80, 30 samples on the extracted slice: 8.77 mV in the
  macro configuration and 9.49 mV in the slice's own, against 8 mV (stretch 5 mV). The mean
  offset is 35 mV. The row is open after three attempts (doc/notes/drawn-slice-wire-load.md).
- Write time, from the word line's 50% point until all four storage nodes are written, worst of
  30 samples at fs_n40C_1v62: 2.73 ns on the extracted slice against the own bound of 1.5 ns
  (1.28 ns on the schematic). The retention bench still reads every word back at every corner
  without an error.

![Read access against corner](datasheet_access.png)

![Read energy by supply branch](datasheet_energy.png)

## Footer

Each word's footer is 16 fingers of 3.0/0.15, one in each column, with a diode-connected clamp of
4.0/0.15 from VG to VSS in each column. The finger has the access devices' length, so it turns on
with them on a slow word-line edge. The sweep below (`make footer-sweep`, ff_105C_1v98,
benches/dev/footer_sweep.sp, schematic) shows why the length is not set by off current: beyond
about 0.2 um a longer finger leaks more per micron, and the footers are a small share of the
array's leakage at every length.

![Footer off current against on resistance](datasheet_footer.png)

## Area

| Item | Size |
|---|---|
| drawn column slice (four cells, their footer fingers, precharge, write driver, sense amplifier) | 22.8 x 78.1 um, 1786 um2 |
| one quad of four cells in that layout | 22.8 x 44.4 um |
| column, the slice and three more quads, estimate | 22.8 x 211 um |
| array with its column periphery, 16 columns, estimate | 365 x 211 um, 0.077 mm2 |

The decoder, control, replica and registers are not drawn and are not in the estimate. The slice
is drawn by a generator from the kit's device cells, so it is about four times the area that a
packed hand layout of the cell pair would take.

![Column slice](column_slice_layout.png)

## Model and self-test

The timed model (model/achquad.sv, doc/model.md) composes access time, read energy and leakage
from block runs at a corner. At tt_27C_1v80 it gives 2.674 ns against 2.716 ns on the transistors
with the extracted slice (1.6%), 15.04 pJ against 15.02 pJ, and 0.0041 uA of footered leakage
(`signoff sim signoff/achquad.toml model --corner tt_27C_1v80`). The March C- controller
(rtl/achquad_bist.sv, doc/bist.md) runs over a solid and a checkerboard background against the
model and reports pass, fail and the first failing address.

## Cautions

- Only the column slice is drawn. The rest of the array uses the slice's extracted wire loads per
  quad, and the periphery uses estimated wire loads, some of them still those of a 5 um column
  pitch (signoff/pending, periphery_wire_estimates).
- The extraction is capacitance only. Wire resistance, supply drop and substrate coupling are not
  simulated.
- The read SNM, critical charge and array leakage figures use the schematic cell, without the
  drawn wire.
- Devices are silent in transient, so the sense amplifier's offset includes mismatch but no
  noise.
- A strike is modelled as one double-exponential current on one node. Multi-node and multi-cell
  upsets are not simulated.
- No bench changes D at its hold time, and no read runs with a CLK high phase shorter than CLK to
  SAE. Write energy is not printed. These review tests are open in signoff/pending.
- The standby current of the whole macro with its periphery is not given. The retention bench's
  10 us park does not settle it. A scratch copy of that bench with the macro on its own supply
  gave an average over the last 4 us of -1.30 uA at tt_27C_1v80 and -0.10 uA at ss_n40C_1v62
  (charge flowing back into the supply), with VG at 229 mV against 118 mV settled at tt. In the
  clean-clone CI run of commit d0ba155 the current at one time point at the end of the park swung
  from -86 to +63 uA between corners, because the steps of up to 1 us leave it ringing. The
  parked macro added to the leakage bench, which starts from the operating point, grew a run to
  8.1 GB at ff_105C_1v98 in a scratch copy before the kernel ended it, more than four CI jobs can
  hold. A bench of its own is needed (signoff/pending, datasheet_standby_current).
- Read energy, sense-amplifier offset and write time miss their limits on the drawn slice, as
  listed above and in signoff/pending.
