# Planted pull-down slip no longer caught

The planted fault pull_down_at_pull_up_width enters the cell's pull-down pair N1 and N2 at
w=0.42, the width of the pull-ups, instead of w=1.0. With the first cell, whose access devices
were 0.42/0.15, it took the read SNM under 100 mV and read_snm caught it. Once the access devices
went to 0.42/0.2, the slip is no longer caught.

| Corner | read_snm with the slip (3 sigma of 30 samples) |
|---|---|
| tt_27C_1v80 | 260.7 mV |
| ss_n40C_1v62 | 272.9 mV |
| fs_n40C_1v62 | 251.9 mV |
| sf_105C_1v98 | 168.1 mV |
| ff_105C_1v98 | 202.1 mV |

Run: `signoff sim signoff/achquad.toml snm --corner CORNER --schematic --samples 30` in a copy of
the project with the patch applied.

## Cause

The longer access device cut the read current, so the cell ratio with the slip is still about
1.3, and the Quatro cell keeps its read margin at that ratio. A read disturb on A reaches only the
gate of N4, and the inner nodes C and D, which hold the state, are not on the bitline. Two other
slips of the access pair were tried in the same way at sf_105C_1v98 and ff_105C_1v98: the access
pair at the pull-downs' size (1.0/0.15) kept 188.2 and 209.4 mV, and at the inner pull-downs'
line (nfet_01v8_lvt 2.0/0.35) 122.1 and 156.8 mV. The inner pull-downs at l=0.15 left footered
leakage at 1.08 uA and standby VG at 207 mV at ff_105C_1v98 (leakage bench, same copy method),
inside both rows.

## What stands

The fault stays in and is listed in signoff/pending as not caught. A second cell-level fault,
clamp_gate_on_word_line, takes the standby clamps' gates from the footer lines (the word line
instead of VG) and is caught by vg_standby.
