# Read strikes short of their charge

The seu bench switched its read strikes on by `alter` at a stop point, at the first time point past
the 50% rise of the word line or of SAE. ngspice sets no breakpoint where an EXP source starts, so
the first step after the stop passed over most of the 5 ps rise, and the strikes at the word line's
rise and at SAE delivered about 8 fC of their 12 fC. The hold strikes, whose time points are forced
by the corners of a PWL marker source, delivered their full charge.

Two ways of striking at the stop were tried on a toy deck (a node of 2 fF, one strike) and then on
the macro, and both were dropped:
- A trigger step set by `alter` at the stop and shaped by two RC lowpasses of 5 ps and 50 ps into a
  controlled source. ngspice accepts the first step after `resume` without cutting it, so the
  shaped current came out at the wrong height (peak 125 uA where 185 uA was wanted, toy deck).
- Latches built from behavioural sources, which fire on the word line's, SAE's or WAS's 50% crossing
  and drive the same shaping. Their stiff nodes rang under the trapezoidal rule. On the macro at
  tt_27C_1v80 the strikes at the word line's rise delivered 9.82 fC, those at SAE 9.70 fC and those
  in the write 19.08 fC (`signoff sim signoff/achquad.toml seu --corner tt_27C_1v80`, working tree
  of 2026-12-25, extracted slice).

The fix runs two passes, as the bench already did for its write strikes. The first pass stops at
the fall of WAS, then at the 50% rise of the read word's line and at SAE's, and keeps the first time
point past each. The second pass starts over with every strike set to its time and one PWL marker a
group, whose corners force time points 0, 5, 10, 20, 40, 80, 160 and 320 ps after the strike. An
altered PWL is honoured only when it is set before a run, which is why a stop cannot place them.

Both read groups now strike the word under read in one read cycle, four columns at the word line's
rise and four more at SAE, so the bench runs three cycles (36 ns) instead of four. The first pass
ends at SAE of the third cycle, about 27.5 ns, so the two passes simulate about 63.5 ns where the
old bench simulated 56 ns (10 ns to the fall of WAS, then 46 ns).
Each strike runs through a 0 V source, and the bench prints the charge that each delivered in the
nanosecond after its start and the least of them (strike_charge_fc, own row strike_charge, 12 fC or
more at every corner).

At tt_27C_1v80 every strike delivered 12.05 to 12.06 fC, the read strikes landed 3 ps after the
word line's 50% point and 7 ps after SAE's, and no bit flipped. The run took 7.9 CPU-minutes on an
otherwise idle machine, and its second pass 929 time points, against 1079 in the second pass of the
clean-clone CI run of commit 376d8cc at the same corner. In the clean-clone CI run of commit
c9da1f8, four jobs at a time, the five seu runs took 60.8 minutes against 53.8 in that of 376d8cc,
and every strike at every corner delivered 12.05 fC or more with no flip.

The read strikes have since moved into the read of the complement right after the write, so the
bench runs two cycles (26 ns) in each pass (doc/runtime.md).
