# Outputs moved in the first write at ss_n40C_1v62

Each sense amplifier ends in a NOR set-reset latch. SET and CLR are both low while SAE is low, so
the latch holds Q between reads. In retention at ss_n40C_1v62 (schematic) six outputs moved before
the first read: Q1, Q3, Q5, Q6, Q9 and Q10 fell from VDD to 0 V at 9.48 ns, in the first write, and
q_write_changes was 6. Every word still read back right (bit_errors 0).

## Cause

The first-cut latch was symmetric. With SET and CLR low it has two stable states and a metastable
one, and the operating point took the metastable one in all 16 columns: Q and QB at 0.782 V at
ss_n40C_1v62 and 0.874 V at tt_27C_1v80, with the output buffer at VDD. The operating point itself
converged (dynamic gmin stepping, no source stepping or transient operating point). A single
sense-amplifier deck puts the latch at the same point at every corner and through direct Newton,
gmin stepping and source stepping alike.

Nothing asymmetric reaches the latch before an access, so it stays there. A 30 ns waveform run of
the retention deck at ss_n40C_1v62 shows what tips it:
- SAE, RWL and RDEN stay below 10 mV, so no sense event takes place in the write.
- WEP rises at 9.08 ns and the write drivers swing every bitline. This couples 2 to 3 mV into SET
  or CLR through the sense amplifier.
- The latches resolve 0.1 to 0.15 ns later, each to the side its own bitline pushed it. The six
  that fell pulled their buffers to 0 V at 9.48 ns.

At tt_27C_1v80 the first clock edge is enough to tip the faster latch, so Q3 and Q9 fell at 6.4 ns,
just before the row's window opens at 7 ns, and the row passed by timing alone. Cold, the latch has
less gain at its 0.78 V bias and waits for the write.

## Fix

The output latch is skewed so that it powers up with Q high. Two of its devices are made long, so
that their gates load QB and Q and hold the same state on a slow supply ramp. The input pair,
regenerative latch, reset devices and output inverters are unchanged.

| Device | Role | Before | After |
|---|---|---|---|
| XPQ1, XPQ2 | Q pull-up stack | 1.0/0.15 | 2.0/0.15 |
| XNQ1 | Q pull-down on CLR | 0.42/0.15 | 0.84/0.15 |
| XNQ2 | Q hold-low, gate on QB | 0.42/0.15 | 0.42/2.0 |
| XPB1 | QB pull-up on SET | 1.0/0.15 | 0.42/0.15 |
| XPB2 | QB pull-up, gate on Q | 1.0/0.15 | 0.42/0.5 |
| XNB1 | QB pull-down on SET | 0.42/0.15 | 0.84/0.15 |
| XNB2 | QB hold-low, gate on Q | 0.42/0.15 | 0.84/0.15 |

Drive skew alone gave Q high at every corner tried, but with 2.5 fF more on Q (about one more
buffer input) both ramps ended with Q low at five of ten corners. On a 1 us ramp the latch decides
below 0.4 V of supply, where node capacitance outweighs the subthreshold currents. The gate of
XNQ2 (0.42 by 2.0 um) therefore loads QB toward VSS, and the gate of XPB2 (0.42 by 0.5 um) loads Q
toward PB and its n-well at VDD. There is no separate gate capacitor. XNQ1 and XNB1 were widened
to win back the delay that the heavier nodes cost.

Scratch checks of one sense amplifier with its buf_2 and 12 fF on the pin, SAE low and bitlines at
VDD, with the netlist above (schematic, ngspice batch decks under the kit's .lib corners):
- The gmin-stepped operating point (`noopiter`) and supply ramps of 20 ns and 1 us all give Q high
  at tt_27C_1v80, ss_n40C_1v62, fs_n40C_1v62, sf_105C_1v98, ff_105C_1v98, ss_105C_1v62,
  tt_n40C_1v80, fs_105C_1v62, ff_105C_1v62 and tt_105C_1v80. With 2.5 fF more on Q they still do,
  at all ten corners.
- Direct Newton can still end elsewhere. It gave Q low, a stable state that no access moves, at
  ss_n40C_1v62, fs_n40C_1v62 and tt_n40C_1v80, and Q high at the seven others. The macro's
  operating point goes through dynamic gmin stepping at both corners run below, and its log says
  so. A change that lets direct Newton converge must be checked again.
- SAE to Q, both at 50%, with a 300 mV split and 100 ps SAE edges, ss_n40C_1v62: read 0 went from
  352 ps with the first cut to 368 ps, and read 1 from 452 ps to 449 ps.

## Runs

All from `signoff sim signoff/achquad.toml BENCH --corner CORNER` on the schematic, one run each, no
samples. The first two rows are the committed tree before the fix.

| Bench | Corner | Sense amplifier | q_write_changes | bit_errors | unselected_wl_mv | access_ns |
|---|---|---|---|---|---|---|
| retention | ss_n40C_1v62 | first cut | 6 | 0 | 3.26 | |
| retention | tt_27C_1v80 | first cut | 0 | 0 | 5.69 | |
| retention | ss_n40C_1v62 | skewed | 0 | 0 | 2.99 | |
| retention | tt_27C_1v80 | skewed | 0 | 0 | 5.25 | |
| read | ss_n40C_1v62 | first cut | | | | 3.19 |
| read (1) | ss_n40C_1v62 | skewed | | | | 3.08 |

(1) From the whole sign-off run `signoff run signoff/achquad.toml -j 4` of 2026-12-24, made after
the input pair was narrowed and N3 and N4 became low-Vt, so it shows the skewed latch in the
present design rather than against the first cut alone. The same run gave q_write_changes 0 at all
five corners.

The skewed retention rows were run with the netlist above. After the retention bench moved its
inputs to the falling clock edge the same command gave q_write_changes 0 at both corners and
unselected_wl_mv 3.22 at ss_n40C_1v62 and 5.26 at tt_27C_1v80. After the fix every latch starts at
Q high (QB at 0 V in all 16 columns) in every one of these retention logs. unselected_wl_mv is
the highest unselected word line in millivolts. The waveform run at ss_n40C_1v62 gives 2.96 mV in
the first two cycles, so the small figure is right.
