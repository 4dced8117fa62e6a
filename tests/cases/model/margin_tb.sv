// Read-margin testbench of the achquad model, one word written and read twice.
`timescale 1ns / 1fs

module margin_tb;

  localparam real PERIOD = 10.0;
  localparam logic [3:0] ADDRESS = 4'd5;
  localparam logic [15:0] WORD = 16'hA5C3;

  logic clock = 0, enable = 0, write = 0;
  logic [3:0] address = 0;
  logic [15:0] data = 0;
  wire [15:0] q;
  integer correct_reads = 0;
  integer unknown_reads = 0;
  integer known_values = 0;     // values of Q with no unknown bit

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

  always #(PERIOD / 2) clock = ~clock;

  always @(q)
    if (!$isunknown(q))
      known_values++;

  initial begin
    // write
    @(negedge clock);
    enable = 1;
    write = 1;
    address = ADDRESS;
    data = WORD;

    // two reads, each judged one nanosecond after its access time
    @(negedge clock);
    write = 0;
    repeat (2) begin
      @(posedge clock);
      #(dut.access_time * 1.0e9 + 1.0);
      if (q === WORD)
        correct_reads++;
      else if (q === 'x)
        unknown_reads++;
    end

    $display("read_margin = %0.12e", dut.read_margin);
    $display("correct_reads = %0d", correct_reads);
    $display("unknown_reads = %0d", unknown_reads);
    $display("known_values = %0d", known_values);
    $finish;
  end

endmodule
