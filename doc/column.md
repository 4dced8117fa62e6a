# Column periphery

Each column has one precharge block, one write driver and one sense amplifier below its 16 cells, on the bitlines BL and BLB and on the inner supplies VDDC and VDDD. The column slice (cell_quad, precharge, write_driver, sense_amp) is drawn (doc/layout.md), and the column adds three more cell_quad on the same four lines, each with the wire loads of quad_wires.

Unless another source is named, the figures below come from the schematic, in the whole sign-off run `signoff run signoff/achquad.toml -j 4` made before the slice was drawn. The figures of the drawn slice are in doc/layout.md and doc/notes/drawn-slice-wire-load.md.

## Blocks

| Block | Ports | Content |
|---|---|---|
| precharge | BL BLB PRE_N VDD | two precharge PMOS 1.0/0.15 and one equaliser PMOS 0.5/0.15 |
| write_driver | BL BLB D WEP VDDC VDDD VDD VSS | data and enable inverters, two bitline drivers and the write assist |
| sense_amp | BL BLB SAE Q VDD VSS | StrongARM latch, two inverters and a NOR set-reset latch |
| column_slice | BL BLB VDDC VDDD WL0..WL3 VG0..VG3 PRE_N WEP D SAE Q VDD VSS | cell_quad, precharge, write_driver, sense_amp; its wiring comes from the extracted layout |
| column | WL0..WL15 VG0..VG15 PRE_N WEP D SAE Q VDD VSS | column_slice and three cell_quad with their quad_wires |

BL, BLB, VDDC and VDDD are ports of column_slice so that the testbenches can reach them. In column they are internal.

## Write driver

| Devices | Gate | W/L (um) |
|---|---|---|
| data inverter (DB) | D | PMOS 0.84/0.15, NMOS 0.42/0.15 |
| enable inverter (WEPB) | WEP | PMOS 0.84/0.15, NMOS 0.42/0.15 |
| BL pull-up, two PMOS in series | DB at VDD, WEPB at BL | 1.0/0.15 each |
| BL pull-down, two NMOS in series | WEP at BL, DB at VSS | 1.5/0.15 each |
| BLB pull-up, two PMOS in series | D at VDD, WEPB at BLB | 1.0/0.15 each |
| BLB pull-down, two NMOS in series | WEP at BLB, D at VSS | 1.5/0.15 each |
| VDDC pull-up, two PMOS in parallel | WEP, DB | 1.0/0.15 each |
| VDDC pull-down, two NMOS in series | WEP, DB | 1.0/0.15 each |
| VDDD pull-up, two PMOS in parallel | WEP, D | 1.0/0.15 each |
| VDDD pull-down, two NMOS in series | WEP, D | 1.0/0.15 each |

The bitline drivers are clocked inverters. While WEP is high, D = 1 drives BL to VDD and BLB to VSS, and D = 0 the reverse. While WEP is low both stacks are off. The enable devices sit next to the bitlines, so an idle driver adds one drain junction to each bitline. The two 1.5 um NMOS in series act as about 0.75 um, 1.25 times the access device, which keeps the low bitline near VSS against the cell.

The write assist gives VDDC = not (WEP and not D) and VDDD = not (WEP and D). A write of 0 pulls VDDC to VSS and a write of 1 pulls VDDD, for the whole of WEP. VDDC came down to -30.6 to -28.5 mV in write_trip at fs_n40C_1v62 (30 samples, clean-clone CI run of commit 0a29ee2). Outside writes the PMOS gated by WEP hold both inner supplies at VDD, so standby and reads see the cell as if P3 and P4 were on VDD. The effect of the assist on the cell is described in doc/cell.md.

Note that the schematic and a capacitance-only extraction give VDDC and VDDD no resistance, so both lines must be drawn in metal along the whole column (doc/design_review.rst).

## Sense amplifier

| Devices | W/L (um) | Count |
|---|---|---|
| tail NMOS (SAE) | 1.5/0.15 | 1 |
| input NMOS, per side | 1.25/0.5 | 4 fingers, in two rows D A B A B D and D B A B A D |
| latch NMOS | 3.0/0.3 | 2 |
| latch PMOS | 0.84/0.15 | 2 |
| reset PMOS on OUT1, OUT2 | 0.42/0.15 | 2 |
| reset PMOS on X1, X2 | 0.84/0.15 | 2 |
| output inverters (SET, CLR) | PMOS 0.84/0.15, NMOS 0.42/0.15 | 2 |

The output latch is a NOR set-reset latch, skewed to power up with Q high:

