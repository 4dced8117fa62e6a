// Known-answer testbench of the achquad model, two words written and read back.
`timescale 1ns / 1fs

module achquad_tb;

  localparam real PERIOD = 10.0;
  localparam logic [15:0] FIRST = 16'hA5C3;
  localparam logic [15:0] SECOND = 16'h3C5A;

  real half_period = PERIOD / 2;
  logic clock = 0, enable = 0, write = 0;
  logic [3:0] address = 0;
  logic [15:0] data = 0;
  wire [15:0] q;
  integer errors = 0;
  integer q_changes = 0;
  logic [15:0] q_before;
  realtime edge_time, settle_time, later_edge;

  achquad dut (
      .CLK(clock), .CE(enable), .WE(write),
      .A0(address[0]), .A1(address[1]), .A2(address[2]), .A3(address[3]),
      .D0(data[0]), .D1(data[1]), .D2(data[2]), .D3(data[3]),
      .D4(data[4]), .D5(data[5]), .D6(data[6]), .D7(data[7]),
      .D8(data[8]), .D9(data[9]), .D10(data[10]), .D11(data[11]),
      .D12(data[12]), .D13(data[13]), .D14(data[14]), .D15(data[15]),
      .Q0(q[0]), .Q1(q[1]), .Q2(q[2]), .Q3(q[3]), .Q4(q[4]), .Q5(q[5]), .Q6(q[6]), .Q7(q[7]),
      .Q8(q[8]), .Q9(q[9]), .Q10(q[10]), .Q11(q[11]), .Q12(q[12]), .Q13(q[13]), .Q14(q[14]),
      .Q15(q[15]),
      .VDD(1'b1), .VSS(1'b0)
  );

  always #(half_period) clock = ~clock;

  // A wrong parameter can stretch the access to seconds, so the run is bounded in cycles.
  initial begin
    #(100 * PERIOD);
    $fatal(1, "testbench ran past 100 cycles");
  end

  always @(q) begin
    q_changes++;
    if (!$isunknown(q))
      settle_time = $realtime;
  end

  task automatic check(bit condition, string what);
    if (!condition) begin
      errors++;
      $display("error at %0.3f ns: %s (q = %h)", $realtime, what, q);
    end
  endtask

  // Inputs change on the falling edge, half a period away from the sampling edge.
  task automatic cycle(logic enable_value, logic write_value, logic [3:0] address_value,
                       logic [15:0] data_value);
    @(negedge clock);
    enable = enable_value;
    write = write_value;
    address = address_value;
    data = data_value;
    q_before = q;
    @(posedge clock);
    edge_time = $realtime;

    // After #0 every blocking update of the edge has settled, and nonblocking ones have not.
    #0 check(q === q_before, "q moved before the nonblocking updates of the edge");
  endtask

  task automatic read_back(logic [3:0] address_value, logic [15:0] expected);
    cycle(1, 0, address_value, 16'h0000);
    #0.001 check(q === 'x, "q is not unknown after the read edge");
    #(dut.access_time * 1.0e9 - 0.002) check(q === 'x, "q settled before the access time");
    #0.002 check(q === expected, $sformatf("q is not the word %h", expected));
    $display("measured_access_ns = %0.6f", settle_time - edge_time);
  endtask

  task automatic read_lost(logic [3:0] address_value);
    cycle(1, 0, address_value, 16'h0000);
    #(dut.access_time * 1.0e9 + 0.001) check(q === 'x, "a lost word was read as known");
  endtask

  initial begin
    // two words
    cycle(1, 1, 4'd5, FIRST);
    cycle(1, 1, 4'd10, SECOND);
    check(q === 'x, "a write moved q before any read");

    read_back(4'd5, FIRST);
    read_back(4'd10, SECOND);

    // held through idle cycles and writes
    q_changes = 0;
    cycle(0, 0, 4'd5, 16'hFFFF);
    cycle(1, 1, 4'd10, ~SECOND);
    cycle(1, 1, 4'd5, ~FIRST);
    cycle(0, 1, 4'd10, 16'h0000);
    @(negedge clock);
    check(q_changes == 0 && q === SECOND, "q moved in an idle or write cycle");

    read_back(4'd10, ~SECOND);

    // reads closer together than the access time
    cycle(0, 0, 4'd0, 16'h0000);
    half_period = 1.5;
    cycle(1, 0, 4'd5, 16'h0000);
    cycle(1, 0, 4'd10, 16'h0000);
    later_edge = edge_time;
    cycle(0, 0, 4'd10, 16'h0000);
    check(q === 'x, "an overtaken read drove q");
    #(later_edge + dut.access_time * 1.0e9 + 0.001 - $realtime);
    check(q === ~SECOND, "q is not the word of the later read");
    half_period = PERIOD / 2;

    // unknown controls and address
    cycle(1'bx, 0, 4'd10, 16'h0000);
    #0.001 check(q === 'x, "q held through a cycle that may have read");
    read_back(4'd10, ~SECOND);
    cycle(1, 1'bx, 4'd5, 16'h0000);
    #0.001 check(q === 'x, "q held through a cycle that may have read");
    read_lost(4'd5);
    read_back(4'd10, ~SECOND);
    cycle(1, 1, 4'bxx00, 16'h0000);
    read_lost(4'd10);
    cycle(0, 0, 4'd0, 16'h0000);

    $display("access_time = %0.12e", dut.access_time);
    $display("split_at_sae = %0.12e", dut.split_at_sae);
    $display("read_margin = %0.12e", dut.read_margin);
    $display("bitline_swing = %0.12e", dut.bitline_swing);
    $display("column_energy = %0.12e", dut.column_energy);
    $display("read_energy = %0.12e", dut.read_energy);
    $display("leakage_footered = %0.12e", dut.leakage_footered);
    $display("leakage_unfootered = %0.12e", dut.leakage_unfootered);
    $display("reads = %0d", dut.reads);
    $display("energy_total = %0.12e", dut.energy_total);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
