# Cells held at 10 kOhm left their state in the leakage deck

Seen: with the leakage deck's `.ic` lines turned into hold sources of 10 kOhm to the supply, the
clean-clone CI run of b76b199 (a commit not kept in the history; its changes are in 0a29ee2) gave
VG 116.3 mV at sf_105C_1v98 against 81.8 mV with `.ic`, still moving by 25 mV over the last
microsecond, and the off PMOS of the footered array carried 0.80 uA against 0.009 uA. The deck went
back to `.ic`, whose operating point made the clamp fault's five leakage runs take about 36 minutes.

Cause: the hold was too weak to decide the cells' state in the operating point. On the deck's run.sp
at sf_105C_1v98 with 10 kOhm holds (ngspice alone, 27 December 2026), VG stood at 845.9 mV in the
operating point and fell to 354.8 mV in the first 10 ns, so the transient started far from the
stored state.

Fix: every hold source is 100 Ohm (`HOLD_CONDUCTANCE = 1e-2` in scripts/gen_benches.py), and the
leakage deck holds its cells so. At the five corners its figures equal those of `.ic` to four digits
(`signoff sim signoff/achquad.toml leakage`, table in doc/runtime.md), and in the clean-clone CI run
of 0a29ee2 the clamp fault's five runs took 2.8 minutes. seu at fs_n40C_1v62, standby at
tt_27C_1v80 and ff_105C_1v98, and word_read (three samples at fs_n40C_1v62) gave the same figures
at 100 Ohm as at 10 kOhm.
