# Whole-macro runs ended by the kernel

The first full `signoff run signoff/achquad.toml -j 7` ended every retention, read and leakage run
with exit code -9 after a few minutes, and the kernel log named the out-of-memory killer. Only the
small benches (snm, sa_offset, write_trip, qcrit) and the seu runs that started later gave values.

Cause: a whole-macro run holds about 4 GB, because each instance of the kit's transistor
subcircuits carries its own copy of the binned model cards. Seven at once need more than the
machine's 24 GB.

Fix: the Makefile passes `-j` as one job for each 6 GB of memory, at most one a core, so four
whole-macro runs fit with room for the small ones. No bench was shortened.
