# achquad

achquad is a 256-bit static RAM macro (16 words of 16 bits) for SKY130 at 1.8 V that holds its
data through particle strikes. It stores the per-lane equaliser coefficients and lane maps of an
optical-link retimer, where one flipped bit drops a link. Every bit is a Quatro-10T cell, whose
four storage nodes restore a struck node through the second pair, and each word has one footer
gated by its word line that cuts standby leakage. The macro is hand-written ngspice netlists on
nfet_01v8 and pfet_01v8, with sky130_fd_sc_hd registers on every input and kit buffers on Q.

## Block diagram

```
            CLK  CE  WE  A0..A3            D0..D15
             |    |   |    |                  |
             |  +-----------------------+     |
             |  | 22 x dfxtp_1 on CLKI  |<----+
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
| cell_quad | cells/cell_quad.spice | four cells of one column, one footer finger and one VG clamp for each of their words, wire loads |
| precharge | cells/precharge.spice | two precharge PMOS and an equaliser |
| write_driver | cells/write_driver.spice | full-swing driver of both bitlines while WEP is high |
| sense_amp | cells/sense_amp.spice | clocked latch-type amplifier with its inputs on the gates, and an output latch |
| column_slice | cells/column_slice.spice | cell_quad, precharge, write driver and sense amplifier |
| column | cells/column.spice | column_slice and three more cell_quad |
| row_decoder | cells/row_decoder.spice | two 2-to-4 predecoders, 16 NAND2 and 16 word-line drivers |
| replica | cells/replica.spice | replica word line, replica bitline, detector and SAE driver |
| control | cells/control.spice | clock buffer, dummy address path, WLEN, precharge and write pulse timing |
| achquad | cells/achquad.spice | the macro (typed out by scripts/gen_achquad.py) |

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

RESULTS_TABLE

## Running

The project needs the sign-off command `signoff`, installed on the design machines, together with
ngspice, the SKY130 kit under `$PDK_ROOT` and Python 3 with NumPy and pytest. `signoff` is the
project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is listed in `signoff/pending`, which CI prints.

On a fresh machine two commands do all the set-up and the work:

```
make signoff        # the main job: the sign-off of every configuration in signoff/
bash .ci/run        # the tests: installs what they need, then runs `make test`
```

`make test` runs the Python tests (`python3 -m pytest -q tests`) and `signoff run` on each
configuration in signoff/. While designing, `make sim BENCH=read CORNER=tt_27C_1v80` runs one bench
at one corner. `make generate` types out the top level and the whole-macro benches again
(scripts/gen_achquad.py and scripts/gen_benches.py), and `make vt-corners` and `make footer-sweep`
run the development decks of benches/dev outside the sign-off.

## Documents

- doc/design_review.rst: the findings of the plan's review and the test that covers each.
- doc/cell.md, doc/column.md, doc/timing.md: the design notes of the blocks.
- doc/corners.md: the corners and their thresholds.
- doc/runtime.md: the cost of the whole-macro runs.
- doc/notes/: one note for each design failure met, with its cause and fix.
