# Two bench faults in leakage and seu

Standby VG pinned at zero. The first leakage and seu benches set all four storage nodes of each
cell with .ic. The low nodes were then held at exactly 0 V in the operating point, and the on
pull-downs tied VG to them, so VG started at 0 V instead of its standby level. At ff_105C_1v98 the
leakage bench then showed VG still rising by 15 mV a microsecond after 2 us. The fix sets only the
high nodes. The low nodes follow VG through the on pull-downs, and the operating point gives the
settled level: 112 mV at ff_105C_1v98, with 0.0003 mV of drift over the last microsecond
(`signoff sim signoff/achquad.toml leakage --corner ff_105C_1v98`, schematic).

Read strikes outside the read. The seu bench first timed its read strikes by a line in the supply.
At sf_105C_1v98 the strikes landed with the word line at 10 mV and 190 mV, before it had opened,
so they were hold strikes in effect. The strike now lands 1.55 ns, 1.85 ns or 2.45 ns after the
clock edge at 1.98 V, 1.8 V and 1.62 V, and the bench prints the word line at each read strike:
1813 to 1863 mV at sf_105C_1v98 (`signoff sim signoff/achquad.toml seu --corner sf_105C_1v98`,
schematic).
