# Whole-macro standby current not settled

We tried to read the standby current of the whole macro, periphery included, at the end of the
retention bench's 10 us park, with the macro on its own supply source (scratch copies of the
bench, then the clean-clone CI run of commit d0ba155).

- The current at one time point swung from -86 uA (ss_n40C_1v62) to +63 uA (ff_105C_1v98) in the
  CI run. The parked stretch is stepped at up to 1 us, and the trapezoidal steps leave a node
  current ringing from step to step, so one point says little.
- The charge over the last 4 us, divided by the time, gave -1.30 uA at tt_27C_1v80 and -0.10 uA at
  ss_n40C_1v62 (scratch copies, `signoff sim signoff/achquad.toml retention`). Charge still flows
  back into the supply, and VG was 229 mV at tt against 118 mV settled, so the macro has not
  settled when the park ends.
- The parked macro added to the leakage bench, which starts from the operating point and so
  would be settled, grew a run to 8.1 GB at ff_105C_1v98 before the kernel ended it. Four CI jobs
  cannot hold that.

The retention deck went back to the one of commit 44d0580, without the print.

The fix is a bench of its own, standby. It parks the whole macro with CLK, CE and every input low
through the same input buffers, sets the high nodes of all 16 words so that the operating point
solves each VG at its standby level, and runs 2 us from there with each of the six supply branches
on its own source. It prints the average current of each branch over the last microsecond, their
sum as standby_ua, and the difference between the two halves of that microsecond as
standby_drift_ua. A run holds about 4.3 GB, as the other whole-macro benches do, and takes 35 time
points. At tt_27C_1v80 it gave 0.042 uA with a drift of 2e-7 uA, and at ff_105C_1v98 23.8 uA, of
which 18.5 uA is the row decoder's branch, with no drift (`signoff sim signoff/achquad.toml standby
--corner CORNER`, working tree of 2026-12-25, extracted slice). The own row macro_standby reports
it at those two corners.
