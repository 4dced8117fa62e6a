// Reset test of the March C- controller: no output may be unknown after reset.
`timescale 1ns / 1ps

module achquad_bist_reset_tb;

  localparam real PERIOD = 20.0;

  logic        clk = 1'b0;
  logic        reset_n = 1'bx;
  logic        start = 1'bx;
  logic [15:0] mem_q = 'x;

  wire        mem_ce, mem_we, done, pass, fail;
  wire [3:0]  mem_address, fail_address;
  wire [15:0] mem_data;

  integer unknown_outputs = 0;

  always #(PERIOD / 2) clk = !clk;

  achquad_bist dut (
      .clk(clk), .reset_n(reset_n), .start(start),
      .mem_ce(mem_ce), .mem_we(mem_we), .mem_address(mem_address), .mem_data(mem_data),
      .mem_q(mem_q), .done(done), .pass(pass), .fail(fail), .fail_address(fail_address)
  );

  // Counts every output bit that is x or z
  task automatic count_unknown(input string phase);
    logic [28:0] outputs;
    int unknown = 0;
    outputs = {mem_ce, mem_we, mem_address, mem_data, done, pass, fail, fail_address};
    foreach (outputs[index])
      if ($isunknown(outputs[index]))
        unknown++;
    $display("%-22s %0d unknown output bits of %0d", phase, unknown, $bits(outputs));
    unknown_outputs += unknown;
  endtask

  initial begin
    // RESET WITH UNKNOWN INPUTS
    #(PERIOD / 4);
    reset_n = 1'b0;
    repeat (2) @(negedge clk);
    count_unknown("in reset");

    // RELEASE, START HELD LOW
    // mem_q stays unknown, since an idle controller must not sample it
    reset_n = 1'b1;
    start = 1'b0;
    repeat (3) @(negedge clk);
    count_unknown("after release");

    // vvp exits 0 after $finish whatever was counted, so unknown outputs end in $fatal
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0)
      $fatal(1, "%0d output bits unknown", unknown_outputs);
    $finish;
  end

endmodule
