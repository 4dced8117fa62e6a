# Timed model

The model (model/achquad.sv) is a SystemVerilog module with the macro's ports, for testbenches
that cannot afford a run of the whole macro, such as the self-test controller's. Its access time,
read energy and standby leakage are never fitted to a macro run. They are composed from block runs
at one corner, which a bench writes into a parameter file, and the model reads that file at time
zero from the plusarg `+achquad_params=FILE`.

Every input is sampled on the rising edge of CLK.

| CE | WE | Cycle | Q |
|---|---|---|---|
| 0 | any | idle | held |
| 1 | 0 | read | unknown (x) from the edge until the access time has passed, then the addressed word |
| 1 | 1 | write, D stored at A | held |

Q is unknown until the first read, and so is any word never written. An unknown CE, WE or A in a
cycle that may access the array makes Q unknown if the cycle may read, and makes the addressed
word (every word, if A is unknown) unknown if it may write. A read that is followed by another
before its access time has passed never reaches Q. VDD and VSS are ports only and are not checked.

## Equations

For one read of the 16 columns, in an array of 16 words:

```
access              = t_clock + t_decode + t_wordline + t_split + t_sense + t_output
split at SAE        = i_cell * t_split / c_bitline
swing               = min(vdd, i_cell * t_wordline_on / c_bitline)
e_column            = 16 * (c_bitline * vdd * swing + e_sense)
read energy         = e_reg + e_ctrl + e_replica + e_row + e_column + e_out
leakage, footered   = 16 * i_leak_word_footered
leakage, unfootered = 16 * i_leak_word_unfootered
```

- Each stage is timed between VDD/2 crossings and starts where the one before it ends. The sum is
  the read access from the CLK pin to Q.
- In a read one bitline of each column falls at the cell current for as long as the word line is
  high, and precharge then restores it from VDD, which draws c_bitline * vdd * swing. The cell
  current is taken as constant, so the swing is overstated once the bitline falls far enough for
  the access device to leave saturation, and it is clipped at vdd.
- The split at SAE enters neither the access time nor the energy. It is kept to be compared with
  the split budget (achquad architecture, section Budgets).
- Writes have no energy term, and energy_total counts reads only. Leakage is a current and is not
  added to energy_total.

## Parameters

The file holds one `name value` pair a line in SI units, and `#` starts a comment. A value is a
plain decimal number (1.2e-9, never 1.2n). Every name below is required. An unknown, missing or
repeated name, or a value that is not a single number, stops the simulation with `$fatal` (vvp
exits non-zero) and a message that names the file and the name. vdd, every time, i_cell and
c_bitline must also be above zero.

| Name | Unit | Meaning, and the block run that gives it |
|---|---|---|
| vdd | V | supply of the corner |
| t_clock | s | CLK pin at VDD/2 to the registered address and internal clock edge (clock buffer and registers, control) |
| t_decode | s | registered address to the input of the selected word-line driver at VDD/2 (predecode and WLEN, row_decoder) |
| t_wordline | s | driver input to the word line at VDD/2 with its load (row_decoder_driver with a word line of 16 columns) |
| t_split | s | word line at VDD/2 to SAE at VDD/2 (replica delay, the time the bitlines have to split) |
| t_sense | s | SAE at VDD/2 to the latched output of the sense amplifier at VDD/2 |
| t_output | s | latched output to the Q pin at VDD/2 with the output load |
| t_wordline_on | s | word-line high time of a read |
| i_cell | A | read current of one cell into a precharged bitline |
| c_bitline | F | capacitance of one bitline of a column (extracted slice and the three quads not drawn) |
| e_reg | J | energy from the register supply in one read |
| e_ctrl | J | energy from the control supply in one read |
| e_replica | J | energy from the replica supply in one read |
| e_row | J | energy from the row supply in one read |
| e_sense | J | energy of one sense amplifier's fire and reset |
| e_out | J | energy from the output supply in one read, 16 outputs |
| i_leak_word_footered | A | standby current of one word of 16 cells with its footer off |
| i_leak_word_unfootered | A | the same with VG held at VSS |

A testbench reads the results by hierarchical name (for example `dut.read_energy`), and every
parameter under its own name.

| Name | Unit | Result |
|---|---|---|
| access_time | s | clock edge to Q |
| split_at_sae | V | bitline split when SAE fires |
| bitline_swing | V | bitline swing of a read |
| column_energy | J | e_column, all 16 columns |
| read_energy | J | one read |
| leakage_footered, leakage_unfootered | A | standby leakage of the array |
| reads | | reads since time zero (a cycle with an unknown CE or WE is not counted) |
| energy_total | J | energy of those reads |

