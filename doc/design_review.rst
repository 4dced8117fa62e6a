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

The write assist was reviewed against the specification after the first cut, in the same way.
Each column now has two inner supplies, VDDC and VDDD, on the sources of P3 and P4 of its 16
cells, and the write driver pulls the one on the side of the falling inner node to VSS for the
whole of WEP. The cell, column and write-driver netlists and ``write_trip`` were read, and one
scratch deck was run with ``ngspice -b`` at tt_27C_1v80 and at fs_n40C_1v62 (schematic, no
mismatch). The deck is the column of ``write_trip`` with every word holding 1, so the 15 words
not written are the complement of the 0 written into word 0. It strikes A of one of them with
12 fC 2.35 ns after WEP rises, strikes A of another in hold after the write, and reads a third
5.9 ns after WEP falls. Figures marked "scratch" come from that deck.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - Writing 0 over 1 at fs_n40C_1v62 still misses the 1.5 ns write budget with the assist.
       P3 stops conducting once C is about a threshold above D, and its body at VDD raises that
       threshold, so C stalls near 1 V (0.97 V at tt, 1.06 V at fs for a word not written,
       scratch). The rest of the fall is left to N3, gated by B at its passed level, as in R2.
       The assist also starts late. WEP rises about 0.1 ns after the word line, and VDDC reaches
       10% of VDD 0.26 ns (fs) and 0.27 ns (tt) after the 50% point of WEP (scratch).
     - high
     - Pull the inner supply from the registered write enable and data ahead of the word line,
       and size N3 and N4 for the fall below 1 V with the assist in place. If that still misses,
       put P3 and P4 in wells on their own inner supply, the fastest option in the write note.
     - Bench ``write_trip``, own row ``write_time`` (30 samples at fs_n40C_1v62), prints
       write_ns. Built, and missed in the run recorded in the write note
       (doc/notes/write-fails-at-fs.md).
   * - W2
     - A strike during a write. For the whole of WEP, each cell of the words not written that
       holds the complement of its column's new bit has its high inner node near 1 V (scratch,
       W1), so P2 and P4 conduct, and C (or D) cannot be restored until WEP falls because the
       supply of P3 (or P4) is at VSS. On random data that is half the array on every write. The
       ``seu`` bench holds WE low, so the specification's 12 fC row is never tried in this state.
       A strike on A of such a word did not flip it (1.57 V at tt and 1.37 V at fs between A and
       B after the write, scratch), but C and the other corners were not struck.
     - medium
     - Add strikes during a write to ``seu``: A and C of a word not written that holds the
       complement (B and D under a write of 1), at the middle of WEP, at every corner. If one
       flips, end the assist with the word line instead of at the return of precharge.
     - Open. ``seu`` has no strike during a write.
   * - W3
     - Current and energy of a write. While the assist is on, P2 and P4 of every complement cell
       conduct from VDD into the word's VG through N2 and N4, and every write discharges and
       recharges one inner supply and up to 15 inner nodes in each column. The cells of one
       column drew 24.6 uA on average from 3.5 to 4.4 ns at fs and 3.3 uA at tt, against 0.15 nA
       and 0.22 nA before the write (scratch). At fs that window may still hold the end of the
       written cell's flip. The fast pfet at ff_105C_1v98 will draw more, and no run shows it.
     - low
     - No limit is set by the specification. Print the write energy by branch (assist, bitline
       drivers, array) at every corner and give it in the datasheet.
     - Partly done. ``read`` integrates each supply branch over its two writes of the
       complement and prints write_energy_pj and write_energy_BRANCH_pj at every corner (15.97 pJ
       at tt_27C_1v80 in the clean-clone CI run of 3d61cb9, 9.98 pJ of it the column branch).
       The column branch holds the assist, the bitline drivers and the array together, and is
       not split further.
   * - W4
     - Recovery before the next access. After WEP falls, VDDC must return through PC1 and then
       restore C of every complement cell through its own P3 (0.42/0.25). VDDC reached 90% of VDD
       0.57 ns (fs) and 0.62 ns (tt) after WEP fell, and C of a word not written 0.68 ns after.
       A read of such a word 5.9 ns after WEP fell kept its data, with B at most 0.24 V (tt) and
       0.28 V (fs) during the read (scratch). The slow pfet of ss_n40C_1v62 was not run.
     - low
     - None while WEP ends at the return of precharge and the next word line rises in the next
       cycle. The margin must still be shown at ss_n40C_1v62.
     - Open. ``read`` writes and reads the same word, and ``retention`` reads only after 10 us of
       standby. A read of a complement word in the cycle right after a write is missing.
   * - W5
     - Hold of the D pins under the clock gate. The dlclkp_2 puts 0.32 ns (ss_n40C_1v62) and
       0.16 ns (ff_105C_1v98) between CLKI and CLKD, and CLKD carries no wire load in the
       proposed netlist. A D pin that changes after CLK was still taken into the write 0.48 ns
       after CLK at ss and 0.26 ns after it at ff, against 0.18 ns and 0.08 ns for a register on
       CLKI (gate deck, 60 ps steps). Two writes in a row with different data, launched by a flop
       on the same CLK edge with a clock-to-Q near 0.25 ns at ff, store the second word's data in
       the first. Every bench changes its inputs 4 ns before the edge, so none sees it.
     - medium
     - Put a delay cell between each D pin and its register, sized so that the D hold matches
       that of A, CE and WE at every corner. D_Q settles 1.5 ns before WEP at ss (gate deck), so
       the setup can afford it. Move the register clock wire from CLKI to CLKD, and give every
       pin a setup and hold in the datasheet.
     - Measured, not fixed. ``make timing`` (bench input_timing, every kit cell from its extracted
       layout) gives D a hold of 0.899 ns (ss_n40C_1v62) and 0.405 ns (ff_105C_1v98), against
       0.196 ns and 0.090 ns for CE, and longer than the 0.622 ns and 0.256 ns clock-to-Q of a
       register on CLKI (doc/timing.md). The delay cells are not built, and ``signoff/pending``
       lists the item.
   * - W6
     - A read in which SAE has not fired when CLK falls, because the CLK high phase is shorter
       than CLK to SAE or the replica is slow under mismatch. WLEN ends with CLKI and SETTLED
       falls a latch and an XOR later. With the word-line copy now off in reads, nothing else
       holds PRE_N high, so precharge returns while the selected word line is still falling
       through the decoder, and the precharge devices drive both bitlines into a cell whose
       access devices are on. Before the change WL_COPY covered this case (read, not run).
     - medium
     - Hold PRE_N on RWL outside the SETTLED term, PRE_N = CE and ((SETTLED and not DONE) or
       RWL or WL_COPY), which is an a21oi in place of the o21ai. Every read then releases
       precharge only after the replica word line has fallen, whether SAE fired or not.
     - Fix built (the a21oi in control). ``make timing`` (bench clock_period, outside CI) reads
       with a CLK high phase 0.42 ns (ss_n40C_1v62), 0.47 ns (fs_n40C_1v62) and 0.48 ns
       (ff_105C_1v98) below CLK to SAE on the whole macro with the extracted slice and the kit
       cells' layouts. Q was right in all four reads, SAE rose in each, and no word line was
       above 0.4 V under precharge. No shorter high phase was run (doc/timing.md).

