# Sense-amplifier offset read with too short a reset

The offset bench climbs BL - BLB in 2 mV steps, one SAE pulse a step, and takes the first step at
which Q rises as the offset. SAE was low for only about 1 ns between decisions. In that time the
latch does not fully reset, so each decision leans toward the one before it, and a ramp that climbs
from the 0 side reads the lean as offset. Copies of the deck on the extracted slice with nominal
models gave +5.0 mV on a rising ramp and -3.0 mV on a falling one at tt_27C_1v80, and 0.57 mV once
SAE was low for 1.8 ns or more. At ss_n40C_1v62 the same timing gave 55 mV, and 0.38 mV with SAE
low for 2.65 ns. This lean was most of the mean offset of 7.27 mV (macro) and 7.67 mV (slice) that
the packed slice missed its row by.

In the macro SAE is low for most of the 10 ns cycle, so the bench now holds it low for 3 ns, with
a 4 ns period. To keep the run the same length the ramp spans -50 to +50 mV, about nine sigmas of
the spread, still in 2 mV steps.

With the new deck the nominal offset of the slice is 0.5 mV (`signoff sim
signoff/column_slice.toml sa_offset --corner tt_27C_1v80 --samples 0`), and 30 samples give a mean
of 2.43 mV and a sigma of 5.95 mV (`signoff sim signoff/column_slice.toml sa_offset --corner
tt_27C_1v80`), both on the extracted slice in the working tree of 2026-12-25. The sigma rose from
5.57 mV, so the stretch bound of 5 mV is still missed.
