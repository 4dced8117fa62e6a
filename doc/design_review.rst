Design review
=============

The plan was reviewed before any circuit existed, by reading and arithmetic on the kit's model
cards, e-test tables and Liberty files. Each finding below has a failing case, the fix that went
into the plan, and the test or run that covers it in this project. A second reading of the plan
added the case C1. "Built" means the test exists and runs in CI; "pending" means it is listed in
``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The skewed corners were named the wrong way round. In this kit sf is a fast nfet with a
       slow pfet, so the planned write corner was the easiest write.
     - high
     - Corners renamed: fs_n40C_1v62 is the hardest write, sf_105C_1v98 the weakest read.
     - ``benches/dev/vt_corners.sp`` (``make vt-corners``), recorded in ``doc/corners.md``. Built.
   * - R2
     - Writing 0 over 1 at fs_n40C_1v62: B rises only to a threshold below VDD, so N3 cannot pull
       C down against a fully-on P3, and the cell reverts when the word line falls.
     - high
     - P3 and P4 minimum width with a long channel, N3 and N4 widened against B at its passed-1
       level.
     - Bench ``write_trip``, own row ``write_trip`` (30 mismatch samples at fs_n40C_1v62), then
       ``retention`` at every corner. Built.
   * - R3
     - In standby the off PMOS leak through the on pull-downs into VG, which the footer cannot
       stop, and a longer footer leaks more per micron. VG floats high and footered and
       unfootered leakage come out close.
     - high
     - Longest practical PMOS channel in the cell, footer length from an off-current against
       on-resistance sweep, standby VG budget of 0.25 V, leakage budget split by path.
     - Bench ``leakage`` (array_ua, unfootered_ua, vg_standby_mv, current by path) with the own
       row ``vg_standby`` at every corner, and the footer sweep ``benches/dev/footer_sweep.sp``.
       The footer alone left VG far above 0.25 V, so every word has a diode clamp
       (doc/notes/vg-floats-in-standby.md). Built.
   * - R4
     - WLEN one gate after CE races the address registers, so an address step opens two rows,
       and a replica driven straight from WLEN fires SAE before the real word line rises.
     - high
     - WLEN waits for a dummy address path. The replica word line is driven through a copy of
       the last decode stages.
     - ``retention`` steps 0011 to 0100 and 0111 to 1000 and prints unselected_wl_mv (own row);
       ``read`` prints the word-line, replica and SAE times and split_mv (own row). Built.
   * - R5
     - SAE was not gated by the operation. Left open, reads held the word line to the clock's
       fall. Fired in writes, it cut the write short and put write data on Q.
     - high
     - SAE gated by the registered read enable, ends WLEN in reads only, replica word line off
       in writes.
     - ``retention`` prints q_write_changes (own row); ``read`` prints wl_width_ns and energy by
       branch. Built.
   * - R6
     - Precharge returned on a delay from WLEN while the word line was still falling, so at
       fs_n40C_1v62 precharge and a written word overlapped.
     - medium
     - Precharge released from the fall of the replica word line (reads) or of a word-line
       driver copy (writes). WEP held until then.
     - ``read`` and ``retention`` print wl_precharge_overlap_ns (own rows, budget zero). Built.
   * - R7
     - With the clock running through standby a retention run was about 93,000 time points,
       past the CI time limit once faults rerun it.
     - high
     - Benches park CLK low with CE low in standby. Faults go on short rows only.
     - Recorded run times in ``doc/runtime.md``. Built.
   * - R8
     - A hold strike on C with VG at 0.4 V: N4 loses overdrive, D rises, P3 is cut off and C
       cannot recover. A strike before VG settles misses this.
     - medium
     - Weak P3 and P4, standby VG capped at 0.25 V, hold strikes only after VG has settled.
     - ``seu`` strikes held words that are never accessed before the strike, so VG sits at its
       operating point, the settled standby level, and prints it (vg_hold*_mv) with its drift
       since the start; ``qcrit`` strikes from the same settled operating point. Built.
   * - R9
     - A footer sized for 60 mV of VG rise loaded the word line with up to 0.6 pF, the replica
       copied that load, and with full bitline swings a read cost about 8 pJ.
     - medium
     - Replica word line at a quarter load and a quarter driver, VG rise budget 100 mV, word-line
       load budget 0.4 pF, energy budget rebuilt at 6.4 pJ.
     - ``read`` prints energy_pj and energy by branch, and vg_read_mv. Built.
   * - C1
     - A clocked cycle with CE low turned precharge off at the clock edge, and nothing restored
       it, so the bitlines floated through idle cycles and the next read opened onto
       discharged bitlines. Every bench parked CLK whenever CE was low, so no row saw it.
     - high
     - Precharge is turned off only by the current cycle's registered CE, after clock-to-Q.
     - ``retention`` runs clocked CE-low cycles on both sides of standby and prints
       idle_pre_n_mv (own row). Built.