The words not written kept their data through the write in the scratch runs, and ``write_trip``
prints the split of all 15 of them (others_kept_mv) 2 ns after WEP falls. VDDC came to within
1 mV of VSS during the write. Outside writes PC1 and PD1 hold both inner supplies at VDD, so
standby and reads see the cell as before. The pull-down stack of the assist adds a path to VSS
through at least one off nfet on each inner supply, and the ``leakage`` bench leaves it out because it ties VDDC and VDDD
to the cell supply. That leakage belongs to the periphery, not to the array row of the
specification. The schematic and the capacitance-only extraction give VDDC and VDDD no
resistance, so both lines must be drawn in metal along the whole column.

The clock gating of the data registers and the gating of the word-line copy by WE_Q were
reviewed in the same way in a scratch copy before they entered the tree, with the rows W5 and W6
above. The CLKD wire load of W5 was added after the review; its delay cells were not. One scratch deck
was run with ``ngspice -b`` at ss_n40C_1v62 and ff_105C_1v98 (schematic, no mismatch). It holds
control, the CE, WE and address registers, the clock gate with its 16 data registers, one write
driver on D0, and 16 ungated registers on CLKI for comparison, all driven through buf_2 cells.
It runs a write, a read, a write and a write with staggered D edges, then 33 WE edges in 25 ps
steps against a second clock buffer. Figures marked "gate deck" come from it.

- In a write right after a read, D_Q settled 1.01 ns after CLK at ss and 0.46 ns at ff, and WEP
  rose 2.51 ns and 1.22 ns after CLK, so D_Q does not move while WEP is high. VDDC, on the side
  that must stay up, kept above 1.60 V (ss) and 1.95 V (ff).
- In the read, the data registers were not loaded, and D_Q moved by less than 5 uV while the D
  pins changed.
- CLKD showed no runt pulse in the WE sweep. The WE register and the clock gate disagreed only
  at a WE edge that already breaks the register's own hold (0.18 ns after CLK at ff on the
  sweep's clock buffer, one 25 ps step), where WE_Q was high with no CLKD pulse, a write of the previous data. The datasheet hold
  of WE must therefore be met with margin.
