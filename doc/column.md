# Column periphery

Each column has one precharge block, one write driver and one sense amplifier below its 16 cells. The column slice (cell_quad, precharge, write_driver, sense_amp) is the block that will be drawn, and the column adds three more cell_quad on the same bitlines.

## Blocks

| Block | Ports | Devices |
|---|---|---|
| precharge | BL BLB PRE_N VDD | two precharge PMOS w=1.0 l=0.15, one equaliser PMOS w=0.5 l=0.15 |
| write_driver | BL BLB D WEP VDD VSS | two small inverters (D, WEP), and per bitline a PMOS stack of two w=1.0 and an NMOS stack of two w=4.0, all l=0.15 |
| sense_amp | BL BLB SAE Q VDD VSS | StrongARM latch, two inverters and a NOR set-reset latch |
| column_slice | BL BLB WL0..WL3 VG0..VG3 PRE_N WEP D SAE Q VDD VSS | cell_quad, precharge, write_driver, sense_amp, 2 fF per bitline |
| column | WL0..WL15 VG0..VG15 PRE_N WEP D SAE Q VDD VSS | column_slice and three cell_quad |

The write driver is a pair of clocked inverters. D = 1 pulls BLB to VSS and holds BL at VDD while WEP is high, and both stacks are off while WEP is low. The WEP-gated devices sit next to the bitlines, so an idle driver adds one drain junction to each bitline. The NMOS stack is twice the width of the cell's w=2.0 access device in series, so it keeps the low bitline near VSS during a write.

The periphery wire load is 10 um of bitline at 0.2 fF/um, placed as 2 fF on BL and on BLB in column_slice.

## Sense amplifier

| Devices | Size | Count |
|---|---|---|
| tail NMOS | w=1.5 l=0.15 | 1 |
| input NMOS, per side | w=2.0 l=0.5 | 4 fingers |
| latch NMOS | w=2.0 l=0.3 | 2 |
| latch PMOS | w=0.84 l=0.15 | 2 |
| reset PMOS on the outputs | w=0.42 l=0.15 | 2 |
| reset PMOS on X1, X2 | w=0.84 l=0.15 | 2 |
| output inverters | PMOS 0.84, NMOS 0.42 | 2 |
| NOR latch | PMOS w=1.0 in series, NMOS w=0.42 | 2 gates |

BL is on the gates of the X1 side. When BL is above BLB, OUT1 falls, SET rises and the NOR latch sets Q = 1. While SAE is low all four internal nodes are reset high, SET and CLR are low and Q holds. Both latch outputs see one inverter each, so the load on OUT1 and OUT2 does not depend on Q.

The inputs sit within about 100 mV of VDD, so the input pair runs at a high overdrive and gives little gain before the latch NMOS turn on. A 20 mV shift of one latch NMOS threshold moves the offset by about 11 mV, twice the effect of the same shift on one input finger. We therefore use a wide, long input pair for a low overdrive and long latch NMOS. The reset devices on X1 and X2 are wider because the eight input drains load those nodes. With w=0.42 they did not clear within a 1 ns reset phase at ss_105C_1v62 and left about 8 mV of hysteresis.

The SAE load is about 5.0 fF per sense amplifier at tt_27C_1v80, or about 80 fF for 16 columns before wire. It was taken from the charge drawn over the SAE edge in a scratch deck of one sense_amp (schematic).

## Results

All figures are from schematics.

| Run | Corner | Figure |
|---|---|---|
| sa_offset, 30 samples | tt_27C_1v80 | offset sigma 6.20 mV (mean 0.68 mV, range -13.25 to 10.75 mV) |
| sa_offset, no mismatch | ss_105C_1v62 | offset 0.75 mV |
| sa_offset, no mismatch | ff_105C_1v98 | offset -0.25 mV |

The offset meets the 8 mV row, and six sigma is 37 mV, under half of the 100 mV split budget. The 5 mV stretch row is missed. The sa_offset testbench drives BL and BLB through 5 kOhm from a common mode 50 mV below VDD, ramps BL - BLB from -50 mV to +50 mV at 0.5 mV per 2 ns SAE cycle, and takes the offset at the SAE edge that first sets Q.

A scratch deck of one column (not a testbench of the configuration) writes a 1 over a stored 0 in word 0 through the write driver, reads it, writes a 0 and reads it. The word line is a 2 ns pulse from a sky130_fd_sc_hd__buf_2, SAE rises about 0.57 ns after the word line's 50% point, and Q drives a sky130_fd_sc_hd__buf_2.

| Corner | Split at SAE, read 1 / read 0 | SAE to Q, Q rising / falling | Bitline restore, 0 V to 95% of VDD |
|---|---|---|---|
| tt_27C_1v80 | 1.82 V / 1.81 V | 0.28 ns / 0.22 ns | 0.61 ns |
| ss_105C_1v62 | 1.63 V / 1.62 V | 0.43 ns / 0.34 ns | 0.83 ns |
| fs_n40C_1v62 | 1.64 V / 1.63 V | 0.34 ns / 0.27 ns | 0.71 ns |
| ff_105C_1v98 | 2.00 V / 1.99 V | 0.22 ns / 0.18 ns | 0.46 ns |

Both values are written and read back at every corner in the table. The deck carries one column's share of the word-line load, so the bitline falls far past the 100 mV budget by the time SAE fires.

## Open points

- SAE to Q at ss_105C_1v62 is 0.43 ns for a rising Q, just above the 0.4 ns budget. The StrongARM decision is the slow part (doubling the output latch gates gained nothing), and a stronger tail than w=1.5 costs offset.
- SAE pulls each bitline down by about 230 mV through the input gates (kickback, mostly common mode), and PRE_N rising lifts both bitlines about 60 mV above VDD. Neither upset a read here.
- VG of the selected word undershoots to about -0.1 V when its word line falls.
- The 5 mV stretch offset needs more input and latch area than the column pitch comfortably holds, or a trim.