| Device | Role | W/L (um) |
|---|---|---|
| XPQ1, XPQ2 | Q pull-up stack, gates CLR and QB | 2.0/0.15 |
| XNQ1 | Q pull-down on CLR | 0.84/0.15 |
| XNQ2 | Q hold-low, gate on QB | 0.42/2.0 |
| XPB1 | QB pull-up on SET | 0.42/0.15 |
| XPB2 | QB pull-up, gate on Q | 0.42/0.5 |
| XNB1 | QB pull-down on SET | 0.84/0.15 |
| XNB2 | QB hold-low, gate on Q | 0.84/0.15 |

BL is on the gates of the X1 side. When BL is above BLB, OUT1 falls, SET rises and the latch sets Q = 1. While SAE is low the four internal nodes (OUT1, OUT2, X1, X2) are reset high, SET and CLR are low and Q holds. Both latch outputs see one inverter each, so the load on OUT1 and OUT2 does not depend on Q.

In the offset testbench the inputs sit about 50 mV below VDD, so the input pair runs at a high overdrive and gives little gain before the latch NMOS turn on. The latch NMOS turn on in weak inversion and carried most of the offset in the first cut (doc/notes/sa-latch-offset.md). We therefore use a long input pair and long latch NMOS. The reset devices on X1 and X2 are wider because the eight input drains load those nodes, and an incomplete reset within the 1 ns low phase of SAE left a hysteresis offset (same note, at ss_105C_1v62).

The input pair is the narrowest that keeps the offset well under 8 mV. Its channel charge is drawn from VDD on every read, and at w=2.0 it was most of the column's read energy. The sweep from w=2.0 down to w=1.25 is in doc/notes/read-energy-over-limit.md, attempt 3. On the drawn slice the latch NMOS were widened from 2.0 to 3.0 um, which took the offset sigma from 9.7 to 5.6 mV (doc/notes/packed-slice-attempts.md).

The output latch is skewed because a symmetric latch starts at its metastable point in the operating point and resolved on the first write, which moved Q. XNQ2 and XPB2 are long so that their gates hold QB toward VSS and Q toward VDD on a slow supply ramp. The cause, the fix and the checks at ten corners are in doc/notes/outputs-move-in-first-write.md.

## Offset

The sa_offset testbench drives BL and BLB of one column slice through 5 kOhm from a common mode 50 mV below VDD. It ramps BL - BLB from -100 mV to +100 mV, 2 mV per SAE cycle (2 ns), and takes the offset at the SAE edge that first sets Q. The range was widened from +-50 mV at 1 mV a cycle because the drawn slice has a systematic offset of about 35 mV.

| Figure, sa_offset at tt_27C_1v80, 30 samples | signoff/column_slice.toml | signoff/achquad.toml | Limit |
|---|---|---|---|
| offset sigma | 5.21 mV | 5.13 mV | 8 mV (stretch 5 mV) |
| mean | 3.17 mV | 3.23 mV | within 5 mV |

Both columns come from the clean-clone CI run of commit 0a29ee2, on the extracted slice. Why the
two configurations differ by 0.1 mV was not traced. The systematic offset of about 35 mV of an
earlier drawing and its cause are in doc/notes/drawn-slice-wire-load.md.

## Column in the macro

In the clean-clone CI run of commit 3d61cb9, on the extracted slice, the read testbench writes and reads word 15 of the whole macro with both data values and reads word 14, first from its standby VG (doc/timing.md). split_mv is the smallest bitline split at the 50% point of SAE over every column and the four timed reads. bl_swing_mv is the largest drop of a bitline below VDD when the word line falls. energy_column_pj is the energy of the 16 columns a read, averaged over the first read of 1 and of 0.

| Corner | split_mv | bl_swing_mv | energy_column_pj |
|---|---|---|---|
| tt_27C_1v80 | 828 | 1781 | 7.27 |
| ss_n40C_1v62 | 930 | 1625 | 5.96 |
| fs_n40C_1v62 | 741 | 1611 | 5.86 |
| sf_105C_1v98 | 910 | 1942 | 8.94 |
| ff_105C_1v98 | 823 | 1924 | 9.24 |

The split is far above the 100 mV of row split_at_sae at every corner, and every read bitline swings nearly fully. The replica, detector and SAE driver need about 0.3 to 0.6 ns after the word line, and the word line closes only after SAE. The self-timed word line therefore saves little bitline energy (doc/notes/read-energy-over-limit.md, doc/notes/packed-slice-attempts.md).

## Open points

- The 5 mV stretch offset needs more input and latch area, which costs read energy, or a trim.
- The bitlines swing fully in every read, and the margin of the read energy to its 8 pJ limit is small (doc/timing.md).
- The D hold under the data clock gate, a strike during a write, the write energy and a read right after a write are open (W2 to W5 in doc/design_review.rst).
- On the drawn slice sa_offset, read energy and write_time are missed (doc/notes/drawn-slice-wire-load.md).
