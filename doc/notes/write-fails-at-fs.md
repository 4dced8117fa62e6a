# Write of 0 over 1 fails at fs_n40C_1v62

The first cut of the bit cell (N5, N6 0.42/0.15, N1, N2 0.68/0.15, N3, N4 0.84/0.15, P1, P2 0.42/0.15, P3, P4 0.42/0.75) did not write. In write_trip at fs_n40C_1v62 (schematic) A fell, but C stayed at 1.62 V and D at 0.11 V 2 ns after the word line fell, so P1 restored A.

Cause:
- B rose through N6 only to about 0.76 V in 3.5 ns, and N3 gated at that level could not pull C far below VDD against P3.
- A falls fast and kicks D about 0.25 V below VSS through the gate-drain capacitance of N4. Nothing restores D while N4 and P4 are off, and P3 then drives C even harder.
- At -40 C a long pfet_01v8 has a threshold near 0.9 V. P4 at l=0.75 to 1.0 does not lift D until C is well under 0.7 V.

Fix: wide short access devices (2.0/0.15), which bring B up faster against the leakage of N2, and N3, N4 at 6.0/0.15. P1, P2 are shortened to 0.25 um, so that P2 lifts B once C starts to fall. This feedback is what completes the write. P3, P4 are 0.42/0.7. With these sizes and the final footer finger, write_trip at fs_n40C_1v62 with 30 samples writes in every sample (split_mv 1681 to 1684, write_ns 1.76 to 2.57). Widening N3 to 8 um with the first-cut access devices did not write.
