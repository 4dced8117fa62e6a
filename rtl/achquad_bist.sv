// March C- self-test controller for the achquad macro, over a solid and a checkerboard background.
module achquad_bist (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        start,
    output logic        mem_ce,
    output logic        mem_we,
    output logic [3:0]  mem_address,
    output logic [15:0] mem_data,
    input  logic [15:0] mem_q,
    output logic        done,
    output logic        pass,
    output logic        fail,
    output logic [3:0]  fail_address
);

  // MARCH ELEMENTS
  // Elements 0 to 5 are up w0, up r0 w1, up r1 w0, down r0 w1, down r1 w0, down r0. Each visits
  // a word in a read slot and a write slot. The last element leaves its write slot idle, so Q is
  // never sampled on the edge of another read, where the macro may already be changing it.
  localparam logic [5:0] READS      = 6'b111110;  // elements that open with a read
  localparam logic [5:0] WRITES     = 6'b011111;  // elements that close with a write
  localparam logic [5:0] DOWN       = 6'b111000;  // elements that count the address down
  localparam logic [5:0] READ_ONES  = 6'b010100;  // r1 elements
  localparam logic [5:0] WRITE_ONES = 6'b001010;  // w1 elements

  // SEQUENCER STATE
  logic       running;
  logic       draining;
  logic       checkerboard;
  logic [2:0] element;
  logic       write_slot;
  logic [3:0] word;

  // COMPARE PIPELINE
  logic        read_issued;     // the pins hold a read
  logic        read_sampled;    // the macro took a read on the last edge
  logic [15:0] expected;
  logic [3:0]  expected_address;

  // SLOT DECODE
  logic        slot_read, slot_write, slot_value, descending;
  logic        last_word, last_element, final_slot;
  logic [15:0] background, slot_data;
  logic [2:0]  next_element;
  logic [3:0]  next_word;

  assign descending = DOWN[element];
  assign slot_read  = !write_slot && READS[element];
  assign slot_write = write_slot && WRITES[element];
  assign slot_value = write_slot ? WRITE_ONES[element] : READ_ONES[element];

  assign background = !checkerboard ? 16'h0000 : word[0] ? 16'hAAAA : 16'h5555;
  assign slot_data  = background ^ {16{slot_value}};

  assign last_word    = descending ? (word == 4'd0) : (word == 4'd15);
  assign last_element = element == 3'd5;
  assign final_slot   = write_slot && last_word && last_element && checkerboard;
  assign next_element = !last_word ? element : last_element ? 3'd0 : element + 3'd1;

  // The address turns at the ends of up r1 w0 and down r0, and wraps elsewhere
  assign next_word = (last_word && (element == 3'd2 || last_element)) ? word :
                     descending ? word - 4'd1 : word + 4'd1;

  // RESULT
  logic mismatch, fail_next;

  assign mismatch  = read_sampled & (|(mem_q ^ expected));
  assign fail_next = fail | mismatch;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      running          <= 1'b0;
      draining         <= 1'b0;
      checkerboard     <= 1'b0;
      element          <= 3'd0;
      write_slot       <= 1'b0;
      word             <= 4'd0;
      mem_ce           <= 1'b0;
      mem_we           <= 1'b0;
      mem_address      <= 4'd0;
      mem_data         <= 16'h0000;
      read_issued      <= 1'b0;
      read_sampled     <= 1'b0;
      expected         <= 16'h0000;
      expected_address <= 4'd0;
      done             <= 1'b0;
      pass             <= 1'b0;
      fail             <= 1'b0;
      fail_address     <= 4'd0;
    end else begin
      // PINS
      mem_ce      <= running && (slot_read || slot_write);
      mem_we      <= running && slot_write;
      mem_address <= word;
      mem_data    <= slot_data;
      read_issued <= running && slot_read;

      // The data pins carry the expected word during a read, since the macro ignores D then
      read_sampled     <= read_issued;
      expected         <= mem_data;
      expected_address <= mem_address;

      // COMPARE
      fail <= fail_next;
      if (mismatch && !fail)
        fail_address <= expected_address;

      // SEQUENCE
      if (running) begin
        if (!write_slot) begin
          write_slot <= 1'b1;
        end else begin
          write_slot <= !READS[next_element];
          element    <= next_element;
          word       <= next_word;
          if (last_word && last_element)
            checkerboard <= 1'b1;
        end
        if (final_slot) begin
          running  <= 1'b0;
          draining <= 1'b1;
        end
      end

      // The last compare retires on the edge after the final slot
      if (draining) begin
        draining <= 1'b0;
        done     <= 1'b1;
        pass     <= !fail_next;
      end

      if (start && !running && !draining) begin
        running      <= 1'b1;
        checkerboard <= 1'b0;
        element      <= 3'd0;
        write_slot   <= !READS[0];
        word         <= 4'd0;
        done         <= 1'b0;
        pass         <= 1'b0;
        fail         <= 1'b0;
        fail_address <= 4'd0;
      end
    end
  end

endmodule
