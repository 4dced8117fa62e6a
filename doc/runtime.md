# Run time of the whole-macro benches

The whole-macro benches (retention, read, seu) simulate about 5,000 transistors of the schematic.
In standby CLK is parked low with CE low, so a parked stretch costs a few time points and the run
time is set by the clocked cycles. Reading the netlist, expanding the kit's models and the operating
point take about 30 s of a retention run (28 s for a run cut short after its operating point, from
the retention deck at tt_27C_1v80). The transient costs about 0.15 s a time point.

## Retention, seu and qcrit

Each run is `signoff sim signoff/achquad.toml BENCH --corner CORNER` on the schematic, timed with
`/usr/bin/time -v` (user plus system time, one ngspice thread, KLU). Before and after were run
within the same hour on the 8-core machine, which other jobs kept at a load of 7 to 12, so the CPU
times carry some 10% of noise. Time points and qcrit runs do not.

| Bench | Corner | CPU before | CPU after | Time points or runs, before | After |
|---|---|---|---|---|---|
| retention | tt_27C_1v80 | 555 s | 480 s | 3,169 | 2,911 |
| retention | ss_n40C_1v62 | 609 s | 576 s | 3,077 | 2,835 |
| seu | tt_27C_1v80 | 680 s | 284 s | 1,517 | 1,487 |
| seu | ss_n40C_1v62 | 281 s | 229 s | 1,493 | 1,463 |
| qcrit | tt_27C_1v80 | 230 s | 169 s | 54 runs | 40 runs |
| qcrit | ss_n40C_1v62 | 151 s | 131 s | 38 runs | 31 runs |

The three changes:
- Retention and seu move their inputs with the falling clock edge instead of 4 ns before the
  rising edge. Each PWL corner is a breakpoint, after which ngspice drops to first order and cuts
  the step to a tenth, so a cycle now has two clusters of small steps instead of three. This gave
  8% fewer time points in retention and 2% in seu.
- Seu solved its operating point with the fixed ladder of ten gmin steps (`noopiter
  gminsteps=10`), which took 231 iterations at tt_27C_1v80 where dynamic gmin stepping took 739.
  After N3 and N4 became low-Vt the ladder and source stepping both failed at fs_n40C_1v62, and
  ngspice fell back to a transient operating point (whole sign-off run below), so the ladder was
  dropped again.
- Qcrit strikes a read case with 0 stored at the two ends of its mirror's bracket first (see
  doc/qcrit.md). Two runs then replace nine for each mirrored case that upsets.

Every figure that the rows judge came out the same, and the printed figures stayed close:

| Figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| retention bit_errors, q_write_changes | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| retention vg_standby_mv | 211.68 | 211.69 | -35.33 | -31.93 |
| retention idle_pre_n_mv | 0.30 | 0.39 | 0.48 | 0.25 |
| retention unselected_wl_mv | 5.248 | 5.256 | 2.994 | 3.222 |
| retention wl_precharge_overlap_ns | 0 | 0 | 0 | 0 |
| seu flips | 0 | 0 | 0 | 0 |
| seu vg_hold0_mv, vg_drift0_mv | 115.91, 0.00 | 113.91, -1.74 | 244.16, -0.02 | 244.17, -0.01 |
| seu strike_wl4_ns, strike_wl8_ns | 0.030, 0.342 | 0.030, 0.342 | 0.006, 0.533 | 0.006, 0.533 |
| seu lowest struck node, read strikes (mV) | 528 | 528 | -141 | -142 |
| qcrit weakest_fc, every case | 36.34 | 36.34 | 23.47 | 23.47 |

Retention's vg_standby_mv moved by 3.4 mV at ss_n40C_1v62. There VG is still far below its
settled level (244 mV in seu and qcrit) when the 10 us of standby end, so the figure follows the
timing of the last edges before the park. The other figure that moved is the hold VG in seu at
tt_27C_1v80. The ladder ends about 0.3 mV below
the dynamic solution, and VG then falls a further 1.7 mV before the hold strike at 0.5 ns, so the
hold strikes see 113.9 mV instead of 115.9 mV. At ss_n40C_1v62 the two solutions agree.

Two levers were tried and dropped:
- Seu without its 50 ps step cap fell to 573 time points at tt_27C_1v80, but its read strikes
  start at a stop and get no forced time points, and the error control stepped over them. The
  struck nodes fell only to 1534 mV and 1396 mV instead of 1150 mV and 528 mV.
- Retention with `method=gear` had used 575 s of CPU at tt_27C_1v80 before it was stopped, more
  than the whole trapezoidal run.

## Memory

A whole-macro run holds 4.0 GB (maximum resident size of a 12 ns read run at tt_27C_1v80, with
either solver). Every instance of the kit's transistor subcircuits carries its own copy of the
binned model cards, so memory grows with the transistor count and not with the run length. The
first full sign-off at seven jobs ran out of the 24 GB and the kernel ended the whole-macro runs
(doc/notes/signoff-out-of-memory.md). The Makefile therefore gives `signoff run` one job for each
6 GB of memory, at most one a core, which is four jobs on these machines.

