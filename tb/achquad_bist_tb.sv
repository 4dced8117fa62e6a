// Self-checking testbench of the March C- controller against the model, clean and with memory faults.
`timescale 1ns / 1ps

module bist_case #(
    parameter        KIND              = "none",
    parameter int    ADDRESS           = 0,
    parameter int    BIT               = 0,
    parameter bit    VALUE             = 1'b0,
    parameter int    AGGRESSOR_ADDRESS = 0,
    parameter int    AGGRESSOR_BIT     = 0,
    parameter        TRIGGER           = "rise"
) (
    input  wire        clk,
    input  wire        reset_n,
    input  wire        start,
    output wire        done,
    output wire        pass,
    output wire        fail,
    output wire [3:0]  fail_address,
    output integer     cycles
);

  wire        ce, we;
  wire [3:0]  address;
  wire [15:0] data, q;

  achquad_bist controller (
      .clk(clk), .reset_n(reset_n), .start(start),
      .mem_ce(ce), .mem_we(we), .mem_address(address), .mem_data(data), .mem_q(q),
      .done(done), .pass(pass), .fail(fail), .fail_address(fail_address)
  );

  achquad_faulty #(
      .KIND(KIND), .ADDRESS(ADDRESS), .BIT(BIT), .VALUE(VALUE),
      .AGGRESSOR_ADDRESS(AGGRESSOR_ADDRESS), .AGGRESSOR_BIT(AGGRESSOR_BIT), .TRIGGER(TRIGGER)
  ) macro (
      .CLK(clk), .CE(ce), .WE(we), .A(address), .D(data), .Q(q)
  );

  // Edges from the start edge to the one that raises done
  initial cycles = 0;
  always @(posedge clk)
    if (start)
      cycles <= 0;
    else if (done !== 1'b1)
      cycles <= cycles + 1;

endmodule


module achquad_bist_tb;

  // The model's access time is about 2 ns, so a 20 ns clock leaves Q settled long before the
  // controller samples it one cycle after the read.
  localparam real PERIOD = 20.0;
  localparam int  WORDS = 16;
  localparam int  OPERATIONS = 2 * WORDS * (1 + 2 + 2 + 2 + 2 + 2);  // two backgrounds, idle slot of down r0 included
  localparam int  CYCLES = OPERATIONS + 1;                            // last compare one edge later
  localparam int  WAIT_LIMIT = 2 * CYCLES;
  localparam int  CASES = 7;

  logic clk = 1'b0;
  logic reset_n = 1'b0;
  logic start = 1'b0;
  integer checks = 0;
  integer failures = 0;
  string  run = "";

  always #(PERIOD / 2) clk = !clk;

  // CASES
  wire        done [0:CASES-1];
  wire        pass [0:CASES-1];
  wire        fail [0:CASES-1];
  wire [3:0]  fail_address [0:CASES-1];
  integer     cycles [0:CASES-1];

  bist_case #(.KIND("none")) clean (
      .clk(clk), .reset_n(reset_n), .start(start), .done(done[0]), .pass(pass[0]),
      .fail(fail[0]), .fail_address(fail_address[0]), .cycles(cycles[0]));

  bist_case #(.KIND("stuck_at"), .ADDRESS(12), .BIT(9), .VALUE(1'b1)) stuck_at (
      .clk(clk), .reset_n(reset_n), .start(start), .done(done[1]), .pass(pass[1]),
      .fail(fail[1]), .fail_address(fail_address[1]), .cycles(cycles[1]));

  // Cell 10 bit 14 cannot rise from 0 to 1
  bist_case #(.KIND("transition"), .ADDRESS(10), .BIT(14), .VALUE(1'b1)) transition (
      .clk(clk), .reset_n(reset_n), .start(start), .done(done[2]), .pass(pass[2]),
      .fail(fail[2]), .fail_address(fail_address[2]), .cycles(cycles[2]));

  // A rise of word 2 bit 1 writes 0 into word 9 bit 0. Both cells hold 0 in the checkerboard
  // too, so only the read of down r1 w0 finds it.
  bist_case #(.KIND("coupling"), .ADDRESS(9), .BIT(0), .VALUE(1'b0),
              .AGGRESSOR_ADDRESS(2), .AGGRESSOR_BIT(1)) coupling (
      .clk(clk), .reset_n(reset_n), .start(start), .done(done[3]), .pass(pass[3]),
      .fail(fail[3]), .fail_address(fail_address[3]), .cycles(cycles[3]));

  // Bits 3 and 4 of word 6 read as their AND, which the solid background never shows
  bist_case #(.KIND("bridge"), .ADDRESS(6), .BIT(3), .AGGRESSOR_ADDRESS(6),
              .AGGRESSOR_BIT(4)) bridge (
      .clk(clk), .reset_n(reset_n), .start(start), .done(done[4]), .pass(pass[4]),
      .fail(fail[4]), .fail_address(fail_address[4]), .cycles(cycles[4]));

  // A1 stuck at 0, so words 2 and 3 alias 0 and 1, and many words fail after the first
  bist_case #(.KIND("address"), .BIT(1), .VALUE(1'b0)) address (
      .clk(clk), .reset_n(reset_n), .start(start), .done(done[5]), .pass(pass[5]),
      .fail(fail[5]), .fail_address(fail_address[5]), .cycles(cycles[5]));

  // A fall of word 5 bit 12 writes 1 into word 14 bit 3. The victim is forced in up r1 w0 while
  // it still holds 1, and in down r1 w0 after its own w0, so only the final down r0 finds it.
  bist_case #(.KIND("coupling"), .ADDRESS(14), .BIT(3), .VALUE(1'b1),
              .AGGRESSOR_ADDRESS(5), .AGGRESSOR_BIT(12), .TRIGGER("fall")) coupling_fall (
      .clk(clk), .reset_n(reset_n), .start(start), .done(done[6]), .pass(pass[6]),
      .fail(fail[6]), .fail_address(fail_address[6]), .cycles(cycles[6]));

  // CHECKS
  task automatic check(input string label, input string name, input logic [31:0] got,
                       input logic [31:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("%-10s %-13s %-13s got %0d, expected %0d: FAIL", run, label, name, got, want);
    end else begin
      $display("%-10s %-13s %-13s %0d: ok", run, label, name, got);
    end
  endtask

  task automatic check_case(input int index, input string label, input bit want_fail,
                            input int want_address);
    check(label, "done", done[index], 1);
    check(label, "pass", pass[index], !want_fail);
    check(label, "fail", fail[index], want_fail);
    check(label, "fail_address", fail_address[index], want_address);
    check(label, "cycles", cycles[index], CYCLES);
  endtask

  function automatic bit all_done();
    for (int index = 0; index < CASES; index++)
      if (done[index] !== 1'b1)
        return 0;
    return 1;
  endfunction

  function automatic bit all_cleared();
    for (int index = 0; index < CASES; index++)
      if (done[index] !== 1'b0 || pass[index] !== 1'b0 || fail[index] !== 1'b0)
        return 0;
    return 1;
  endfunction

  task automatic run_test(input string name);
    run = name;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    check("all", "cleared", all_cleared(), 1);

    for (int wait_cycles = 0; wait_cycles < WAIT_LIMIT && !all_done(); wait_cycles++)
      @(negedge clk);
    @(negedge clk);

    check_case(0, "clean", 0, 0);
    check_case(1, "stuck_at", 1, 12);
    check_case(2, "transition", 1, 10);
    check_case(3, "coupling", 1, 9);
    check_case(4, "bridge", 1, 6);
    check_case(5, "address", 1, 2);
    check_case(6, "coupling_fall", 1, 14);
  endtask

  // SEQUENCE
  // The second run starts from the results of the first, so start must clear them
  initial begin
    repeat (3) @(negedge clk);
    reset_n = 1'b1;
    run_test("first");
    run_test("second");

    // vvp exits 0 after $finish even when checks have failed, so a failure ends in $fatal
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "%0d of %0d checks failed", failures, checks);
    $finish;
  end

endmodule
