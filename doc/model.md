# Timed model

The model (model/achquad.sv) is a SystemVerilog module with the macro's ports, for testbenches
that cannot afford a run of the whole macro, such as the self-test controller's. Its access time,
read energy, standby leakage and read margin are never fitted to a macro run. They are composed
from block runs at one corner, which a bench writes into a parameter file, and the model reads that
file at time zero from the plusarg `+achquad_params=FILE`.

Every input is sampled on the rising edge of CLK.

| CE | WE | Cycle | Q |
|---|---|---|---|
| 0 | any | idle | held |
| 1 | 0 | read | unknown (x) from the edge until the access time has passed, then the addressed word, or unknown if the read margin is negative |
| 1 | 1 | write, D stored at A | held |

Q is unknown until the first read, and so is any word never written. An unknown CE, WE or A in a
cycle that may access the array makes Q unknown if the cycle may read, and makes the addressed
word (every word, if A is unknown) unknown if it may write. A read that is followed by another
before its access time has passed never reaches Q. A parameter file whose read margin is negative
makes every read leave Q unknown, and the model warns of it once at time zero. VDD and VSS are ports
only and are not checked.

## Equations

For one read of the 16 columns, in an array of 16 words:

```
access              = t_clock + t_decode + t_wordline + t_split + t_sense + t_output
split at SAE        = i_cell * t_split / c_bitline
read margin         = split at SAE - 6 * sa_offset_sigma - |sa_offset_mean|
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
- The split at SAE enters neither the access time nor the energy. It sets the read margin, which
  holds six offset sigmas and the mean offset of the sense amplifier against it (achquad
  architecture, section Budgets, asks that 6 sigma be under half the split). The split takes the
  cell current as constant, so the margin is as optimistic as the split.
- Writes have no energy term, and energy_total counts reads only. Leakage is a current and is not
  added to energy_total.

## Parameters

The file holds one `name value` pair a line in SI units, and `#` starts a comment. A value is a
plain decimal number (1.2e-9, never 1.2n). Every name below is required. An unknown, missing or
repeated name, or a value that is not a single number, stops the simulation with `$fatal` (vvp
exits non-zero) and a message that names the file and the name. vdd, every time, i_cell, c_bitline
and sa_offset_sigma must also be above zero.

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
| sa_offset_sigma | V | offset sigma of the sense amplifier, input referred |
| sa_offset_mean | V | mean (systematic) offset of the sense amplifier, either sign |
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
| read_margin | V | split at SAE less the offset, below zero for a read that gives x |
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
| read_margin | 0.128 V (sa_offset_sigma 16 mV, sa_offset_mean -32 mV) |
| bitline_swing | 0.5 V (2 V, clipped at vdd, with t_wordline_on = 8 ns) |
| column_energy | 2176 fJ |
| read_energy | 16256 fJ |
| leakage_footered, leakage_unfootered | 128 nA, 512 nA |

A second testbench (tests/cases/model/margin_tb.sv) writes one word and reads it twice. With
known.params, and with the mean offset's sign turned, both reads give the word and the margin is
0.128 V. With i_cell at 16 uA (margin -64 mV) or sa_offset_sigma at 64 mV (margin -160 mV), both
reads leave Q unknown, Q never holds a known value, and the model's warning gives the margin.

The same test feeds a missing file, tests/cases/model/garbled.params (t_sense written as 1.024n),
tests/cases/model/short.params (without e_replica), a repeated name, an unknown name, a zero time,
a negative capacitance and a zero offset sigma. Each must stop vvp with a non-zero exit and a
message that names the file and the name.

## Parameter bench

The bench `model` (benches/model.py, a command bench of signoff/achquad.toml) makes the parameter
file at the run's corner from block runs, writes it to model.params in its run folder, runs the
model on the read bench's sequence (benches/model_read.sv in Icarus), and at tt_27C_1v80 runs the
read bench's own deck on the extracted slice for the transistors' access time. Every deck takes the corner's header
and netlist from signoff, and the netlist carries the extracted column_slice, which the bench checks.
No parameter comes from the run of the whole macro.

