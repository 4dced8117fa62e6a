# Corners

The sign-off uses five corners of process, supply and temperature. In this kit's model cards fs is
a slow nfet with a fast pfet and sf the reverse, so the hard write (a slow NMOS passing a 1 against
a fast PMOS, cold) is fs_n40C_1v62 and the weak read is sf_105C_1v98.

| Corner | Process | VDD | Temp | Res, cap | Used for |
|---|---|---|---|---|---|
| tt_27C_1v80 | tt | 1.80 V | 27 C | typical | typical |
| ss_n40C_1v62 | ss | 1.62 V | -40 C | high | slowest read |
| fs_n40C_1v62 | fs | 1.62 V | -40 C | high | hardest write |
| sf_105C_1v98 | sf | 1.98 V | 105 C | low | weakest read margin |
| ff_105C_1v98 | ff | 1.98 V | 105 C | low | leakage, highest standby VG |

## Thresholds

Threshold of a 0.42/0.15 um nfet_01v8 and pfet_01v8 at each corner, as BSIM4's `vth` at the
operating point with 50 mV across the channel and the body at the source. Run:
`make vt-corners` (deck `benches/dev/vt_corners.sp`, transistors only, no layout), at the five
locked corners.

| Corner | nfet Vt (mV) | pfet abs(Vt) (mV) |
|---|---|---|
| tt_27C_1v80 | 775 | 715 |
| ss_n40C_1v62 | 883 | 917 |
| fs_n40C_1v62 | 940 | 683 |
| sf_105C_1v98 | 601 | 724 |
| ff_105C_1v98 | 672 | 476 |

The nfet is slowest at fs_n40C_1v62 and fastest at sf_105C_1v98, and the pfet is fastest at
ff_105C_1v98, which confirms the naming above. Note that these model thresholds sit above the
kit's constant-current e-test figures, so they are used for ranking the corners, not for margins.

## Crossings

The crossings put the shortest bench of each block at corners that the sign-off does not run. They
are run once, outside CI, by `make crossings`, which calls `signoff sim benches/crossings.toml BENCH
--corner CORNER --samples 0` for each pair and leaves each run in build/crossings/CORNER/BENCH.
benches/crossings.toml includes the sign-off configuration and adds seven corners:

- ss_105C_1v62 and fs_105C_1v62, with res and cap high, and ff_105C_1v62, with res and cap low
- tt_n40C_1v80 and tt_105C_1v80, with typical res and cap
- ss_n40C_1v62_rc_low and ff_105C_1v98_rc_high, the two outer corners with res and cap of the
  opposite extreme

Every figure below comes from that run, on the schematic, nominal (no mismatch). The run was made
on an earlier design, before the slice was drawn, the cell's inner pull-downs became standard-Vt
nfet_01v8 and the kit cells were simulated from their layouts, and `make crossings` has not been
run on the present design, so these figures describe the earlier one. `signoff sim`
judges the leakage and read rows at the corner it is given, including read_energy, whose limit the
specification sets at tt_27C_1v80 alone. `--samples 0` leaves the rows with samples out, so the
figures of snm, write_trip, sa_offset and word_read were compared with their limits by hand. The
read_snm and sa_offset rows judge mean minus 3 sigma and sigma of 30 samples, so their nominal
figures only show that the block works there. The nominal offset is resolved to 1 mV, the step of
the bench's ramp per SAE cycle. The peak VG of the read word in word_read (vg_peak_mv) has no row
and is given for reference.

| Bench | Figure | Limit | ss_105C_1v62 | fs_105C_1v62 | ff_105C_1v62 | tt_n40C_1v80 | tt_105C_1v80 | ss_n40C_1v62_rc_low | ff_105C_1v98_rc_high |
|---|---|---|---|---|---|---|---|---|---|
| snm | read_snm_mv | 100 min (3 sigma) | 386 | 397 | 338 | 424 | 380 | 413 | 355 |
| write_trip | write_ns | 1.5 max | 0.85 | 0.70 | 0.53 | 0.63 | 0.49 | 1.36 | 0.33 |
| write_trip | split_mv | 1000 min | 1660 | 1661 | 1666 | 1846 | 1844 | 1662 | 2027 |
| sa_offset | offset_mv | 8 max (sigma) | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 | 1.5 | 0.5 |
| leakage | array_ua | 2 max | 0.023 | 0.154 | 0.101 | 0.003 | 0.047 | 0.003 | 0.117 |
| leakage | vg_standby_mv | 250 max | 56.8 | 185.6 | 93.2 | 236.7 | 80.1 | 244.2 | 100.9 |
| word_read | flips | 0 max | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| word_read | vg_peak_mv | none | 93.0 | 222.2 | 134.8 | 277.8 | 120.6 | 282.7 | 144.8 |
| read | access_ns | 6 max (stretch 4) | 2.93 | 2.46 | 2.08 | 1.99 | 2.03 | 3.08 | 1.58 |
| read | split_mv | 100 min | 1206 | 1099 | 1248 | 1560 | 1336 | 1462 | 1480 |
| read | vg_read_mv | 100 max | 39.0 | 38.0 | 45.1 | 40.1 | 48.5 | 31.5 | 58.8 |
| read | energy_pj | 8 max (tt_27C_1v80) | 6.52 | 6.81 | 6.64 | 7.62 | 8.23 | 6.33 | 10.61 |

No block stops working at a crossing. Two cases miss a row, both read_energy: 8.23 pJ at
tt_105C_1v80 and 10.61 pJ at ff_105C_1v98_rc_high. The limit applies at tt_27C_1v80 alone, so
neither is a failure of the specification, but both are kept in the record, and `make crossings`
exits with an error because of them. Read energy rises with supply and temperature.

The narrowest margins are cold. The settled standby VG comes within 6 mV of its 250 mV limit at
ss_n40C_1v62_rc_low and within 14 mV at tt_n40C_1v80, and the write takes 1.36 ns at
ss_n40C_1v62_rc_low against the 1.5 ns of write_time. The slow read is cold as well (3.08 ns at
ss_n40C_1v62_rc_low against 2.93 ns at ss_105C_1v62), which supports -40 C for the locked slow
corner.

Note that the schematic contains no resistor or capacitor devices of the kit, and res and cap
change only those models. The two opposite res and cap crossings therefore repeat ss_n40C_1v62 and
ff_105C_1v98: their read and leakage figures equal, to every printed digit, those of `make signoff`
on the same schematic at the two locked corners. They have not been run on the present design,
whose macro benches hold the extracted slice.
