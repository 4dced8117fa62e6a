# Standby VG floats above 0.25 V with the footer alone

With only the word-line-gated footer (16 fingers of 8.0/0.16), a DC operating point of one word of 16 cells in standby (scratch deck, schematic, not a bench of the configuration) settled VG at 0.73 V at ff_105C_1v98 and 0.39 V at tt_27C_1v80. The specification's limit is 0.25 V.

Cause: the low storage nodes sit at VG, so the off pull-downs of the high nodes (N1, N3, 9.2 um per cell) have zero gate-source voltage whatever VG does. Only body effect and the lower drain voltage reduce their leakage, and the footer fingers at zero gate voltage cannot sink it until VG is high.

Fix: a diode-connected nfet_01v8 clamp (4.0/0.15) from each VG to VSS in every column, so 16 per word. The same deck then settles VG at 112 mV (ff_105C_1v98), 117 mV (tt_27C_1v80) and 245 mV (fs_n40C_1v62), the last one close to the limit. Narrower clamps (0.42 to 2.0 um) left fs_n40C_1v62 at 267 to 299 mV. The leakage of the word is then 9.7 nA at ff_105C_1v98.