The block runs are these:
- Periphery: control, the input registers, the address inverters, the decoder and the replica,
  typed from the top level without the columns and output buffers. The pins come through buf_2
  with the read bench's edges, and the deck runs write 0, read, write 1 and two reads in a row on
  word 15, timing the second write and the slower of the last two reads (CLK to SAE). The first
  write is needed because the data registers power up high at ss_n40C_1v62, so a lone write of 1
  gives D no edge. The dummy address register toggles every cycle, and in the cycles where its
  output rises the read settles later, so two reads in a row hold one of each. The loads are
  those of 16 columns: the quad that holds word 15 in
  each column with its wire, 16 sense amplifiers on SAE, 16 precharge blocks on PRE_N, and the
  extracted slice's own wire on SAE, PRE_N and WEP. WEP and the unselected word lines do not move
  in a read, so they carry wire alone.
- Bitline: the extracted column (slice and three quads with their wire), precharge off and every
  word line low, with 50 uA pulled from BL.
- Cell: one quad with its wire, its bitlines held at VDD, and word 15's line driven by a buf_8.
- Column: the extracted column writes and reads word 15 with 0, 1 and 0, like the read bench. Word
  line, PRE_N, WEP, D and SAE come through kit buffers at the times of the periphery run. A first
  run finds each buffer's delay and a second run starts its edges that much earlier. SAE carries
  the other 15 columns' wire, which gives it nearly the periphery run's edge. QI drives a buf_2
  loaded by a register input and 10 fF, as Q is in the read bench.
- Leakage: the quads of 16 columns in standby, with the bitlines at VDD, once with each word's VG
  floating on its footers and clamps and once with VG at VSS, averaged from 500 ns to 990 ns.
- Offset: the extracted slice with precharge off and its word lines low, BL and BLB driven through
  5 kOhm from a ramp of BL - BLB from -100 mV to +100 mV in 100 steps about VDD - 50 mV, as in the
  sa_offset bench. SAE comes through a buf_8 with the other 15 columns' wire, high for as long as
  in the periphery run's read, and low for as long again but at least 2 ns. Q drives a register
  input and 10 fF. The offset is BL - BLB at the SAE edge that first sets Q, to within the 2 mV
  step.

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
| sa_offset_mean | offset, the corner's nominal models |
| sa_offset_sigma | not measured: the specification's limit, 8 mV (row sa_offset of signoff/achquad.limits.toml, which the bench reads) |
| e_reg, e_ctrl, e_replica, e_row | periphery, charge of each supply over the slower read's 10 ns times VDD |
| e_sense | column, charge of the column supply over a read's 10 ns times VDD, less c_bitline * vdd * swing for the measured swing, averaged over both reads |
| e_out | column, charge of the output buffer's supply over a read times VDD, averaged over both reads, times 16 |
| i_leak_word_footered, i_leak_word_unfootered | leakage, supply and bitline current of the 64 words divided by 4 |

e_sense therefore holds all of the column's read energy apart from the restore of the read
bitline: the sense amplifier's fire and reset, its output latch, and the restore of the other
bitline, which is still at VDD when SAE rises and has fallen to 1.39 V by the time the word line
falls (column run of the typical run below).

The offset sigma cannot be measured inside this bench. The kit's mismatch is turned on by signoff
only in the sample runs of a row with samples, one sample a run, and the model bench runs once a
corner on the nominal models. A sigma of its own would take 30 runs of the whole bench at each corner, or
switching the kit's mismatch on inside the bench's decks, around signoff's samples and seeds. The
parameter file therefore carries the specification's limit (achquad specification, acceptance
list: offset sigma at most 8 mV, untrimmed, at typical) with a comment saying so, at every corner.
The sa_offset row measures the sigma on the extracted slice with 30 samples at typical alone
(5.50 mV in the clean-clone CI run of 376d8cc), and no corner other than typical has a measured
sigma.

