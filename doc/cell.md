# Bit cell and word footer

The bit cell is a Quatro-10T cell with four storage nodes. A and B are reached from BL and BLB through the access devices N5 and N6, and C and D form the internal pair. A stored 1 is A = C = 1 and B = D = 0. All four pull-downs return to the word's virtual ground VG, which a footer gated by the word line pulls to VSS only while the word is accessed. Each word's footer is split into 16 fingers, one in each column, and cell_quad holds one finger of each of its four words together with a small standby clamp.

Every figure below comes from the schematic.

## Sizes

| Device | Drain, gate, source | W/L (um) | Note |
|---|---|---|---|
| P1, P2 | A, D, VDD and B, C, VDD | 0.42/0.25 | l=0.15 leaks 7.8 nA at ff_105C_1v98, l=0.25 leaks 0.14 nA |
| N1, N2 | A, B, VG and B, A, VG | 3.2/0.15 | cell ratio 1.6 |
| P3, P4 | C, D, VDD and D, C, VDD | 0.42/0.7 | weak, so that N3 can pull C down in a write |
| N3, N4 | C, B, VG and D, A, VG | 6.0/0.15 | sized against B at its passed-1 level |
| N5, N6 | A, WL, BL and B, WL, BLB | 2.0/0.15 | sized for the write at fs_n40C_1v62 |
| footer finger | VGk, WLk, VSS | 8.0/0.16 | one per word in each column |
| standby clamp | VGk, VGk, VSS | 4.0/0.15 | diode, one per word in each column |

The ratios, as W/L, are:

| Ratio | Value | Start point |
|---|---|---|
| cell ratio N1/N5 | 1.6 | 1.5 to 1.7 |
| pull-up ratio P1/N5 | 0.13 | 1 |
| second pull-up ratio P4/N4 | 0.015 | below 0.75 |

We started from Table 1 of "Reducing Static Leakage in Soft Error Tolerant SRAM Cell" (Section III). The cell ratio is kept. The pull-up ratio is not, because the access devices had to be widened for the write while P1 and P2 stay narrow and slightly long for leakage.

## Write

Writing 0 over a stored 1 pulls A down through N5 at once. B can only rise through N6, and it stalls near 0.8 V at fs_n40C_1v62 (VDD less a body-affected threshold). N3, gated by B at that level, must pull C below VDD - |Vtp| against P3, which is fully on. Once C starts to fall, P2 turns on and lifts B further, N3 gets stronger and the internal pair flips. D rises last, through P4.

Four effects set the sizes:
- The long-channel threshold of pfet_01v8 is near 0.9 V at -40 C, so a long P4 does not lift D until C is low. P3 and P4 are therefore 0.42/0.7, not 1.0.
- A's fast fall kicks D about 0.25 V below VSS through N4's gate-drain capacitance, which makes P3 stronger. Wider N3 and N4 help C but add to this kick and to D's load, so the write time is lowest near 6 um (2.22 ns at 4 um, 1.99 ns at 6 um, 2.23 ns at 8 um, nominal).
- P2 is what completes the write, so P1 and P2 are kept at 0.25 um. At 0.35 um the nominal write time grows by about 0.1 ns.
- N3 pulls C into VG, so VG must stay low during the write. With a footer finger of 1.0/0.25 the worst of 30 samples took 3.48 ns, and with the final 8.0/0.16 finger it takes 2.57 ns.

The best nominal write time that we found by sizing at fs_n40C_1v62 is about 1.85 ns, against the budget of 1.5 ns. The remaining lever is a write assist on the P3/P4 source.

## Read margin

The snm testbench reads one word of 16 cells through 16 footer fingers with all bitlines clamped at VDD, breaks the loop at A and then at B, and applies Seevinck's rotation to the two curves. VG rises to 91 mV at most in that read at ff_105C_1v98, under the 100 mV budget. The weakest corner is sf_105C_1v98, at 242.7 mV (mean - 3 sigma of 30 samples), well above the specification's 100 mV. The cell therefore has room to trade read margin for write speed if an assist is added.

## Footer and clamp

The footer length comes from a sweep of one finger at ff_105C_1v98 (`make footer-sweep`, benches/dev/footer_sweep.sp). The width is the one that drops 100 mV at one cell's read current (892 uA), and the word's off current is that of 16 such fingers with 0.25 V across.

