# Write of 0 over 1 fails at fs_n40C_1v62

The first cut of the bit cell (N5, N6 0.42/0.15, N1, N2 0.68/0.15, N3, N4 0.84/0.15, P1, P2 0.42/0.15, P3, P4 0.42/0.75) did not write. In write_trip at fs_n40C_1v62 (schematic) A fell, but C stayed at 1.62 V and D at 0.11 V 2 ns after the word line fell, so P1 restored A.

Cause:
- B rose through N6 only to about 0.76 V in 3.5 ns, and N3 gated at that level could not pull C far below VDD against P3.
- A falls fast and kicks D about 0.25 V below VSS through the gate-drain capacitance of N4. Nothing restores D while N4 and P4 are off, and P3 then drives C even harder.
- At -40 C a long pfet_01v8 has a threshold near 0.9 V. P4 at l=0.75 to 1.0 does not lift D until C is well under 0.7 V.

Fix: wide short access devices (2.0/0.15), which bring B up faster against the leakage of N2, and N3, N4 at 6.0/0.15. P1, P2 are shortened to 0.25 um, so that P2 lifts B once C starts to fall. This feedback is what completes the write. P3, P4 are 0.42/0.7. With these sizes and the final footer finger, write_trip at fs_n40C_1v62 with 30 samples writes in every sample (split_mv 1681 to 1684, write_ns 1.76 to 2.57). Widening N3 to 8 um with the first-cut access devices did not write.

## Second attempt: write assist on the inner supplies

The sources of P3 and P4 go to two column lines, VDDC and VDDD. The write driver pulls VDDC to
VSS for a write of 0 and VDDD for a write of 1, for the whole of WEP. The high inner node then
falls through P3 to about a threshold, N3 finishes it, and P4 lifts D at once because its own
supply stays at VDD. C and D drive only PMOS gates, so the 15 words not written hold their data
on the outer pair and recover when WEP falls.

write_trip became a column bench (write driver, precharge, 16 cells, 15 of them holding
alternating data). At fs_n40C_1v62 with 30 samples (schematic) every sample wrote (split_mv
1666 to 1669), the words not written kept at least 1361 mV between A and B, and write_ns was
1.20 to 2.34 ns, 19 of 30 over 1.5 ns. C stalls near the threshold of P3, which has its body at
VDD while its source is at VSS. Scratch single-cell decks at fs_n40C_1v62, nominal:
- body of P3 and P4 on their own supplies: 0.66 ns, but it needs a well for each line
- N3 and N4 as nfet_01v8_lvt at l=0.15: 0.71 ns, but they leak about 10 nA a cell at ff_105C_1v98
- P1 and P2 at l=0.15: 0.71 ns, same leakage objection
- access devices 0.8 or 1.0 um: 0.84 or 0.77 ns, at a higher read current
Still missed; attempt 2 of 3.

## Third attempt: low-Vt inner pull-downs

In the slowest samples of attempt 2, N6 passes B only to about 0.65 V, and N3 gated at that level
leaves C near 0.8 V for up to 2 ns, so P2 and P4 barely conduct. N3 and N4 are now
sky130_fd_pr__nfet_01v8_lvt at 2.0/0.35. At l=0.35 one cell leaks 0.63 nA at ff_105C_1v98 with
VG at VSS, against 0.70 nA with the standard 2.0/0.15 devices and 10.9 nA for the low-Vt device at
l=0.15 (scratch single-cell decks, schematic). Low-Vt P3 and P4 also wrote faster, but a cell
leaked 51 to 542 nA and the words not written lost about 430 mV of their A - B level.

write_trip at fs_n40C_1v62 with 30 samples (`signoff sim signoff/achquad.toml write_trip --corner
fs_n40C_1v62`, schematic) gives write_ns 0.93 to 1.28 ns, split_mv 1661 to 1664 and
others_kept_mv at least 1363. In the same scratch series the array leaked 0.117 uA at
ff_105C_1v98 (leakage bench), read SNM was 289 mV at sf_105C_1v98 (mean - 3 sigma, 30 samples)
and the weakest critical charge 25.9 fC at ss_n40C_1v62. Met at attempt 3.