The model has `timescale 1ns / 1fs`, and the access delay is rounded to the femtosecond. A
testbench should set its own timescale, because without one it takes the model's or the default
one depending on the order of the files given to iverilog.

## Known-answer test

tests/test_model.py compiles the model with its testbench in tests/cases/model/ (`iverilog -g2012
-Wall`, no warning allowed) and runs it with vvp on tests/cases/model/known.params. Each stage and
each supply branch in that file is a distinct power of two, so a stage left out or counted twice,
or a factor of 2 in the swing or an energy, moves a result. The testbench writes two words, reads
them back, and checks that Q is unknown just after the read edge and until the access time, that
it then holds the word, and that idle and write cycles never move it. It also checks that Q moves
only after the blocking updates of the edge, that an overtaken read never reaches Q, and that
unknown controls or an unknown address lose Q and the words that the cycle may have touched.

The model's results for known.params (`python3 -m pytest -q tests/test_model.py`, test values
rather than a corner of the macro) equal the answers worked by hand:

| Result | Value |
|---|---|
| access_time, and Q measured in the testbench | 4032 ps |
| split_at_sae | 0.256 V |
| bitline_swing | 0.5 V (2 V, clipped at vdd, with t_wordline_on = 8 ns) |
| column_energy | 2176 fJ |
| read_energy | 16256 fJ |
| leakage_footered, leakage_unfootered | 128 nA, 512 nA |

The same test feeds a missing file, tests/cases/model/garbled.params (t_sense written as 1.024n),
tests/cases/model/short.params (without e_replica), a repeated name, an unknown name, a zero time
and a negative capacitance. Each must stop vvp with a non-zero exit and a message that names the
file and the name.

## Parameter bench

The bench `model` (benches/model.py, a command bench of signoff/achquad.toml) makes the parameter
file at the run's corner from block runs, writes it to model.params in its run folder, runs the
model on the read bench's sequence (benches/model_read.sv in Icarus), and runs the read bench's own
deck on the extracted slice for the transistors' access time. Every deck takes the corner's header
and netlist from signoff, and the netlist carries the extracted column_slice, which the bench checks.
No parameter comes from the run of the whole macro.

The block runs are these:
- Periphery: control, the input registers, the address inverters, the decoder and the replica,
  typed from the top level without the columns and output buffers. The pins come through buf_2
  with the read bench's edges, and the deck writes word 15 and then reads it. The loads are those of
  16 columns: the quad that holds word 15 in each column with its wire, 16 sense amplifiers on SAE,
  16 precharge blocks on PRE_N, and the extracted slice's own wire on SAE, PRE_N and WEP. WEP and the
  unselected word lines do not move in a read, so they carry wire alone.
- Bitline: the extracted column (slice and three quads with their wire), precharge off and every
  word line low, with 50 uA pulled from BL.
- Cell: one quad with its wire, its bitlines held at VDD, and word 15's line driven by a buf_8.
- Column: the extracted column writes and reads word 15 with 0, 1 and 0, like the read bench. Word
  line, PRE_N, WEP, D and SAE come through kit buffers at the times of the periphery run. A first
  run finds each buffer's delay and a second run starts its edges that much earlier. SAE carries
  the other 15 columns' wire, which gives it the periphery run's edge (0.50 ns against 0.52 ns, 10%
  to 90%). QI drives a buf_2 loaded by a register input and 10 fF, as Q is in the read bench.
- Leakage: the quads of 16 columns in standby, with the bitlines at VDD, once with each word's VG
  floating on its footers and clamps and once with VG at VSS, averaged from 500 ns to 990 ns.

