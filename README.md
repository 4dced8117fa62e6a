# achquad

achquad is a 256-bit static RAM macro (16 words of 16 bits) for SKY130 at 1.8 V that holds its
data through particle strikes. It stores the per-lane equaliser coefficients and lane maps of an
optical-link retimer, where one flipped bit drops a link. Every bit is a Quatro-10T cell, whose
four storage nodes restore a struck node through the second pair, and each word has one footer
gated by its word line that cuts standby leakage. The macro is hand-written ngspice netlists on
nfet_01v8 and pfet_01v8, with sky130_fd_sc_hd registers on every input and kit buffers on Q. One
column slice (four cells with their footers, precharge, write driver and sense amplifier) is
drawn as abutted tiles, and every bench that holds it simulates its extracted netlist, in all 16
columns of the macro.

## Block diagram

```
            CLK  CE  WE  A0..A3            D0..D15
             |    |   |    |                  |
             |  +-----------------------+     |
             |  | 22 x dfxtp_1, D on a  |<----+
             |  | clock gate (WE)       |
             |  +-----------------------+
             v     | CE_Q WE_Q   | A_Q, A_N (inv_2)      | D_Q
        +---------+              v                        v
        | control |--WLEN-->+-------------+   +---------------------------------+
        |  CLKI   |         | row_decoder |==>| 16 x column                     |
        |  PRE_N  |         | WL0..WL15   |   |   4 x cell_quad (16 Quatro-10T, |
        |  WEP    |         +-------------+   |   16 footer fingers, VG clamps) |
        |  RDEN   |--WLEN-->+-------------+   |   precharge, write_driver,      |
        |         |<--RWL---|  replica    |   |   sense_amp with output latch   |
        |         |<--SAE---| RWL, RBL,   |-->|                                 |
        +---------+         | detector    |SAE+---------------------------------+
                            +-------------+                  | QI0..QI15
                                                         buf_2 x 16
                                                             | Q0..Q15
```

| Block | File | Content |
|---|---|---|
| bitcell | cells/bitcell.spice | Quatro-10T cell |
| cell_quad | cells/cell_quad.spice | four cells of one column, one footer finger and one VG clamp for each of their words |
| quad_wires | cells/quad_wires.spice | wire loads of a quad not drawn, from the extracted cell tile |
| precharge | cells/precharge.spice | two precharge PMOS and an equaliser |
| write_driver | cells/write_driver.spice | full-swing driver of both bitlines while WEP is high, and the write assist that pulls the column's inner supply VDDC or VDDD to VSS on the side that must fall |
| sense_amp | cells/sense_amp.spice | clocked latch-type amplifier with its inputs on the gates, and an output latch |
| column_slice | cells/column_slice.spice, drawn by layout/column_slice.tcl from the tiles of layout/ | cell_quad, precharge, write driver and sense amplifier |
| column | cells/column.spice | column_slice and three more cell_quad with their quad_wires |
| row_decoder | cells/row_decoder.spice | two 2-to-4 predecoders, 16 NAND2 and 16 word-line drivers, from the gates in cells/row_decoder_*.spice that the replica and the word-line copy also use |
| replica | cells/replica.spice | replica word line, replica bitline, detector and SAE driver |
| control | cells/control.spice | clock buffer, dummy address path, WLEN, precharge and write pulse timing, word-line copy for writes |
| achquad | cells/achquad.spice | the macro, with the data registers on a clock gate opened by WE (typed out by scripts/gen_achquad.py) |

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock, every input sampled on its rising edge |
| CE | input | chip enable, high for an access |
| WE | input | write enable, high for a write |
| A0..A3 | input | word address |
| D0..D15 | input | write data |
| Q0..Q15 | output | read data, held until the next read |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Results