The SAE timing of the offset run differs from the sa_offset bench's (0.95 ns high, 1.05 ns low).
After 1.05 ns low the sense amplifier still leans to its last decision, so a rising ramp, which
follows a run of 0 decisions, reads the offset high, and a falling ramp reads it low. In copies of
this bench's offset deck at tt_27C_1v80 (working tree of 2026-12-25, extracted slice, nominal), the
sa_offset bench's timing gave +5.0 mV on a rising ramp and -3.0 mV on a falling one, and SAE low
for 1.8 ns or more gave 0.57 mV whether SAE was high for 0.9 or 1.7 ns. At ss_n40C_1v62 the
sa_offset timing gave 55 mV and 1.5 ns low still gave 6.5 mV, while 2.65 ns and 4 ns low both gave
0.38 mV or less. The read itself holds SAE low for most of its 10 ns cycle. The sa_offset bench's
figures, which the rows sa_offset and sa_mean_offset (D2) judge, carry the same lean.

The model then reads the read bench's sequence twice. The first run uses the parameter file as
measured and must give every word at the access time. The second (weak.params) lowers i_cell to
0.9 times the least current that keeps the margin at zero, (6 * sa_offset_sigma +
|sa_offset_mean|) * c_bitline / t_split, and runs model_read.sv with `+expect_unknown`: every read
must leave Q unknown, with no known value on Q at any time. weak_cell_q_unknown is 1 when it does.
Otherwise the bench prints 0 and exits non-zero, so the run fails.

The bench prints model_access_ns at every corner, and at tt_27C_1v80, the row model_agreement's
corner, it also reads the whole macro with the read bench's own deck on the extracted slice and
prints the transistors' access_ns and access_error_pct. At the other corners the read bench runs
that deck, and its access_ns is the transistors' figure. The bench prints the model's read energy,
leakage, split and read margin (read_margin_mv), sa_offset_mean_mv and sa_offset_sigma_mv, the
least and the weak cell current (i_cell_least_ua, weak_cell_i_ua) with the weak cell's margin and
weak_cell_q_unknown, each parameter in ns, pJ, uA, fF or nA, and at tt_27C_1v80 beside them the
transistor run's word-line and SAE times, split and energy branches.

### Results at typical

The figures come from the model bench of the clean-clone CI run of commit 3d61cb9 (`bash .ci/run`,
27 December 2026) at tt_27C_1v80. The model is compared with the read deck on the extracted slice,
with every kit cell, those inside control too, from its extracted layout. The periphery and leakage runs simulate schematic
blocks, and the bitline, column and offset runs the extracted slice.

| Figure | Model | Transistors |
|---|---|---|
| CLK pin to the word line (ns) | 1.725 | 1.725 |
| CLK pin to SAE (ns) | 2.119 | 2.118 |
| access (ns) | 2.738 | 2.761 |
| read energy (pJ) | 11.61 | 11.88 |
| column energy (pJ) | 7.37 | 7.27 |
| split at SAE (mV) | 1105 | 828 |

access_error_pct is 0.84 against the specification's 15. Both the model's and the transistors'
figures are those of the slower read, the one in the cycle where the dummy address toggle rises.

| Parameter | Value |
|---|---|
| t_clock, t_decode, t_wordline | 0.472, 1.170, 0.083 ns |
| t_split, t_sense, t_output | 0.394, 0.466, 0.154 ns |
| t_wordline_on | 1.126 ns |
| i_cell | 123.5 uA |
| c_bitline | 44.0 fF, of which 31.8 fF is wire (the slice's extracted capacitors and three quad_wires) |
| sa_offset_mean, sa_offset_sigma | 0.5 mV (measured), 8 mV (the limit) |
| e_reg, e_ctrl, e_replica, e_row | 0.280, 1.442, 1.349, 0.630 pJ |
| e_sense, e_out | 0.318, 0.540 pJ |
| i_leak_word_footered, i_leak_word_unfootered | 0.284, 0.367 nA |

The model's split at SAE is 1.11 V against 0.83 V on the transistors, because i_cell is taken with
the bitline at VDD and the word line fully up, while the real current starts on a rising word line
and falls with the bitline. The read margin carries that optimism. With the transistors' split the
margin at typical would be 779 mV in place of 1057 mV. The register branch is 0.19 pJ under the
transistors' (0.28 against 0.47 pJ), which was not traced.

### Read margin at every corner

Each column is the model bench's run at that corner in the same CI run. Split and margin are the
model's, and the offset is the offset run's on the extracted slice. The transistor split and access
are the read bench's at that corner in the same run (the deck that the model bench runs at
tt_27C_1v80, where it gave 828 mV and 2.761 ns), and the access difference is |model - transistors|
over the transistors' access, worked out here from the two rows above it; at tt_27C_1v80 it is the
bench's access_error_pct.