## Whole sign-off

Clean-clone runs of `bash .ci/run` on the first cut (empty HOME, four jobs, 8 cores, 24 GB) took
about 185 min of CPU time. With the changes above, the new benches qcrit (both polarities) and
word_read, and the new cell, one run of `signoff run signoff/achquad.toml -j 4` on the design
machine took 51 min 47 s of wall time and 206 min of CPU time (`/usr/bin/time`, user plus system).
Its minutes by bench, summed over corners and samples from the run folders' start and end times
(the machine ran four or more jobs at once, so these are wall minutes of single-thread runs):

| Bench | Runs | Minutes |
|---|---|---|
| seu | 5 | 49.8 |
| retention | 5 | 49.2 |
| snm | 150 | 28.8 |
| sa_offset | 30 | 22.6 |
| word_read | 30 | 15.1 |
| qcrit | 5 | 14.9 |
| read | 5 | 14.8 |
| leakage | 5 | 6.8 |
| write_trip | 30 | 3.0 |

Three benches were cut after that run:
- seu ends after its two read cycles and counts a flip from the struck words' storage nodes 7.5 ns
  or more after the last strike, instead of reading the four struck words back through the
  macro. The run is 26 ns instead of 66 ns (about 605 time points). With the default operating
  point it took 197, 354, 213, 276 and 233 s of CPU at tt_27C_1v80, ss_n40C_1v62, fs_n40C_1v62,
  sf_105C_1v98 and ff_105C_1v98 (`signoff sim signoff/achquad.toml seu --corner C`), with 0 flips
  at each, against 3.7 to 21.4 min a corner before.
- sa_offset ramps at 1 mV a SAE cycle over 100 cycles instead of 0.5 mV over 200, which halves
  each run. Over 30 samples at tt_27C_1v80 it gave a sigma of 5.93 mV against 6.06 mV with the
  finer ramp.
- word_read reads one word of 16 column slices, with the other 12 cells of each column as their
  off access devices and wire, instead of 16 whole columns. It holds 1.6 GB instead of 3 GB and
  takes about 27 s of CPU a sample (30 samples at fs_n40C_1v62, 810 s in all).

Relaxing retention's time-step control (`trtol=14`) cut its time points by 28% at tt_27C_1v80 but
its CPU time by only 14%, and moved idle_pre_n_mv from 0.40 mV to 1.80 mV, so it was not kept.

The clean-clone run of `bash .ci/run` on commit 7c3dce4 (empty HOME, four jobs, 8 cores, 24 GB),
with these cuts in, ended SIGNOFF OPEN after 37 min 33 s of wall time and 149.5 min of CPU time
(`/usr/bin/time -v`, user plus system). Its minutes by bench, from its run folders as above (four
jobs on eight cores, so wall minutes are close to CPU minutes):

| Bench | Runs | Minutes |
|---|---|---|
| retention | 5 | 43.9 |
| snm | 150 | 27.1 |
| seu | 5 | 18.0 |
| word_read | 30 | 14.7 |
| read | 5 | 14.4 |
| qcrit | 5 | 11.3 |
| sa_offset | 30 | 9.8 |
| leakage | 5 | 6.4 |
| write_trip | 30 | 3.1 |

That is at the 150 CPU-minute budget with nothing to spare, and the drawn slice's configuration
(its sa_offset samples, DRC, LVS and extraction) is still to be added, so the budget is not met
yet. On a machine with two cores the same work would take about 75 minutes. Retention is now
the largest cost, and its 36 clocked cycles of the whole macro are what the specification's
row asks for.

A second clean-clone run on commit 02359df, whose changes since 7c3dce4 are documents and one
netlist comment, took 43 min 43 s and 174.2 min of CPU time, with retention at 53.1, seu at 27.7
and snm at 29.8 minutes and the other benches within 1.6 minutes of the table above. The same
benches on the same machine thus vary by about 15% in CPU time from run to run, and the budget of
150 CPU-minutes is missed in one of the two runs even before the slice's configuration is added.

## Read SNM sweeps

