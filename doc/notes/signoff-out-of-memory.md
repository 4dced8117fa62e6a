# Whole-macro runs ended by the kernel

The first full `signoff run signoff/achquad.toml -j 7` ended every retention, read and leakage run
with exit code -9 after a few minutes, and the kernel log named the out-of-memory killer. Only the
small benches (snm, sa_offset, write_trip, qcrit) and the seu runs that started later gave values.

Cause: a whole-macro run holds about 4 GB, because each instance of the kit's transistor
subcircuits carries its own copy of the binned model cards. Seven at once need more than the
machine's 24 GB.

Fix: the Makefile passes `-j` as one job for each 6 GB of memory, at most one a core, so four
whole-macro runs fit with room for the small ones. No bench was shortened.

A second case: in the clean-clone CI run of commit b76b199 (a commit not kept in the history; its
changes are in 0a29ee2) the kernel ended the model bench's
transistor read at ss_n40C_1v62 (exit -9, kernel log: out of memory, an ngspice of 4.6 GB), so
model_read_margin and model_weak_cell_unknown had no value there and the run ended SIGNOFF FAIL.
The model bench ran that read beside its block runs (periphery, bitline, column, leakage and
offset decks), so one job held a whole macro and more. At 22:41, when the kernel ended it, the model
bench ran at ss_n40C_1v62, fs_n40C_1v62 and sf_105C_1v98 at once, beside standby at ff_105C_1v98
and the column slice's configuration (start and end times of the run folders). Fix: the model bench runs the read after its block runs, so each job holds at most one
whole macro, and only at tt_27C_1v80, the corner of the row model_agreement (commit 0a29ee2).