| Figure | tt_27C_1v80 | ss_n40C_1v62 | fs_n40C_1v62 | sf_105C_1v98 | ff_105C_1v98 |
|---|---|---|---|---|---|
| i_cell (uA) | 123.5 | 89.9 | 92.2 | 147.9 | 156.9 |
| t_split (ns) | 0.394 | 0.598 | 0.481 | 0.348 | 0.300 |
| c_bitline (fF) | 44.0 | 45.2 | 45.4 | 42.9 | 43.3 |
| model split at SAE (mV) | 1105 | 1191 | 976 | 1199 | 1086 |
| transistor split at SAE (mV) | 828 | 930 | 741 | 910 | 823 |
| sa_offset_mean (mV) | 0.5 | 0.3 | 0.4 | 0.5 | 0.6 |
| read_margin_mv | 1056.6 | 1142.3 | 927.9 | 1150.3 | 1037.0 |
| i_cell_least (uA) | 5.42 | 3.65 | 4.57 | 5.99 | 7.02 |
| weak cell margin (mV) | -4.9 | -4.8 | -4.8 | -4.9 | -4.9 |
| weak_cell_q_unknown | 1 | 1 | 1 | 1 | 1 |
| model access (ns) | 2.738 | 4.427 | 3.390 | 2.400 | 2.100 |
| transistor access (ns) | 2.761 | 4.445 | 3.417 | 2.416 | 2.113 |
| access difference (%) | 0.84 | 0.41 | 0.80 | 0.65 | 0.58 |

The margin is smallest at fs_n40C_1v62, where the slow NMOS cell gives the smallest split. A cell
would need to fall to 4 or 5% of its current before the model read it as unknown.

## Planted circuit fault

The fault footer_length_slip (tests/faults/footer_length_slip.patch) enters the footer fingers of
cells/cell_quad.spice at l=2.0 instead of l=0.2. The sign-off catches it on vg_read in the read
bench. The model bench takes the cell current from a quad and the word line's load from the quads
of 16 columns, so the fault also moves the model.

`make model-fault` copies the working tree (without build/ and .git) to build/model_fault/tree,
applies the patch there, runs the model bench at tt_27C_1v80 on the clean tree and on the copy,
and prints both sets of figures side by side (MODEL_FAULT and CORNER choose another patch or
corner). The figures below come from that target on the working tree of 2026-12-25
(uncommitted changes on commit 5e08ac4), with the earlier cell's low-Vt inner pull-downs; it has not
been run on the present cell. The model's figures come from its block runs with the
extracted slice, where the patch reaches the schematic quads that the cell, periphery and column
runs add to the slice. The transistor figures come from the read deck on the extracted slice, whose
word 15 sits in a patched quad.

| Figure | Clean | Footer slip |
|---|---|---|
| i_cell | 123.5 uA | 73.0 uA |
| t_wordline | 0.082 ns | 0.190 ns |
| t_split | 0.396 ns | 0.288 ns |
| e_row | 0.620 pJ | 1.647 pJ |
| model split at SAE | 1101 mV | 473 mV |
| model read margin | 1052 mV | 425 mV |
| model read energy | 11.06 pJ | 12.06 pJ |
| model access | 2.345 ns | 2.353 ns |
| transistor split at SAE | 909 mV | 272 mV |
| transistor access | 2.362 ns | 2.377 ns |

The model's access hardly moves, because the slower word line and the earlier SAE nearly cancel.
The footer slip keeps a read margin of 425 mV in the model, so the margin does not catch it. The
transistors' split falls further, to 272 mV, and still clears the 100 mV of the split_at_sae row.
