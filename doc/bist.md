# March C- self-test controller

The controller (rtl/achquad_bist.sv) tests all 16 words of the macro with March C-, first over a
solid background and then over a checkerboard. It drives CE, WE, A and D from its own registers,
one operation a cycle, and compares Q with the expected word one cycle after the edge on which the
macro took the read. The macro and the controller share one clock, which runs at 20 ns.

## Algorithm

A test applies March C- over two backgrounds, and each has these six elements:

| Element | Order | Operations |
|---|---|---|
| 0 | up | w0 |
| 1 | up | r0, w1 |
| 2 | up | r1, w0 |
| 3 | down | r0, w1 |
| 4 | down | r1, w0 |
| 5 | down | r0, idle |

Over the solid background, 0 is the word 0x0000. Over the checkerboard, 0 is 0x5555 in even
words and 0xAAAA in odd words, and 1 is always the complement of 0. The checkerboard puts unequal
values in neighbouring bits of a word, which the solid background never does.

Each element visits a word in a read slot and a write slot. An element without a read skips its
read slot. The last element leaves its write slot idle, so two reads never follow each other. We
need that gap because Q is sampled on the edge after the read, and the model makes Q unknown on
the edge of every read. A whole test takes 353 cycles from the edge that samples start to the edge
that raises done (352 slots and one more edge for the last compare).

The test always runs to its end. The first miscompare raises fail and stores the failing word in
fail_address, and both are held to the end. Done is then raised, with pass high only if no read
failed. A new start is taken once done is high.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | clock, shared with the macro's CLK |
| reset_n | input | 1 | asynchronous reset, active low |
| start | input | 1 | starts a test when sampled high while no test runs |
| mem_ce, mem_we | output | 1 each | the macro's CE and WE |
| mem_address | output | 4 | the macro's A3..A0 |
| mem_data | output | 16 | the macro's D15..D0, which carry the expected word during a read |
| mem_q | input | 16 | the macro's Q15..Q0 |
| done | output | 1 | the test has ended |
| pass | output | 1 | the test has ended with no failing read |
| fail | output | 1 | a read has failed, held until the next start |
| fail_address | output | 4 | word of the first failing read, held until the next start |

An unknown Q at the compare makes fail and pass unknown. The testbench therefore catches a clock too
fast for the access time instead of reading it as a pass.

## Testbench

The self-checking testbench (tb/achquad_bist_tb.sv) runs seven controllers side by side, each against
the model (model/achquad.sv) with the round typical values of tests/cases/bist/typical.params. A
wrapper in the testbench (tb/achquad_faulty.sv) plants one memory fault between the model and the
controller. The faulty cell keeps its own state in the wrapper and replaces the model's bit when its
word is read, so neither the model nor the controller holds a switch.

| Case | Fault | Found by | Expected |
|---|---|---|---|
| clean | none | | pass |
| stuck_at | word 12 bit 9 stuck at 1 | r0 of up r0 w1 | fail at word 12 |
| transition | word 10 bit 14 cannot rise | r1 of up r1 w0 | fail at word 10 |
| coupling | a rise of word 2 bit 1 writes 0 into word 9 bit 0 | r1 of down r1 w0 only | fail at word 9 |
| bridge | bits 3 and 4 of word 6 read as their AND | checkerboard only | fail at word 6 |
| address | address line A1 stuck at 0 | r0 of up r0 w1 on word 2, many words after it | fail at word 2 |
| coupling_fall | a fall of word 5 bit 12 writes 1 into word 14 bit 3 | r0 of down r0 only | fail at word 14 |

Each case checks done, pass, fail, fail_address and the count of 353 cycles. The test is run twice,
and the second start must clear the results of the first before the same checks are made again. Both
cells of the coupling case hold 0 in the checkerboard too, so no other read of the test finds it. The
address case fails at many words, so it also shows that fail_address keeps the first.

The coupling_fall case is the only one that the final down r0 alone detects. Its aggressor lies below
its victim, and both cells hold 0 for a logical 0 in the checkerboard too, so the same reasoning holds
for both backgrounds:
- The aggressor falls only in its w0 of up r1 w0 and of down r1 w0.
- In up r1 w0 the victim is visited after the aggressor. It then holds 1 from up r0 w1, so the
  forced 1 is read as expected, and its own w0 clears it.