| Parameter | How it is measured |
|---|---|
| t_clock | periphery, CLK pin to the output of the dummy address register in control. The address does not change in the read bench, and this register times WLEN in place of it |
| t_decode | periphery, that register's output to the fall of the word-line driver's input (WLB15), through SETTLED, WLEN and the predecoder |
| t_wordline | periphery, WLB15 to WL15 |
| t_split | periphery, WL15 to SAE |
| t_wordline_on | periphery, WL15 rise to fall in the read |
| t_sense, t_output | column, SAE to the latched output QI, and QI to Q, from the slower of the two reads |
| c_bitline | bitline, 50 uA times the time BL takes from VDD to VDD/2, divided by VDD/2 |
| i_cell | cell, the current from the held bitlines from 0.5 ns to 1.5 ns after the word line rises |
| e_reg, e_ctrl, e_replica, e_row | periphery, charge of each supply over the read's 10 ns times VDD |
| e_sense | column, charge of the column supply over a read's 10 ns times VDD, less c_bitline * vdd * swing for the measured swing, averaged over both reads |
| e_out | column, charge of the output buffer's supply over a read times VDD, averaged over both reads, times 16 |
| i_leak_word_footered, i_leak_word_unfootered | leakage, supply and bitline current of the 64 words divided by 4 |

e_sense therefore holds all of the column's read energy apart from the restore of the read
bitline: the sense amplifier's fire and reset, its output latch, and the restore of the other
bitline, which falls from 1.75 V at SAE to 1.45 V by the time the word line falls (column run at
tt_27C_1v80).

The bench prints access_ns, model_access_ns and access_error_pct, the model's read energy and
leakage, each parameter in ns, pJ, uA, fF or nA, and beside them the transistor run's word-line and
SAE times and energy branches.

### Results at typical

The figures come from `signoff sim signoff/achquad.toml model --corner tt_27C_1v80`. The model is
compared with the read deck on the extracted slice. The periphery and leakage runs simulate
schematic blocks, and the bitline and column runs the extracted slice. The run took 256 s of CPU
(248 s user, 9 s system, /usr/bin/time -v), 3 min 23 s of wall time and 3.9 GB at most, most of it
in the transistor read, which runs beside the block runs.

| Figure | Model | Transistors |
|---|---|---|
| CLK pin to WL15 (ns) | 1.334 | 1.334 |
| CLK pin to SAE (ns) | 1.817 | 1.809 |
| access (ns) | 2.674 | 2.716 |
| read energy (pJ) | 15.04 | 15.02 |
| column energy (pJ) | 10.42 | 10.00 |
| split at SAE (mV) | 1116 | 767 |

access_error_pct is 1.57 against the specification's 15. SAE to Q is 0.857 ns in the column run and
0.907 ns in the transistor read, which accounts for most of the error.

| Parameter | Value |
|---|---|
| t_clock, t_decode, t_wordline | 0.300, 0.926, 0.108 ns |
| t_split, t_sense, t_output | 0.483, 0.715, 0.142 ns |
| t_wordline_on | 1.216 ns |
| i_cell | 186.8 uA |
| c_bitline | 80.8 fF, of which 68.3 fF is wire (the slice's extracted capacitors and three quad_wires) |
| e_reg, e_ctrl, e_replica, e_row | 0.134, 1.396, 1.820, 0.810 pJ |
| e_sense, e_out | 0.389, 0.459 pJ |
| i_leak_word_footered, i_leak_word_unfootered | 0.256, 0.332 nA |

The model's split at SAE is 1.12 V against 0.77 V on the transistors, because i_cell is taken with
the bitline at VDD and the word line fully up, while the real current starts on a rising word line
and falls with the bitline. The split enters neither the access time nor the energy. The replica
branch is 0.29 pJ under the transistors', since the periphery run loads SAE with schematic sense
amplifiers and the slice's wire lumped to ground. The register branch is 0.03 pJ under, which was
not traced.

## Planted circuit fault

The fault footer_length_slip (tests/faults/footer_length_slip.patch) enters the footer fingers of
cells/cell_quad.spice at l=1.5 instead of l=0.15. The sign-off catches it on vg_read in the read
bench, which gave 256 mV against the row's 100 mV at tt_27C_1v80 (`signoff sim
signoff/achquad.toml read` on a patched copy). The same copy's model run moved the model's figures
as below (`signoff sim signoff/achquad.toml model --corner tt_27C_1v80`), because the bench takes
the cell current from a quad and the word line's load from the quads of 16 columns.

| Figure | Clean | Footer slip |
|---|---|---|
| i_cell | 186.8 uA | 124.2 uA |
| t_wordline | 0.108 ns | 0.227 ns |
| t_split | 0.483 ns | 0.364 ns |
| e_row | 0.810 pJ | 1.968 pJ |
| model split at SAE | 1116 mV | 559 mV |
| model read energy | 15.04 pJ | 16.19 pJ |
| model access | 2.674 ns | 2.675 ns |

The model's access hardly moves, because the slower word line and the earlier SAE nearly cancel.