The snm bench was the third largest cost, at 27 to 30 minutes for 150 short runs. We profiled one
sample at tt_27C_1v80 (the run.sp of `signoff sim signoff/achquad.toml snm --corner tt_27C_1v80
--samples 3`, rerun with `ngspice -b` under signoff's start-up file and `rusage`, schematic):

| Step | Cost |
|---|---|
| Reading and expanding the netlist | 0.9 s |
| Operating point | 12 iterations |
| Two dc sweeps of 361 points | 12,665 iterations, 8.3 s |

That is about 17 Newton iterations for every point, and a 10 mV or 20 mV step costs the same per
point. The cause is the HSPICE compatibility mode (`ngbehavior=hsa`) that signoff sets for the kit.
In that mode ngspice solves each point of a dc sweep as a new operating point instead of starting
from the last solution. A resistor and diode swept in 1 mV steps took 8.4 iterations a point with
the mode and 2.0 without it. The cost of a run therefore goes with the number of points.

Each curve is now swept at 20 mV over the whole range, then at 5 mV over 300 mV around its trip,
which the deck finds from the coarse sweep. That gives 152 points a curve instead of 361. Because
every point is solved from scratch, the points shared with the old 5 mV sweep come out the same
(one point of sample 1 differed by 0.75 mV). The fine points are appended to the same file, and
seevinck.py sorts them in.

We chose the step by thinning the curves of the 150 runs of the last whole sign-off offline. A
uniform 10 mV step moved one sample's margin by up to 3.2 mV at ss_n40C_1v62 and fs_n40C_1v62,
where the trip is steep, and a uniform 20 mV step by up to 8.9 mV. A 20 mV step with 5 mV within
150 mV of the trip moved no sample by more than 0.37 mV at any corner.

Before and after, on the schematic (mismatch seeds are the same in both):

| Run | Before | After |
|---|---|---|
| ngspice CPU time of one run, tt_27C_1v80 sample 1, both decks back to back at a load of 2 | 12.5 s | 5.5 s |
| read_snm_mv at tt_27C_1v80, 3sigma of 3 samples (`--samples 3`) | 362.08 | 362.00 |
| read_snm_mv at sf_105C_1v98, 3sigma of 30 samples (`--samples 30`) | 288.90 | 288.81 |
| Largest change of one sample's read_snm_mv, both runs | | 0.37 mV |
| vg_read_mv at sf_105C_1v98, sample 1 | 66.64 | 66.64 |

sf_105C_1v98 is the corner where read_snm is lowest. The 30 runs there took 384 s of CPU with the
old deck (ngspice and seevinck.py, two at a time) and 190 s with the new one (`/usr/bin/time -v`
on the whole `signoff sim ... -j 2`, signoff's own work included). Scaled to 150 runs, the bench
should fall from 27 to 30 minutes to about 13 to 15, which saves about 14 CPU-minutes. This has not
been measured in a clean-clone run yet, and it is short of the 25 CPU-minutes that the budget needs.

Three levers were tried on word_read at fs_n40C_1v62 (one sample, `ngspice -b` on its run.sp,
schematic slice), where a run takes 28.6 s: 6 s to read the netlist, about 10 s for the operating
point and 11.8 s for 583 time points. None was kept:
- `.option bypass=1` took 1,718 transient iterations instead of 1,470 and no less time.
- Nodesets for the low storage nodes and the four VG nodes did not save the operating point, which
  still fell back to dynamic gmin stepping after plain Newton failed.
- A 20 ps step cap instead of 10 ps halved the time points (307) but saved only 3.5 s, and moved
  vg_peak_mv from 288.8 mV to 283.2 mV.

## With the drawn slice

The clean-clone run of `bash .ci/run` on commit 44d0580 (empty HOME, four jobs, 8 cores, 24 GB)
holds the drawn slice's configuration, the extracted slice in every macro bench and the cheaper
snm sweeps above. It ended SIGNOFF OPEN for both configurations after 43 min 44 s of wall time and
172.6 min of CPU time (`/usr/bin/time -v`, user plus system). A run of `signoff run
signoff/achquad.toml -j 4` alone on the same tree, with WLEN at 36 fF, took 36 min 37 s and 145.8
CPU-minutes, and `signoff run signoff/column_slice.toml -j 2` (30 sa_offset samples, DRC, LVS,
extraction and the layout fault) 14.5 CPU-minutes. The budget of 150 CPU-minutes is missed at the
third attempt. The extracted slices add wiring capacitors to every column, and the whole-macro
benches remain the largest cost.


## With the model, the self-test and the circuit faults

The clean-clone run of `bash .ci/run` on commit d0ba155 (empty HOME, four jobs, 8 cores, 24 GB)
adds the model bench, the self-test's three command benches and the two circuit faults and one
logic fault. It ended SIGNOFF OPEN for both configurations after 50 min 5 s of wall time and 171.4
min of CPU time (`/usr/bin/time -v`, 9998.6 s user and 282.8 s system). Its minutes by bench, from
the run folders' file times (wall minutes of single-thread runs, four at a time):

| Configuration | Bench | Runs | Minutes |
|---|---|---|---|
| achquad | retention | 5 | 44.3 |
| achquad | read | 5 | 14.6 |
| achquad | word_read | 30 | 13.9 |
| achquad | seu | 5 | 13.1 |
| column_slice | sa_offset | 30 | 12.8 |
| achquad | snm | 150 | 12.4 |
| achquad | sa_offset | 30 | 10.7 |
| achquad | qcrit | 5 | 8.6 |
| achquad | leakage | 5 | 4.1 |
| achquad | write_trip | 30 | 3.4 |
| achquad | model | 1 | 2.9 |
| achquad | bist_flow | 1 | 1.3 |
| achquad | bist_bench, bist_reset | 2 | under 0.1 |

The faults of achquad took 836 s of wall time at four jobs. The footer fault reruns the read bench
at five corners and the pull-down fault the snm bench's 150 runs, so each costs about as much as
its bench above. The total stayed near the 172.6 CPU-minutes of commit 44d0580 because the same
benches came out cheaper in this run. Read from that run's folders in the same way, retention
took 57.0 minutes, seu 23.1, read 16.3, word_read 16.1 and snm 15.3, against 44.3, 13.1, 14.6,
13.9 and 12.4 here, with the same netlists, and decks that differ only in measures and the
retention macro's own supply source. That is the run-to-run spread seen before, and it is as
large as the new benches and faults. The budget of 150 CPU-minutes is still missed.

A second clean-clone run on commit 1d63f4a, whose retention deck is again that of 44d0580 and
whose other changes are documents, took 51 min 59 s and 178.4 CPU-minutes (10425.6 s user and
280.3 s system), with seu at 20.1 minutes against 13.1 above. Every row's figure came out the same,
apart from three retention figures in their sixth digit.

## With the packed slice

The clean-clone run of `bash .ci/run` on commit 376d8cc (empty HOME, four jobs, 8 cores, 24 GB)
holds the slice drawn as abutted tiles, the seu bench with its strikes during a write and its
read after the write, the bitline and mirror-capacitance benches of the slice, and a third
circuit fault. It ended SIGNOFF OPEN for both configurations after 1 h 9 min 25 s of wall time
and 257.1 min of CPU time (`/usr/bin/time -v`, 15091.2 s user and 336.9 s system). Its minutes by bench, from
the run folders' file times (wall minutes of single-thread runs, four at a time):

| Configuration | Bench | Runs | Minutes |
|---|---|---|---|
| achquad | retention | 5 | 53.8 |
| achquad | seu | 5 | 53.8 |
| achquad | word_read | 30 | 17.8 |
| achquad | read | 5 | 17.5 |
| achquad | snm | 150 | 13.6 |
| achquad | sa_offset | 30 | 10.8 |
| achquad | leakage | 5 | 8.6 |
| achquad | qcrit | 5 | 8.3 |
| achquad | write_trip | 30 | 4.2 |
| achquad | model | 1 | 3.4 |
| achquad | bist_flow | 1 | 1.5 |
| achquad | bist_bench, bist_reset | 2 | under 0.1 |
| column_slice | sa_offset | 30 | 14.8 |
| column_slice | bitline_cap, mirror_caps | 2 | 0.1 |

The faults of achquad took 995 s of wall time at four jobs: the footer fault reruns read at
five corners, the clamp fault leakage at five, and the pull-down fault the snm bench's 150 runs.

The seu bench grew from 13 to 23 minutes to 54. It now runs in two passes: the first runs the
write cycle to the fall of WAS to find the time of the strikes during the write, and the second
runs the whole bench again from the start with those strikes in place, with the write and the
read after it as two more cycles. The budget of 150 CPU-minutes
is missed by more than before, and ci_time stays listed.

## With two-pass read strikes, the model at every corner and the standby bench

The clean-clone run of `bash .ci/run` on commit 9c60ba6 (empty HOME, 8 cores, 24 GB)
holds the seu bench with its read strikes placed by a first pass, the model bench at all five
corners, the standby bench at two, the offset bench with its longer reset, and two logic faults.
It ended SIGNOFF OPEN for both configurations after 1 h 13 min 43 s of wall time and 278.3 min of CPU time
(`/usr/bin/time -v`, 16351.1 s user and 349.8 s system). Its minutes by bench, from the run folders'
file times (wall minutes of single-thread runs, several at a time):

| Configuration | Bench | Runs | Minutes |
|---|---|---|---|
| achquad | seu | 5 | 62.0 |
| achquad | retention | 5 | 50.0 |
| achquad | word_read | 30 | 16.8 |
| achquad | model | 5 | 15.4 |
| achquad | read | 5 | 14.9 |
| achquad | snm | 150 | 13.0 |
| achquad | sa_offset | 30 | 9.1 |
| achquad | leakage | 5 | 9.0 |
| achquad | standby | 2 | 8.8 |
| achquad | qcrit | 5 | 7.8 |
| achquad | write_trip | 30 | 3.4 |
| achquad | bist_flow | 1 | 1.2 |
| achquad | bist_bench, bist_reset | 2 | under 0.1 |
| column_slice | sa_offset | 30 | 10.8 |
| column_slice | bitline_cap, mirror_caps | 2 | 0.1 |

The faults of achquad took 1002 s of wall time. The two logic faults end at once, because
signoff counts their bench's exit as no value (signoff/pending).

The seu bench's first pass now runs to SAE of the read, about 27.5 ns, and its second pass 36 ns,
against 10 ns and 46 ns before (doc/notes/read-strikes-short-of-charge.md). The model bench runs at
every corner for its margin row and costs about 15 minutes, and the
standby bench about 9. The budget of 150 CPU-minutes is missed by more than before, and ci_time stays listed.

## With the new cell, both phases of the read and the kit cells' layouts

The commits named from here on, 4738fd0, 68a64f5, e21a955, 8d6b1d6, 28de63f, b76b199, b70b2b3 and
5ef336f, are not in the history: the project's CI runs of the last of them did not end within
7200 s, so their changes were committed again, as one, in 0a29ee2, with the run-time changes at the
end of this file. The figures given for their runs were read off those runs' folders on this machine.

The clean-clone run of `bash .ci/run` on commit 4738fd0 (empty HOME, four jobs, 8 cores, 24 GB)
holds the cell with standard-Vt inner pull-downs, the read bench's ten cycles (reads on both phases
of the dummy address toggle) and the kit cells simulated from their extracted layouts. Its spec
stage alone took 4346 s of wall time, and the project's CI run of commit 68a64f5, which adds to it
a qcrit timing fix and a generator clean-up, did not finish within its 7200 s. The clean-clone run
was stopped in its faults stage. Its minutes by bench, from the run folders' file times as above:

| Bench | Runs | Minutes |
|---|---|---|
| seu | 5 | 83.7 |
| retention | 5 | 55.2 |
| read | 5 | 27.7 |
| model | 5 | 27.3 |
| word_read | 30 | 20.5 |
| snm | 150 | 17.7 |
| sa_offset | 30 | 11.8 |
| standby | 2 | 11.8 |
| leakage | 5 | 9.1 |
| qcrit | 5 | 8.3 |
| write_trip | 30 | 4.2 |

Its faults run read (five corners), leakage (five) and snm (150 runs) again, three at a time.

Each seu run spends most of its time in its two operating points, not in its transients. The
operating point with every word set by `.ic` took 693 s of CPU at ss_n40C_1v62 on its own (the
seu deck's circuit with a 20 ps transient, two other whole-macro runs beside it), and at
fs_n40C_1v62 the first pass's operating point took about 11 minutes and its transient to SAE about
one (log times of `signoff sim signoff/achquad.toml seu --corner fs_n40C_1v62`, three seu runs at
once). An operating point that ignores the `.ic` lines (ngspice's `op`) took 30 s, but it leaves
the cells where Newton lands. `.nodeset` in place of `.ic` ended in 5 min with VG at 657 mV and
both sides of a cell at 1.44 V, and the fixed ladder of ten gmin steps had not ended after 7
minutes, so the operating point was left as it is.

Four changes followed:
- Device bypass (`.option bypass=1`): ngspice skips a transistor whose terminal voltages moved less
  than the tolerances since its last evaluation. On the read deck at tt_27C_1v80 (ngspice alone on
  the CI run's run.sp, three to five whole-macro runs at once) it took 266.5 s of user time
  against 353.5 s, with every printed figure within 0.06% (access 2.6110 against 2.6112 ns, split 811.8 against 812.3 mV, read
  energy 11.586 against 11.590 pJ). Retention at tt_27C_1v80 took 549 s against 646 s in the CI
  run, with the same time points (3105 against 3107) and vg_standby_mv 252.17 against 252.01; leakage
  64 s against 132 s, with the array current 4.541 against 4.534 nA. The read and retention
  decks carry it, and so does the whole macro of `make timing`. The leakage deck carried it in the
  CI run of 8d6b1d6 below and no longer does: there its own runs took 13.4 minutes against 9.1
  without it, and the clamp fault's runs of it 3.4 to 17.7 minutes each against 3 to 8 minutes at
  three corners in the run of 4738fd0. The seu and standby decks
  do not: their operating points with `.ic` slowed (seu at tt_27C_1v80 had not left its operating
  point after 18 minutes, and standby at ff_105C_1v98 took 275 s against 232 s). The small decks
  gained nothing (snm, sa_offset, word_read, write_trip, three samples each) and moved by up to
  1.1 mV (one snm sample), so they do not carry it.
- seu strikes the read right after the write (the complement's read of the row read_after_write)
  at its word line's rise and at SAE, instead of a third cycle, so both passes run two cycles
  (26 ns) instead of three (36 ns). At fs_n40C_1v62 every figure but the struck read's came out the
  same, with 0 flips, 0 bits wrong in the struck read, 12.056 fC or more in every strike, and 710
  time points against 925.
- seu sets the drawn slice's four words by `.ic` too, so every word starts from its pattern. The
  operating point of the seu deck with a 20 ps transient took 504 s of CPU at tt_27C_1v80 with
  every word set, against more than 11 minutes (stopped before it ended) with words 4 to 15 set,
  and 557 s at ss_n40C_1v62 against the 693 s above (three runs at once in each case).

- `make signoff` runs the column slice's configuration (30 offset samples, DRC, LVS, extraction,
  the bitline benches and the layout fault) on one job beside the macro's, instead of after it, and
  prints its output when it ends. Its runs are small, so memory still allows the macro's four jobs.

The 50 ps step cap of the read deck stays: on the same run.sp it moved access by +3.0% at 100 ps
(2.6905 ns) and by -0.7% at 25 ps (2.5938 ns), against 2.6112 ns at 50 ps.

The clean-clone run of `bash .ci/run` on commit 8d6b1d6 (empty HOME, four jobs, 8 cores, 24 GB),
with these changes, exited 0 after 2 h 4 min 21 s of wall time and 452.6 CPU-minutes
(`/usr/bin/time -v`, 26717.6 s user and 438.1 s system), with both configurations SIGNOFF OPEN:
over the CI limit of 7200 s. Its spec stage took 5100 s, against 4346 s for commit 4738fd0, and its faults stage 2354 s. Its minutes by bench,
from the run folders' file times as above:

| Configuration | Bench | Runs | Minutes |
|---|---|---|---|
| achquad | seu | 5 | 117.8 |
| achquad | retention | 5 | 52.0 |
| achquad | read | 5 | 28.3 |
| achquad | model | 5 | 27.2 |
| achquad | word_read | 30 | 24.4 |
| achquad | snm | 150 | 18.9 |
| achquad | standby | 2 | 17.7 |
| achquad | leakage | 5 | 13.4 |
| achquad | sa_offset | 30 | 13.1 |
| achquad | qcrit | 5 | 10.4 |
| achquad | write_trip | 30 | 4.9 |
| achquad | bist_flow | 1 | 1.7 |
| column_slice | sa_offset | 30 | 29.0 |

The machine was slower than in the run of 4738fd0, and its load weighed more: the macro's 30
offset samples took 26.2 s each against 23.7 s, and the slice's, on one job beside the macro's four,
58 s each against about 22 s alone. In these file times the device bypass does not show (read 28.3
minutes against 27.7, leakage 13.4 against 9.1), and each seu run took 26 to 27 minutes at four
corners (11 at ff_105C_1v98) against 12 to 23 before, though on the design machine alone its
changes shortened the operating point. A whole-macro run's speed thus depends more on what runs
beside it than on these changes, and the run took longer than that of 4738fd0 as a whole. The
budget of 150 CPU-minutes is missed, and so is the CI limit of 7200 s on this machine.

## Cells held at the operating point instead of set by .ic

The project's CI runs of commits 68a64f5 and e21a955 did not end within CI's 7200 s, and the
clean-clone run of 8d6b1d6 above took 2 h 4 min. Its seu runs spent most of their 26 to 27 minutes a
corner in their two operating points, its standby runs took 5 and 12 minutes, and the clamp fault's
leakage runs up to 17 minutes (fs_n40C_1v62), against 1 to 3 for the same deck without the fault.

The cost is in ngspice's `.ic`. Without `uic`, it forces each node that it names at every load of the
matrix in the operating point, and the cost of that grows with the number of nodes set times the
size of the circuit. The seu deck's run.sp of that CI run at tt_27C_1v80, cut to a 20 ps transient
and run with `ngspice -b` beside two other such runs (`/usr/bin/time -v`, ngspice's `rusage`):

| State of the cells | User time | Iterations | Matrix load time |
|---|---|---|---|
| `.ic` on the high nodes (the bench as it was) | 781 s | 313 | 754.5 s |
| `.ic` on all four nodes of every cell and on each VG at 250 mV | 649 s | 193 | 623.7 s |
| nothing set (cells where Newton lands) | 39 s | 370 | 11.4 s |
| a hold source on each high node | 49 s | 320 | 12.5 s |

A hold source is a behavioural current source from the node to ground,
`I = (time <= 0) ? G * (V(node) - V(VDD)) : 0`: a conductance G to the supply in the operating
point, nothing once the transient starts. The cell holds itself there, so the source carries only
the node's leakage. With G = 1e-4 S (10 kOhm), VG came out at 127.445 mV both ways. seu, standby,
word_read and the whole-macro runs of `make timing` held their cells so (scripts/gen_benches.py,
`hold_at_op`), and the leakage deck went back to `.ic`: in the clean-clone CI run of b76b199 (below)
its VG at sf_105C_1v98 came out at 116.3 mV against 81.8 mV and was still moving by 25 mV over its
last microsecond, the off PMOS of the footered array carried 0.80 uA against 0.009 uA, and at
ff_105C_1v98 the array current was 0.565 uA against 0.555 uA.

The cause was the conductance (doc/notes/hold-sources-too-weak.md). On the leakage deck's run.sp at sf_105C_1v98, with its `.ic` lines
turned into hold sources (ngspice alone, 27 December 2026), VG stood at 845.9 mV in the operating
point at 10 kOhm, so the sources had not decided the cells' state, and fell to 354.8 mV in the first
10 ns; at 100 Ohm it stood at 81.743 mV, the `.ic` figure, from the operating point on. Every
source now holds at 100 Ohm (`HOLD_CONDUCTANCE = 1e-2`), the leakage deck among them. At the five
corners, `signoff sim signoff/achquad.toml leakage` on the working tree against the same run with
`.ic` (schematic array):

| Corner | vg_standby_mv, `.ic` | held | array_ua, `.ic` | held | unfootered_ua, `.ic` | held |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 127.445 | 127.446 | 0.00453421 | 0.00453423 | 0.00586841 | 0.00586841 |
| ss_n40C_1v62 | 244.565 | 244.566 | 0.00283315 | 0.00283315 | 0.00343567 | 0.00343567 |
| fs_n40C_1v62 | 248.532 | 248.531 | 0.00283851 | 0.00283843 | 0.0033278 | 0.00332757 |
| sf_105C_1v98 | 81.7429 | 81.7429 | 0.0879318 | 0.0879331 | 0.13297 | 0.132969 |
| ff_105C_1v98 | 176.548 | 176.548 | 0.555113 | 0.555112 | 0.705112 | 0.70511 |

vg_drift_mv was 0.0001 or less in every run. The five held runs took 1 min 10 s on four jobs.
With the clamp fault planted in a copy, the held deck's five runs took 1 min 3 s on four jobs and
gave vg_standby_mv from 267.8 (sf_105C_1v98) to 1607.5 mV (ff_105C_1v98), 309.07 mV at
fs_n40C_1v62, all over the 250 mV limit. seu at fs_n40C_1v62 with 100 Ohm gave 0 flips, 12.056 fC
or more in every strike and a hold VG of 248.53 mV, the leakage deck's figure.

Each bench held at 10 kOhm, `signoff sim signoff/achquad.toml BENCH --corner C`
on the working tree then, against the same bench and corner in the clean-clone CI run of 8d6b1d6 (wall
times; the make timing runs and one other bench ran beside them):

| Bench | Corner | Wall time, .ic | Wall time, held | Figures |
|---|---|---|---|---|
| seu | tt_27C_1v80 | 26 min | 4 min 51 s | every figure the same to four digits but vg_drift, which was under 0.0001 mV in both |
| seu | fs_n40C_1v62 | 27 min | 6 min 39 s | the same, 0 flips, 12.056 fC or more in every strike |
| seu | ss_n40C_1v62 | 27 min | 5 min 9 s | the same |
| standby | tt_27C_1v80 | 12 min | 38 s | standby_ua 0.043014 against 0.0430153 uA |
| standby | ff_105C_1v98 | 5 min | 59 s | standby_ua 24.2833 against 24.2833 uA |
| leakage, at 10 kOhm | tt_27C_1v80 | 2 min | 34 s | array 4.5339 nA, vg_standby 127.445 mV, the same; unfootered 5.54 against 5.87 nA |
| leakage with the clamp fault, at 10 kOhm | fs_n40C_1v62 | 17 min | 60 s | vg_standby 309.07 against 308.93 mV, caught |
| word_read, samples 1 to 3 | fs_n40C_1v62 | 49 s a sample (30 in 24.4 min) | 128 s of CPU for the three, 49 s of wall time side by side | vg_peak within 0.01 mV, 0 flips |

qcrit and the model bench still set their small circuits by `.ic`.

The clean-clone run of `bash .ci/run` on commit b76b199 (empty HOME, four jobs, 8 cores, 24 GB),
with the cells held so, took 1 h 26 min 39 s of wall time and 295.5 CPU-minutes (17236.9 s user and
495.1 s system), against 2 h 4 min 21 s and 452.6 for 8d6b1d6: its spec stage took 3196 s against
5100, its faults stage 1995 s against 2354, and the column slice's configuration, beside them, 853 s
for its offset samples. It exited 2, with achquad at SIGNOFF FAIL: the kernel ran out of memory and
ended the model bench's transistor read at ss_n40C_1v62, so the two model rows had no value there
(doc/notes/signoff-out-of-memory.md). Every other row came out as in the run of 8d6b1d6 but the
leakage rows at sf_105C_1v98 and ff_105C_1v98 (above), and the open items were the pending ones. Its minutes by bench, from the run folders' file times as above:

| Configuration | Bench | Runs | Minutes |
|---|---|---|---|
| achquad | retention | 5 | 59.2 |
| achquad | read | 5 | 29.4 |
| achquad | model | 5 | 28.0 |
| achquad | seu | 5 | 21.8 |
| achquad | snm | 150 | 18.0 |
| achquad | word_read | 30 | 17.3 |
| achquad | qcrit | 5 | 11.6 |
| achquad | sa_offset | 30 | 11.6 |
| achquad | write_trip | 30 | 4.0 |
| achquad | leakage | 5 | 3.0 |
| achquad | standby | 2 | 1.6 |
| achquad | bist_flow | 1 | 1.4 |

The faults stage was set by the footer fault, which runs the read bench at the five corners one
after another (about 6 minutes each). The clamp fault's five leakage runs, held by sources, took 4
minutes in all, against 36 minutes before (at 10 kOhm, which let cells at sf_105C_1v98 and
ff_105C_1v98 out of their state, as above).

## Back within CI's limit

Three changes after the run of b76b199, on top of the cells held at 100 Ohm above:
- The model bench reads the whole macro at tt_27C_1v80 alone, the corner of its only transistor
  row, model_agreement. At the other corners the read bench runs the same deck, and doc/model.md
  takes the transistors' access there from it. The model bench took 7 min 43 s at tt_27C_1v80
  with the read (`signoff sim signoff/achquad.toml model --corner tt_27C_1v80`, working tree,
  27 December 2026), of which the block runs about 2.7 minutes.
- The read bench starts with word 15 at 0x0000 and word 14 at 0xFFFF, held at the operating point,
  instead of writing them in two cycles: eight cycles instead of ten. On the working tree
  (`signoff sim signoff/achquad.toml read`, one corner at a time, two runs side by side) it took
  1906 time points against 2344 at tt_27C_1v80 and 1888 against 2329 at ss_n40C_1v62, with every
  access, word-line, SAE and word-line-width figure within 0.1 ps of the ten-cycle deck. Word 14 is
  now first read from its standby VG, so the smallest split at SAE fell from 943.1 to 907.7 mV at
  ss_n40C_1v62 (811.8 to 819.4 mV at tt_27C_1v80), and the write of 1, which now follows a read,
  took 14.76 against 14.58 pJ at tt_27C_1v80.
- The leakage deck holds its cells at 100 Ohm (above), so the clamp fault's five leakage runs take
  about 3 minutes in all.

A 200 ps step cap on the read deck in place of 50 ps was tried and dropped: at tt_27C_1v80 it
took 1106 time points and 214 s of user time against 2344 and 255 s, but moved access from 2.611
to 2.681 ns and the word line from 1.590 to 1.652 ns. With `trtol=1` and a 0.5 ns cap it took
longer than the 50 ps deck and was stopped.

The clean-clone run of `bash .ci/run` on commit 0a29ee2 (empty HOME, four jobs, 8 cores, 23 GiB)
exited 0 after 1 h 9 min 52 s of wall time (4193 s) and 252.9 CPU-minutes (`/usr/bin/time -v`,
14740.9 s user and 432.4 s system), with both configurations SIGNOFF OPEN on their pending rows
alone. Its spec stage took 2880 s and its faults stage 1305 s; the column slice's configuration
ran beside them. Its minutes by bench, from the run folders' file times as above:

| Configuration | Bench | Runs | Minutes |
|---|---|---|---|
| achquad | retention | 5 | 54.5 |
| achquad | read | 5 | 23.2 |
| achquad | seu | 5 | 22.3 |
| achquad | snm | 150 | 21.2 |
| achquad | model | 5 | 16.3 |
| achquad | word_read | 30 | 15.7 |
| achquad | sa_offset | 30 | 15.1 |
| achquad | qcrit | 5 | 11.1 |
| achquad | write_trip | 30 | 4.7 |
| achquad | leakage | 5 | 3.2 |
| achquad | bist_flow | 1 | 1.6 |
| achquad | standby | 2 | 1.1 |
| column_slice | sa_offset | 30 | 30.6 |

The faults stage runs each fault's rows on one job, the faults side by side. The footer fault's
five read runs took 21.7 minutes one after another, the pull-down fault's 150 snm runs 21.2, the
clamp fault's five leakage runs 2.8, and the two controller faults under a minute. Every figure of
the spec stage came out as in the run of 8d6b1d6 but those of the read bench named above and the
leakage figures, which that run took with device bypass (within 0.2%). On a day when the machine
runs as slowly as in the run of 5ef336f (25 to 45% slower by bench), the same work would take
about 90 to 100 minutes, against CI's 120. The budget of 150 CPU-minutes, and CI's aim of 30
minutes, stay missed (ci_time in signoff/pending).

A second clean-clone run, of commit 070c0f7 (the same benches, byte for byte, and a tidier
generator), exited 0 after 1 h 21 min 21 s (4881 s) and 292.5 CPU-minutes (17013.1 s user and
504.7 s system), with every value of the spec stage's values.csv the same as in the run of 0a29ee2
in both configurations. Its spec stage took 3294 s and its faults stage 1580 s, with the footer
fault's read runs at 26.2 minutes and the pull-down fault's snm runs at 25.9; retention took 59.2
minutes of single-thread runs, model 23.1 and seu 25.5. The same work thus took 16% longer on the
same machine an hour later.

## With every kit cell from its layout

The benches of eaf46b0 simulate the kit cells inside control from their extracted layouts too
(doc/notes/control-kit-cells-plain.md). The clean-clone run of `bash .ci/run` on eaf46b0 (empty
HOME, four jobs, 8 cores, 23 GiB) took 1 h 0 min 24 s (3624 s) and 204.3 CPU-minutes (11799.6 s
user and 458.6 s system), with both configurations SIGNOFF OPEN on their pending rows; its spec
stage took 2369 s and its faults stage 1246 s. It exited 2, because tests/check_junctions.py, run
after the sign-off, failed on the six run folders of benches that run no SPICE deck. With that
mended, the clean-clone run of 3d61cb9 exited 0 after 1 h 0 min 9 s (3609 s) and 206.1 CPU-minutes
(11920.9 s user and 442.5 s system): spec stage 2400 s, faults stage 1201 s, the column slice's
configuration 608 s beside them. Every value of both configurations' tables was the same in the
two runs. Both ran about 14% faster than the run of 0a29ee2 on the same benches with the kit cells
inside control from the kit's plain netlists, and 26% faster than that of 070c0f7; the extra
junction capacitance costs no visible time beside the machine's own spread. The budget of 150
CPU-minutes and CI's aim of 30 minutes stay missed (ci_time in signoff/pending).