| L (um) | Ron x W (ohm um) | Ioff at VDD (pA/um) | Ioff at 0.25 V (pA/um) | W for 100 mV (um) | Word off current (nA) |
|---|---|---|---|---|---|
| 0.15 | 842 | 105 | 16.5 | 7.5 | 1.98 |
| 0.16 | 898 | 48 | 9.8 | 8.0 | 1.26 |
| 0.17 | 955 | 25 | 6.6 | 8.5 | 0.90 |
| 0.18 | 1010 | 14 | 4.9 | 9.0 | 0.71 |
| 0.20 | 1115 | 9.5 | 4.3 | 10.0 | 0.68 |
| 0.25 | 1361 | 11 | 5.8 | 12.1 | 1.12 |
| 0.30 | 1588 | 15 | 8.2 | 14.2 | 1.86 |
| 0.35 | 1819 | 18 | 10.5 | 16.2 | 2.72 |
| 0.50 | 2540 | 18 | 12.5 | 22.7 | 4.55 |

Off current does not decide the length. At 0.16 um the footers of all 16 words leak 20 nA, and even at 0.5 um they leak 73 nA, against their 0.5 uA share. We took the shortest length above the minimum (0.16 um), which also gives the smallest gate area on the word line. Note the reverse short-channel effect beyond 0.2 um, where a longer finger leaks more per micron.

The footer alone does not hold standby VG under 0.25 V (see doc/notes/vg-floats-in-standby.md). The diode clamp does, with the numbers below from an operating point of one word in standby (scratch deck, not a testbench of the configuration). The leakage testbench of the whole array, whose operating point settles VG and whose transient then holds it, gives the same levels: 112 mV at ff_105C_1v98, 117 mV at tt_27C_1v80 and 245 mV at fs_n40C_1v62 (`signoff run signoff/achquad.toml`, row vg_standby, schematic).

| Corner | VG, footer only (mV) | VG with clamp (mV) | Word leakage with clamp (nA) |
|---|---|---|---|
| ff_105C_1v98 | 732 | 112 | 9.7 |
| tt_27C_1v80 | 391 | 117 | 0.25 |
| fs_n40C_1v62 | 328 | 245 | 0.18 |

The word-line load per column (N5 and N6 gates, the footer finger and 1 fF of wire) is 15.6 fF at tt_27C_1v80 from a scratch transient, so 0.25 pF for a word line against the budget of 0.4 pF.

## Results

| Testbench | Corner | Samples | Figure | Value |
|---|---|---|---|---|
| snm | tt_27C_1v80 | 30 | read_snm_mv, mean - 3 sigma | 318.5 |
| snm | tt_27C_1v80 | 30 | vg_read_mv | 68.7 to 69.9 |
| snm | sf_105C_1v98 | 30 | read_snm_mv, mean - 3 sigma | 242.7 |
| snm | sf_105C_1v98 | 30 | vg_read_mv | 86.7 to 88.0 |
| snm | ff_105C_1v98 | 30 | read_snm_mv, mean - 3 sigma | 253.9 |
| snm | ff_105C_1v98 | 30 | vg_read_mv | 89.7 to 91.0 |
| snm | fs_n40C_1v62 | 30 | read_snm_mv, mean - 3 sigma | 361.5 |
| snm | ss_105C_1v62 | 30 | read_snm_mv, mean - 3 sigma | 300.9 |
| write_trip | tt_27C_1v80 | none | write_ns | 0.88 |
| write_trip | fs_n40C_1v62 | 30 | split_mv | 1681 to 1684 |
| write_trip | fs_n40C_1v62 | 30 | write_ns | 1.76 to 2.57 (mean 2.03) |

## Open points

- write_ns misses its 1.5 ns budget at fs_n40C_1v62 (worst sample 2.57 ns). The write itself completes in every sample, with the last node crossing at least 0.9 ns before the word line falls.
- The cell has about 22 um of NMOS width, which will not fit the 5.0 um by 3.4 um pitch assumed for the wire loads.
- One cell reads with about 0.9 mA at ff_105C_1v98 (0.73 mA at tt_27C_1v80), which sets the footer width and the bitline swing rate.
- Standby VG at fs_n40C_1v62 is 245 mV against the limit of 0.25 V.