The column slice is drawn as abutted tiles of the column's 6.00 um pitch (doc/layout.md), and
every bench that holds it simulates the extracted slice in all 16 columns, with every kit cell,
those inside control too, from its own extracted layout. Unless a row says otherwise, the figure comes from the
clean-clone run of `bash .ci/run` on commit 3d61cb9 (2026-12-27, empty HOME), and the worst
corner is given. The cell, the array leakage and the read SNM are simulated from the schematic, as
the rows say; every macro bench holds the extracted slice. The verdict is SIGNOFF OPEN while the
items in `signoff/pending` are unmet or not built.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_typical: writes, 10 us standby, reads | 0 bit errors at tt | 0 | tt_27C_1v80 | met |
| retention | 0 bit errors | 0 | every corner | met |
| read_access, clock edge to last Q at 50%, latest of four reads on both phases of the dummy address toggle | 6 ns | 4.44 ns | ss_n40C_1v62 | met |
| read_access_stretch | 4 ns at ss | 4.44 ns | ss_n40C_1v62 | missed: every read takes longer than 4 ns, 4.08 to 4.44 ns |
| read_energy | 8 pJ at tt | 11.88 pJ | tt_27C_1v80 | missed, pending |
| seu, 12 fC on each node holding 1, hold, read and during a write | 0 flips | 0 | every corner | met |
| strike_charge, least charge a seu strike delivered, through a series source | 12 fC or more | 12.05 fC | every corner | met |
| qcrit, weakest node, both polarities, hold and read (schematic cell) | reported | 25.3 fC | ss_n40C_1v62, fs_n40C_1v62 | reported |
| read_snm, mean - 3 sigma of 30 samples (schematic cell) | 100 mV | 325 mV | fs_n40C_1v62 | met |
| sa_offset sigma, 30 samples | 8 mV (stretch 5 mV) | 5.13 mV (5.21 mV in signoff/column_slice.toml) | tt_27C_1v80 | met, stretch missed |
| standby_leakage, footered (schematic array) | 2 uA | 0.555 uA | ff_105C_1v98 | met |
| standby_leakage_unfootered | printed | 0.705 uA | ff_105C_1v98 | printed |
| slice_area | reported | 358.4 um2 (6.00 x 59.73 um) | drawn slice | reported |
| model_agreement, model access against the transistors with the extracted slice | 15% at tt | 0.84% | tt_27C_1v80 | met |
| bist_bench, March C- controller against the model: failed checks | 0 | 0 of 72 checks | one run | met |
| bist_reset, unknown outputs after reset in Icarus | 0 | 0 | one run | met |
| bist_route, route violations in the stock flow | 0 | 0 | routed | met |
| bist setup and hold slack, 5% derate | 0 ns or more | setup 6.50 and 11.34 ns, hold 0.95 and 0.23 ns | ss_100C_1v60 and ff_n40C_1v95 Liberty | met |

The slice's own rows (signoff/column_slice.toml, same run, extracted, tt_27C_1v80):

