# The clock bench's relaxed run failed once every kit cell came from its layout

Seen: `signoff sim benches/timing.toml clock_period --corner ss_n40C_1v62,ff_105C_1v98,fs_n40C_1v62`
on the working tree of 27 December 2026, with the kit cells inside control from their layouts,
stopped in its relaxed 8 ns run at two corners. At ss_n40C_1v62 it found a word line above 0.4 V
for 67 ps while precharge was on; at ff_105C_1v98 it found that Q had not powered up high, so the
first read, of 0x0000, could show no change.

Cause: both came from the operating point, not from a cycle. At ss_n40C_1v62 dynamic gmin stepping
failed and true gmin stepping left the periphery near mid-rail at t = 0 (CLK at the pin 0.77 V,
the word lines at 0.72 V, PRE_N at 0.76 V); every overlapping point lay before 0.07 ns, and the
first CLK edge comes at 2.18 ns. At ff_105C_1v98 the output latches, which are bistable, settled
with Q low: their skew towards Q high acts through capacitance on a supply ramp, not in DC. The
bench had relied on the operating point to give Q high.

Fix (benches/timing.py, commit eaf46b0): the output latches' Q nodes are held high in the
operating point alone, by the same hold sources that preset word 15, and the overlap is counted
from the first CLK edge, as the read bench counts it from its first cycle. With both, the relaxed
runs passed at the three corners and the searches ran to their end (doc/timing.md).

A first try named the new hold sources QHOLD: ngspice reads an element whose name starts with Q as
a bipolar transistor, refused the lines and then waited for input, so the bench's pipe session
hung with no output until it was stopped by hand. They are BQHOLD now. The pipe session still
waits without end when ngspice stops to ask; only signoff's time-out of the bench would end it.