- Normal reads still release precharge after RWL falls, and the overlap rows of ``read`` and
  ``retention`` integrate every word line against PRE_N over all their reads, so they cover the
  gated copy except in the case of W6.
- Until the first write after power-up the data registers are never clocked. Their state does
  not matter while WEP is low, which keeps the drivers and the assist off.

Review of the first cut
-----------------------

The first cut of every block was reviewed against the specification, and its figures were
reproduced (read at tt, ss and fs, leakage at tt and ff, read SNM at sf with 30 samples). Its
eight findings and where each is covered now:

.. list-table::
   :header-rows: 1
   :widths: 5 35 60

   * - #
     - Finding
     - Fix, and the test or run that covers it
   * - F1
     - Read energy 10.5 pJ at tt against 8 pJ, with the bitlines swung fully before SAE.
     - Sense-amplifier input pair narrowed, the word-line copy fired in writes only, the data
       registers on a clock gate (doc/notes/read-energy-over-limit.md, attempt 3). ``read``
       prints energy_pj by branch and bl_swing_mv; row read_energy. The bitlines still swing
       fully, which the note explains.
   * - F2
     - VG of the word under read rose to 666 mV at ss_n40C_1v62 before its footer conducted.
     - Footer fingers at the access devices' length. ``word_read`` reads one word from its
       settled standby VG through the decoder's driver, 30 mismatch samples at fs_n40C_1v62,
       own row word_read_flips; ``read`` prints vg_read_mv, own row vg_read at every corner.
   * - F3
     - The locked slow corner was hot, and the slow read is cold.
     - Every row at ss_n40C_1v62; ss at 105 C among the crossings (doc/corners.md).
   * - F4
     - qcrit struck only discharges of nodes holding 1.
     - ``qcrit`` bisects both polarities on all four nodes, both data, hold and read, and
       prints bounds for upsets never found (doc/qcrit.md).
   * - F5
     - Replica and control carried their own copies of the decoder's gates.
     - One file for each decoder gate (cells/row_decoder_*.spice), used by the decoder, the
       replica and the word-line copy. ``read`` prints wl_ns, rwl_ns and sae_ns.
   * - F6
     - Read strikes at fixed offsets from the first cut's timing.
     - ``seu`` finds its own word line's and SAE's crossings in a first pass, strikes there in the
       second and prints each strike's time against the word line (strike_wl*_ns,
       strike_sae*_ns).
   * - F7
     - CI took about 185 CPU-minutes.
     - Cheaper retention, seu, qcrit and snm; CPU time in doc/runtime.md from the clean-clone
       runs. With the drawn slice CI took 172.6 CPU-minutes, so the item stays open (ci_time).
   * - F8
     - Six outputs moved in the first write at ss_n40C_1v62.
     - Skewed output latch (doc/notes/outputs-move-in-first-write.md). ``retention`` at every
       corner, own row q_held_in_writes.

Review of the drawn slice
-------------------------

The channel-routed slice, the model, the self-test and the datasheet were reviewed on the landed
macro. Its findings D1 to D10 and where each is covered now:

