# Corners

The sign-off uses five corners of process, supply and temperature. In this kit's model cards fs is
a slow nfet with a fast pfet and sf the reverse, so the hard write (a slow NMOS passing a 1 against
a fast PMOS, cold) is fs_n40C_1v62 and the weak read is sf_105C_1v98.

| Corner | Process | VDD | Temp | Res, cap | Used for |
|---|---|---|---|---|---|
| tt_27C_1v80 | tt | 1.80 V | 27 C | typical | typical |
| ss_105C_1v62 | ss | 1.62 V | 105 C | high | slowest read |
| fs_n40C_1v62 | fs | 1.62 V | -40 C | high | hardest write |
| sf_105C_1v98 | sf | 1.98 V | 105 C | low | weakest read margin |
| ff_105C_1v98 | ff | 1.98 V | 105 C | low | leakage, highest standby VG |

## Thresholds

Threshold of a 0.42/0.15 um nfet_01v8 and pfet_01v8 at each corner, as BSIM4's `vth` at the
operating point with 50 mV across the channel and the body at the source. Run:
`make vt-corners` (deck `benches/dev/vt_corners.sp`, transistors only, no layout).

| Corner | nfet Vt (mV) | pfet abs(Vt) (mV) |
|---|---|---|
| tt_27C_1v80 | 775 | 715 |
| ss_105C_1v62 | 775 | 624 |
| fs_n40C_1v62 | 940 | 683 |
| sf_105C_1v98 | 601 | 724 |
| ff_105C_1v98 | 672 | 476 |

The nfet is slowest at fs_n40C_1v62 and fastest at sf_105C_1v98, and the pfet is fastest at
ff_105C_1v98, which confirms the naming above. Note that these model thresholds sit above the
kit's constant-current e-test figures, so they are used for ranking the corners, not for margins.
