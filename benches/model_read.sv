// The read bench's sequence on the model: word 15 written and read with 0, 1 and 0.
`timescale 1ns / 1fs

module model_read;

  localparam real PERIOD = 10.0;
  localparam real HIGH = 5.0;
  localparam real START = 6.0;
  localparam real SETUP = 4.0;
  localparam int CYCLES = 6;
  localparam logic [3:0] WORD = 4'd15;

  logic clock = 0, enable = 0, write = 0;
  logic [3:0] address = '0;
  logic [15:0] data = '0;
  wire [15:0] q;

  achquad dut (
      .CLK(clock), .CE(enable), .WE(write),
      .A0(address[0]), .A1(address[1]), .A2(address[2]), .A3(address[3]),
      .D0(data[0]), .D1(data[1]), .D2(data[2]), .D3(data[3]), .D4(data[4]), .D5(data[5]), .D6(data[6]),
      .D7(data[7]), .D8(data[8]), .D9(data[9]), .D10(data[10]), .D11(data[11]), .D12(data[12]),
      .D13(data[13]), .D14(data[14]), .D15(data[15]),
      .Q0(q[0]), .Q1(q[1]), .Q2(q[2]), .Q3(q[3]), .Q4(q[4]), .Q5(q[5]), .Q6(q[6]), .Q7(q[7]), .Q8(q[8]),
      .Q9(q[9]), .Q10(q[10]), .Q11(q[11]), .Q12(q[12]), .Q13(q[13]), .Q14(q[14]), .Q15(q[15]),
      .VDD(1'b1), .VSS(1'b0));

  // SEQUENCE: write 0, read, write 1, read, write 0, read
  function automatic bit is_write(int cycle);
    return cycle % 2 == 0;
  endfunction

  function automatic logic [15:0] word_of(int cycle);
    return (cycle / 2) % 2 ? 16'hFFFF : 16'h0000;
  endfunction

  real last_change = 0.0;
  int known_values = 0;
  always @(q) begin
    last_change = $realtime;
    if (!$isunknown(q))
      known_values++;
  end

  real access = 0.0;
  int checked = 0;
  int unknown_reads = 0;
  bit expect_unknown;

  initial begin
    // With +expect_unknown the parameters leave the read without margin, and Q must stay unknown
    expect_unknown = $test$plusargs("expect_unknown");

    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      #(START + cycle * PERIOD - SETUP - $realtime);
      enable = 1;
      write = is_write(cycle);
      address = WORD;
      if (is_write(cycle))
        data = word_of(cycle);

      #(SETUP);
      clock = 1;
      #(HIGH);
      clock = 0;

      if (!is_write(cycle)) begin
        #(PERIOD - HIGH - SETUP - 0.1);
        if (expect_unknown) begin
          if (q === 'x)
            unknown_reads++;
        end else begin
          if (q !== word_of(cycle - 1))
            $fatal(1, "model_read: read in cycle %0d gave %h against %h", cycle, q, word_of(cycle - 1));

          // The read bench takes its access from the reads of 1 and 0 that follow a write of the other value
          if (cycle >= 3) begin
            if (last_change - (START + cycle * PERIOD) > access)
              access = last_change - (START + cycle * PERIOD);
            checked++;
          end
        end
      end
    end

    $display("model_read_margin_mv = %.1f", dut.read_margin * 1.0e3);
    if (expect_unknown) begin
      $display("model_q_unknown = %0d", unknown_reads == CYCLES / 2 && known_values == 0);
      $finish;
    end

    if (checked != 2)
      $fatal(1, "model_read: %0d reads timed, 2 expected", checked);
    $display("model_access_ns = %.4f", access);
    $display("model_read_energy_pj = %.4f", dut.read_energy * 1.0e12);
    $display("model_column_energy_pj = %.4f", dut.column_energy * 1.0e12);
    $display("model_split_mv = %.1f", dut.split_at_sae * 1.0e3);
    $display("model_bl_swing_mv = %.1f", dut.bitline_swing * 1.0e3);
    $display("model_leakage_ua = %.6f", dut.leakage_footered * 1.0e6);
    $display("model_leakage_unfootered_ua = %.6f", dut.leakage_unfootered * 1.0e6);
    $finish;
  end

endmodule
