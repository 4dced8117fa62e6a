# Sense-amplifier offset of the first cut

The first StrongARM cut had two input fingers a side (w=1.0 l=0.3), latch NMOS at w=0.84 l=0.15, a w=1.5 tail and w=0.42 reset devices. Its offset sigma came out near 25 mV in sa_offset at tt_27C_1v80 with 30 samples (schematic), and one sample fell outside the ramp, so the run gave no value.

The inputs sit about 50 mV below VDD, so the input pair runs at a large overdrive and gives little gain before the latch NMOS turn on. A 20 mV threshold shift on one latch NMOS moved the offset by about 16 mV, nearly as much as the same shift on a whole input side. The latch NMOS are far smaller than an input side and turn on in weak inversion, where the kit's voff mismatch adds to vth0, so they set the offset.

The fix widens the input pair to four fingers a side (w=2.0 l=0.5) and lengthens the latch NMOS to w=2.0 l=0.3. A scratch sweep of 20 samples gave a sigma near 6 mV for this set with a tail of w=1.0 or w=1.5, so the tail stays at w=1.5 for speed. A longer latch NMOS (l=0.5) did not lower the sigma, and two l=0.4 fingers a side left about 30 mV of hysteresis at ss_105C_1v62.

The same scratch sweep at ss_105C_1v62 without mismatch showed 8 mV of offset from an incomplete reset of the X nodes within the 1 ns low phase of SAE. Widening the two X reset devices to w=0.84 brought it to under 1 mV.