.. list-table::
   :header-rows: 1
   :widths: 5 35 60

   * - #
     - Finding
     - Fix, and the test or run that covers it
   * - D1
     - The slice's generator placed every device on its own and wired each terminal through
       routing channels, 253 um2 a bit and 82 to 88 fF on each bitline of a column.
     - The cell is one tile, mirrored and abutted four high, with the periphery in tiles of the
       same 6.00 um pitch (doc/layout.md). ``signoff run signoff/column_slice.toml`` prints
       column_slice.area_um2 and the bench ``bitline_cap`` the capacitance of BL and BLB for a
       whole 16-cell column; read_energy and write_time are rows on the extracted slice. Built.
   * - D2
     - The sense amplifier's wiring was lopsided, with a mean offset of 35 mV.
     - The amplifier is a half mirrored about the column's axis, the input pair in a
       two-dimensional common centroid with dummies at both ends of both rows, and the latch NMOS
       widened to 3.0/0.3. sa_offset on both configurations, the own row sa_mean_offset (mean
       within 5 mV at tt_27C_1v80) on both, and the own row mirror_caps (the two nodes of each
       mirror pair within 5% in the extraction) on the slice. Built. The mean offset misses its
       row and is listed in ``signoff/pending`` (doc/notes/packed-slice-attempts.md).
   * - D3
     - The footer fingers were 3.0/0.15, the minimum length.
     - Footer fingers 2.0/0.2, and the access devices at 0.2 so that F2 still holds. ``leakage``
       prints the footered and unfootered figures at every corner, ``read`` vg_read at every
       corner, and ``word_read`` the flips with 30 samples at fs_n40C_1v62. The planted
       footer_length_slip follows the new size. Built.
   * - D4
     - The cell sank about 200 uA, so every read bitline swung fully.
     - Access devices at 0.42/0.2 (about 128 uA at tt_27C_1v80), four conducting replica cells.
       ``read`` prints split_mv and bl_swing_mv at every corner. The bitlines still swing fully
       before the word line falls, and the column branch of the read energy is not split by
       block, because the extracted slice has one VDD. Both are listed in ``signoff/pending``.
       Partly built.
   * - D5
     - The model does not check the read margin.
     - The model prints its read margin, the split at SAE less six offset sigmas and the mean
       offset, and leaves Q unknown in a read without margin. The bench ``model`` measures the
       mean offset on the extracted slice's sense amplifier and takes the sigma from the row
       sa_offset's bound, since its runs carry no mismatch. It prints read_margin_mv at every
       corner, with the own row model_read_margin, and reads once more with a cell current too
       low for the replica's timing, with the own row model_weak_cell_unknown. The footer fault's
       effect on the model comes from ``make model-fault`` (doc/model.md). Built.
   * - D6
     - The self-test bench never exercises the final r0 element.
     - ``bist_bench`` has a seventh case, a coupling fault set by a falling aggressor below its
       victim, which only the final down r0 detects (doc/bist.md). With the planted fault
       march_skips_final_compare, a controller that never compares that element's reads, the
       bench fails that case. Both testbenches end in $fatal on a failed check, so vvp exits 1.
       signoff's fault check counts that exit as no value, so the two logic faults are listed in
       ``signoff/pending`` with a 'tool:' reason, and tests/test_bist_faults.py checks each patch
       on a copy. Built.
   * - D7
     - The datasheet lacks standby current, setup, hold and minimum cycle, and its plots do not
       name their run.
     - The bench ``standby`` parks the whole macro from its standby operating point and prints
       each branch's current, with the own row macro_standby at tt_27C_1v80 and ff_105C_1v98.
       ``make timing`` (outside CI) gives the setup and hold of CE, WE, A and D and the shortest
       period and CLK high phase at ss_n40C_1v62 and ff_105C_1v98 (doc/timing.md). The
       datasheet's table names the clean-clone CI run and each row's view, its plots carry their
       run in their titles, the layout picture has a caption, and the README counts the
       self-test's 72 checks from that run. Built.
   * - D8
     - The layout script was a general router.
     - The tiles are drawn by explicit coordinates and abutted by layout/column_slice.tcl, with
       no search, track assignment or constraint graph (doc/layout.md). DRC and LVS in
       ``signoff run signoff/column_slice.toml``, and the planted layout fault
       input_finger_on_blb caught by LVS. Built. The tile scripts are longer in all than the
       generator they replace, which ``signoff/pending`` lists.
   * - D9
     - The seu bench's read strikes deliver about 8 fC.
     - ``seu`` finds the strike times in a first pass and strikes in a second, with a PWL marker
       for each group whose corners force time points through its strikes
       (doc/notes/read-strikes-short-of-charge.md). Each strike runs through a 0 V source, and
       the bench prints the charge each delivered and the least, with the own row
       strike_charge (12 fC or more) at every corner. Built.
   * - D10
     - A write held its column's inner supply at VSS for the whole WEP.
     - The assist runs on its own strobe WAS, which control ends seven delay gates after WEP
       rises. At tt_27C_1v80, ss_n40C_1v62 and fs_n40C_1v62 VDDC is back only 0.36 to 1.00 ns
       after WEP falls (assist_recovery missed, signoff/pending). ``seu`` strikes A and C of words not
       written with 12 fC in the middle of a write, reads the complement in the next cycle, and
       prints unwritten_c_mv, unwritten_vg_mv, vddc_recovery_ns and vddc_back_before_wep_ns at
       every corner, with the own rows read_after_write and assist_recovery. Built.
   * - D11
     - N3 and N4 were nfet_01v8_lvt, outside the specification's device set, and no check held it.
     - N3, N4 nfet_01v8 3.0/0.15, P1, P2 0.42/0.18, P3, P4 0.42/0.2
       (doc/notes/inner-pull-downs-low-vt.md). tests/test_device_set.py fails on any other kit
       device in cells/. Built.
   * - D12
     - Reads were timed on one phase of the dummy address toggle, and kit cells lacked junctions.
     - ``read`` and ``make timing`` read on both phases, the model keeps the slower read, and kit
       cells are simulated from their extracted layouts. Built.
   * - D13
     - The 14 kit cells inside control were simulated from the kit's plain netlists, without
       junction areas.
     - control is included by the benches, so its kit cells come from their layouts
       (doc/notes/control-kit-cells-plain.md); tests/check_junctions.py checks every run folder.
       Built.
