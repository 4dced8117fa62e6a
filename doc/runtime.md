# Run time of the whole-macro benches

The whole-macro benches (retention, read, seu) simulate about 5,000 transistors of the schematic.
In standby CLK is parked low with CE low, so a parked stretch costs a few time points and the run
time is set by the clocked cycles.

## Retention at ss_105C_1v62

One retention run: 16 writes, two clocked cycles with CE low, 10 us parked, two more idle cycles
and 16 reads.

| Run | Wall time | Time points | Cost a time point |
|---|---|---|---|
| `signoff sim signoff/achquad.toml retention --corner ss_105C_1v62` | 9 min 7 s | 4,209 | 0.13 s |
| `signoff sim signoff/achquad.toml retention --corner tt_27C_1v80` | 9 min 45 s | 4,434 | 0.13 s |

Both ran at the same time, one ngspice thread each, with the KLU solver, on the 8-core machine of
the design session. On the read bench KLU took 79 s where the default sparse solver took 171 s for
the same 26 ns, so the configuration sets `klu` for every run.

## Memory

A whole-macro run holds 4.0 GB (maximum resident size of a 12 ns read run at tt_27C_1v80, with
either solver). Every instance of the kit's transistor subcircuits carries its own copy of the
binned model cards, so memory grows with the transistor count and not with the run length. The
first full sign-off at seven jobs ran out of the 24 GB and the kernel ended the whole-macro runs
(doc/notes/signoff-out-of-memory.md). The Makefile therefore gives `signoff run` one job for each
6 GB of memory, at most one a core, which is four jobs on these machines.

## Whole sign-off

Clean-clone runs of `bash .ci/run` (empty HOME, four jobs, 8 cores, 24 GB) took 50 min 14 s and
47 min 40 s of wall time, and about 185 min of CPU time. The retention and seu runs at five corners take most of it
(about 10 and 9 minutes each), then the 150 samples of snm, the 30 of sa_offset and write_trip, the
read at five corners (2 to 3 minutes each) and leakage. This is inside CI's limit of 120 minutes
but over the 30 minutes aimed at. On a machine with two cores the job count drops to two, and the same
185 CPU minutes would take about 95 minutes, close to CI's limit, so the benches' cost must come
down before more rows are added.