| Row | Bound | Figure | Status |
|---|---|---|---|
| sa_mean_offset, mean of 30 samples | within 5 mV | 3.17 mV | met |
| bitline_cap, bitline_bar_cap, a whole 16-cell column | 30 fF (plan's budget) | 43.1 fF, 43.0 fF | missed, pending |
| mirror_caps, largest difference within a mirror pair of the sense amplifier | 5% | 0.15% | met |

The drawn slice passes DRC and LVS, and its planted layout fault (an input finger's gate on BLB)
is caught by LVS. The planted circuit faults are a footer length slip, caught on vg_read, a
standby clamp with its gate on the word line, caught on vg_standby, and a cell pull-down pair at
the pull-up width, which read_snm does not catch (doc/notes/pull-down-fault-not-caught.md).
The two planted logic faults, a March element that skips its read and a controller that never
compares the reads of the final down r0, each make bist_bench fail (20 and 6 of its 72 checks, and
vvp exits 1). signoff's fault check counts a bench that exits non-zero as giving no value rather
than as a failed row, so both faults are listed in `signoff/pending` with a reason that starts with
'tool:', and tests/test_bist_faults.py applies each patch to a copy and checks the case it is
planted for. The datasheet
(doc/datasheet.md) gives the figures of this run at each corner.

![Column slice](doc/column_slice_layout.png)

The project's own rows of the macro, which hold the tests of the design review
(doc/design_review.rst), from the same run:

| Row | Bound | Figure | Where | Status |
|---|---|---|---|---|
| write_trip, D - C after a write of 0 over 1, 30 samples | 1000 mV or more | 1673 mV | fs_n40C_1v62 | met |
| write_time, all four nodes written after the word line's 50% point, 30 samples | 1.5 ns | 2.68 ns | fs_n40C_1v62 | missed, pending |
| unselected_word_line | 200 mV | 6.1 mV | ff_105C_1v98 | met |
| split_at_sae | 100 mV or more | 741 mV | fs_n40C_1v62 | met |
| q_held_in_writes | 0 bits | 0 | every corner | met |
| precharge_overlap_read, precharge_overlap_retention | 0 ns | 0 ns | every corner | met |
| idle_precharge, PRE_N in clocked CE-low cycles | 200 mV | 2.4 mV | fs_n40C_1v62 | met |
| vg_standby, settled | 250 mV | 248.5 mV | fs_n40C_1v62 | met |
| vg_read, VG of the word under read | 100 mV | 84.6 mV | ff_105C_1v98 | met |
| word_read_flips, one word read from settled standby VG, 30 samples | 0 bits | 0 | fs_n40C_1v62 | met |
| read_after_write, the complement read in the next cycle, struck at its word line's rise and at SAE | 0 bits | 0 | every corner | met |
| assist_recovery, VDDC back at 90% before WEP falls | 0 ns or more | -1.00 ns | fs_n40C_1v62 | missed at tt, ss and fs, pending |
| sa_mean_offset in the macro's configuration | within 5 mV | 3.23 mV | tt_27C_1v80 | met |
| macro_standby, the whole macro parked, periphery included | reported | 0.043 uA and 24.3 uA | tt_27C_1v80 and ff_105C_1v98 | reported |
| model_read_margin, split at SAE less six offset sigmas and the mean offset (model) | 0 mV or more | 928 mV | fs_n40C_1v62 | met |
| model_weak_cell_unknown, a read with too weak a cell leaves Q unknown (model) | 1 | 1 | every corner | met |

In the seu runs the words not written during a write kept C at 964 mV or more (tt_27C_1v80) and
VG at 618 mV or less (ff_105C_1v98), the assist strobe WAS was 2.95 to 4.32 ns wide, and VDDC was
back at 90% 0.59 to 0.83 ns after WAS fell, which at tt_27C_1v80, ss_n40C_1v62 and fs_n40C_1v62 is
0.36 to 1.00 ns after WEP has fallen (assist_recovery, signoff/pending). In the read the bitline of the cell holding 0 swings
1611 to 1942 mV before the word line falls, because the cell sinks about 124 uA into 43.1 fF
(doc/notes/packed-slice-attempts.md). The standby VG at fs_n40C_1v62 is 1.5 mV under its limit (248.5 mV).
The crossings outside the five corners were run on an earlier design (doc/corners.md).

## Running

The project needs the sign-off command `signoff`, installed on the design machines, together with
ngspice, Magic, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, Icarus Verilog
(iverilog, vvp) for the model and the self-test, and Yosys, OpenROAD and OpenSTA with the
OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow) for the self-test's stock flow. `signoff` is the
project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is listed in `signoff/pending`, which CI prints.

On a fresh machine two commands do all the set-up and the work:

```
make signoff        # the main job: the sign-off of every configuration in signoff/
bash .ci/run        # the tests: installs what they need, then runs `make test`
```

`make test` runs the Python tests (`python3 -m pytest -q tests`), `signoff run` on each
configuration in signoff/, and then tests/check_junctions.py over the sign-off's run folders in
build/signoff: it fails where a bench simulated a transistor without its junction areas and
perimeters, as the kit's plain cell netlists give them. While designing, `make sim BENCH=read CORNER=tt_27C_1v80` runs one bench
at one corner. `make layout` draws the column slice into build/layout/column_slice.gds (the
sign-off targets draw it first), and `$PYTHON_EXE scripts/plot_layout.py` renders
doc/column_slice_layout.png from it. `bash scripts/bist_flow.sh` runs the stock flow on the March C- controller into build/bist_flow, and
`python3 scripts/datasheet_plots.py build/signoff/achquad/spec build/dev/footer_sweep/ff_105C_1v98/run.log --run "NAME OF THE RUN"`
draws the datasheet's plots into doc/ from a sign-off run and the footer sweep, with the run's
name in their titles (it needs matplotlib, for example in a virtual environment). `make generate` types out the top level and the whole-macro benches again
(scripts/gen_achquad.py and scripts/gen_benches.py), `make vt-corners` and `make footer-sweep`
run the development decks of benches/dev outside the sign-off, and `make crossings` runs the
shortest bench of each block at the crossing corners of benches/crossings.toml (doc/corners.md).
`make timing` runs the input setup and hold and the shortest clock period and CLK high phase at
ss_n40C_1v62 and ff_105C_1v98 (benches/timing.toml, outside CI: on 27 December 2026, with fs_n40C_1v62
added, the input bench took 32 CPU-minutes for the three corners, and the clock bench 128 CPU-minutes and
50 minutes on three jobs for its 15 whole-macro runs a corner), prints
their table (doc/timing.md) and runs tests/check_junctions.py over its run folders. `make model-fault` runs the model bench at one corner on the tree
and on a copy with the planted footer slip, and prints both sets of figures (doc/model.md).

## Documents

- doc/design_review.rst: the findings of the plan's review and the test that covers each.
- doc/cell.md, doc/column.md, doc/timing.md: the design notes of the blocks.
- doc/layout.md: the drawn column slice.
- doc/datasheet.md: the macro's figures at each corner, its timing and its cautions.
- doc/model.md: the timed model, its equations and the bench that gives its parameters.
- doc/bist.md: the March C- controller, its testbench and its stock flow.
- doc/corners.md: the corners, their thresholds and the crossings.
- doc/qcrit.md: the critical-charge search.
- doc/runtime.md: the cost of the whole-macro runs.
- doc/notes/: one note for each design failure met, with its cause and fix.