- In down r1 w0 the victim is visited first and already holds 0 when the aggressor falls. No
  element writes the victim again before down r0, which reads 1 where 0 is expected.

Over the solid background, a falling aggressor below its victim that forces 0, or one above its
victim, is found by an earlier read, which is why the case is placed this way.

The reset test (tb/achquad_bist_reset_tb.sv) holds reset_n low with start and mem_q unknown, then
releases it with start low and mem_q still unknown. It counts the output bits that are x or z at
both points and prints the sum as unknown_outputs.

Both testbenches run with `signoff sim signoff/achquad.toml bist_bench --corner tt_27C_1v80` and
likewise for bist_reset. The corner name is nominal, because neither testbench depends on it. On
the model with those round values, in the working tree of 2026-12-25, they print checks = 72 with
failures = 0, and unknown_outputs = 0.

## Failures and exit status

The testbench prints the number of checks it made as checks and the number that failed as failures.
Icarus's vvp (version 13) exits 0 after $finish, even when $error has been called, and exits 1 after
$fatal. The testbench therefore ends with $fatal when any check has failed, so a failing run can never
look like a clean exit. The reset test ends the same way when any output bit is unknown. A run that
stops early prints no failures line, and its row then has no value.

## Planted controller faults

Each planted fault is a patch that is applied to a copy of the project, never a switch in the
controller:

| Fault | Change | bist_bench on the copy |
|---|---|---|
| tests/faults/march_skips_read.patch | the read bit of element 4 cleared, so down r1 w0 runs as down w0 and every case ends 32 cycles early | failures = 20, exit 1 |
| tests/faults/march_skips_final_compare.patch | the reads of down r0 still reach the macro but are never compared | failures = 6, exit 1 |

Both figures come from the bench's command in signoff/achquad.toml (iverilog and vvp, on the model
with the round values), run in copies of the working tree of 2026-12-25 with the patch applied.
`signoff sim` on the same copies reports the bist_bench row as not measured, because the run exits 1
and prints FATAL. The coupling case is missed under the first fault, and the coupling_fall case under
the second. signoff's fault check counts such a run as giving no value, not as a row that went from
pass to fail, so it does not count either fault as caught, and `signoff/pending` lists both with a
reason that starts with 'tool:'. tests/test_bist_faults.py stands in: it applies each patch to a copy,
runs the same iverilog and vvp commands, and checks the exit status, the failures and the case that
fails.

## Stock flow

scripts/bist_flow.sh runs the stock ORFS flow on sky130hd (flow/achquad_bist) into build/bist_flow,
then times the routed netlist with OpenSTA, its OpenRCX parasitics and a 5 % derate at two
sky130_fd_sc_hd Liberty corners: ss_100C_1v60 and ff_n40C_1v95. The flow repairs both corners
together, with a hold margin of 0.25 ns.

The constraints (flow/achquad_bist/constraint.sdc) are:
- Q arrives at most 6 ns after the edge (the specification's access limit), and may change right at the edge.
- Every macro input has 1 ns of setup. CE, WE and A have 0.2 ns of hold, and D has 1 ns, because the macro's data registers are clocked through its clock gate. These are budgets, since the macro's input timing has not been measured.
- start and reset_n arrive 4 ns after the edge, and done, pass, fail and fail_address are needed 4 ns before the next one.

The figures below come from `signoff sim signoff/achquad.toml bist_flow --corner tt_27C_1v80`.
The corner name is nominal, since the script sets its own corners. They are taken from the routed
standard-cell layout with extracted parasitics, not from the model or the macro's transistors.

| Figure | Value |
|---|---|
| route_violations | 0 |
| setup_slack_slow_ns | 6.502 |
| hold_slack_slow_ns | 0.947 |
| setup_slack_fast_ns | 11.345 |
| hold_slack_fast_ns | 0.231 |

The same run gives 320 cells besides the fillers, 34 of them registers, on a die of 5861 um2.
The flow adds 100 buffers, 52 of them delay cells for hold at the inputs and at D. Synthesis
merges the data registers to two, because every bit of a background word is one of two values.
