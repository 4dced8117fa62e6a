// Timed real-number model of the achquad macro, composed from block runs at one corner.
`timescale 1ns / 1fs

module achquad (
    input  wire CLK, CE, WE,
    input  wire A0, A1, A2, A3,
    input  wire D0, D1, D2, D3, D4, D5, D6, D7, D8, D9, D10, D11, D12, D13, D14, D15,
    output wire Q0, Q1, Q2, Q3, Q4, Q5, Q6, Q7, Q8, Q9, Q10, Q11, Q12, Q13, Q14, Q15,
    input  wire VDD, VSS
);

  localparam int WORDS = 16;
  localparam int BITS = 16;
  localparam int NAMES = 20;

  // PARAMETERS, SI UNITS
  real vdd;
  real t_clock, t_decode, t_wordline, t_split, t_sense, t_output;
  real t_wordline_on;
  real i_cell, c_bitline;
  real sa_offset_sigma, sa_offset_mean;
  real e_reg, e_ctrl, e_replica, e_row, e_sense, e_out;
  real i_leak_word_footered, i_leak_word_unfootered;

  // DERIVED FIGURES
  real access_time;           // s, clock edge to Q
  real split_at_sae;          // V
  real read_margin;           // V, split at SAE less the offset
  real bitline_swing;         // V
  real column_energy;         // J, all 16 columns
  real read_energy;           // J
  real leakage_footered;      // A, 16 words
  real leakage_unfootered;    // A, VG held at VSS

  // READ RECORD
  integer reads = 0;
  real energy_total = 0.0;    // J

  string params_file;
  string names [0:NAMES-1];
  real values [0:NAMES-1];
  bit seen [0:NAMES-1];

  logic [BITS-1:0] memory [0:WORDS-1];
  logic [BITS-1:0] q = 'x;
  integer read_serial = 0;

  wire [3:0] address = {A3, A2, A1, A0};
  wire [BITS-1:0] data = {D15, D14, D13, D12, D11, D10, D9, D8, D7, D6, D5, D4, D3, D2, D1, D0};
  assign {Q15, Q14, Q13, Q12, Q11, Q10, Q9, Q8, Q7, Q6, Q5, Q4, Q3, Q2, Q1, Q0} = q;

  // PARAMETER FILE
  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_sign(byte character);
    return character == "+" || character == "-";
  endfunction

  function automatic int digit_run(string text, int position);
    int count = 0;
    while (position + count < text.len() && is_digit(text[position + count]))
      count++;
    return count;
  endfunction

  // A value is a plain decimal number, so a unit suffix such as 1.2n is refused.
  function automatic bit is_number(string text);
    int position = 0;
    int digits;
    if (is_sign(text[position]))
      position++;
    digits = digit_run(text, position);
    position += digits;
    if (position < text.len() && text[position] == ".") begin
      position++;
      digits += digit_run(text, position);
      position += digit_run(text, position);
    end
    if (digits == 0)
      return 0;

    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && is_sign(text[position]))
        position++;
      digits = digit_run(text, position);
      if (digits == 0)
        return 0;
      position += digits;
    end
    return position == text.len();
  endfunction

  function automatic int index_of(string name);
    for (int index = 0; index < NAMES; index++)
      if (names[index] == name)
        return index;
    return -1;
  endfunction

  function automatic real param(string name);
    int index = index_of(name);
    if (!seen[index])
      $fatal(1, "achquad: %s: %s is missing", params_file, name);
    return values[index];
  endfunction

  function automatic real positive(string name);
    real value = param(name);
    if (value <= 0.0)
      $fatal(1, "achquad: %s: %s must be above zero", params_file, name);
    return value;
  endfunction

  task automatic read_params;
    int descriptor, count, index, line_number;
    string line, name, value, extra;
    real number;

    if (!$value$plusargs("achquad_params=%s", params_file))
      $fatal(1, "achquad: no parameter file, give +achquad_params=FILE");
    descriptor = $fopen(params_file, "r");
    if (descriptor == 0)
      $fatal(1, "achquad: %s: cannot open the parameter file", params_file);

    line_number = 0;
    while ($fgets(line, descriptor) != 0) begin
      line_number++;
      for (int position = 0; position < line.len(); position++)
        if (line[position] == "#") begin
          line = line.substr(0, position - 1);
          break;
        end
      name = "";
      value = "";
      extra = "";
      count = $sscanf(line, "%s %s %s", name, value, extra);
      if (count <= 0 || name == "")
        continue;
      index = index_of(name);
      if (index < 0)
        $fatal(1, "achquad: %s line %0d: unknown name %s", params_file, line_number, name);
      if (seen[index])
        $fatal(1, "achquad: %s line %0d: %s is repeated", params_file, line_number, name);
      if (count != 2 || !is_number(value) || $sscanf(value, "%g", number) != 1)
        $fatal(1, "achquad: %s line %0d: %s has no single number as its value", params_file,
               line_number, name);
      values[index] = number;
      seen[index] = 1;
    end
    $fclose(descriptor);
  endtask

  initial begin
    names = '{"vdd", "t_clock", "t_decode", "t_wordline", "t_split", "t_sense", "t_output",
              "t_wordline_on", "i_cell", "c_bitline", "e_reg", "e_ctrl", "e_replica", "e_row",
              "e_sense", "e_out", "i_leak_word_footered", "i_leak_word_unfootered",
              "sa_offset_sigma", "sa_offset_mean"};
    read_params();

    vdd = positive("vdd");
    t_clock = positive("t_clock");
    t_decode = positive("t_decode");
    t_wordline = positive("t_wordline");
    t_split = positive("t_split");
    t_sense = positive("t_sense");
    t_output = positive("t_output");
    t_wordline_on = positive("t_wordline_on");
    i_cell = positive("i_cell");
    c_bitline = positive("c_bitline");
    e_reg = param("e_reg");
    e_ctrl = param("e_ctrl");
    e_replica = param("e_replica");
    e_row = param("e_row");
    e_sense = param("e_sense");
    e_out = param("e_out");
    i_leak_word_footered = param("i_leak_word_footered");
    i_leak_word_unfootered = param("i_leak_word_unfootered");
    sa_offset_sigma = positive("sa_offset_sigma");
    sa_offset_mean = param("sa_offset_mean");

    // EQUATIONS
    access_time = t_clock + t_decode + t_wordline + t_split + t_sense + t_output;
    split_at_sae = i_cell * t_split / c_bitline;
    read_margin = split_at_sae - 6.0 * sa_offset_sigma;
    read_margin -= sa_offset_mean < 0.0 ? -sa_offset_mean : sa_offset_mean;
    bitline_swing = i_cell * t_wordline_on / c_bitline;
    if (bitline_swing > vdd)
      bitline_swing = vdd;
    column_energy = BITS * (c_bitline * vdd * bitline_swing + e_sense);
    read_energy = e_reg + e_ctrl + e_replica + e_row + column_energy + e_out;
    leakage_footered = WORDS * i_leak_word_footered;
    leakage_unfootered = WORDS * i_leak_word_unfootered;
    if (read_margin < 0.0)
      $warning("achquad: %s: read margin %.1f mV, every read gives x", params_file,
               read_margin * 1.0e3);
  end

  // ACCESS
  // Q moves by nonblocking assignment, so logic clocked on the same edge still samples the old
  // word. A read that is overtaken by a later one never drives Q, and a read without margin
  // leaves it unknown.
  task automatic deliver(int serial, logic [BITS-1:0] word);
    #(access_time * 1.0e9);
    if (serial == read_serial && read_margin >= 0.0)
      q <= word;
  endtask

  // An unknown address loses every word, because any of them may have been written.
  task automatic store(logic [BITS-1:0] word);
    if ($isunknown(address))
      for (int index = 0; index < WORDS; index++)
        memory[index] = 'x;
    else
      memory[address] = word;
  endtask

  always @(posedge CLK) begin
    if (CE === 1'b1 && WE === 1'b0) begin
      reads = reads + 1;
      energy_total = energy_total + read_energy;
      read_serial = read_serial + 1;
      q <= 'x;
      fork
        deliver(read_serial, memory[address]);
      join_none
    end else if (CE === 1'b1 && WE === 1'b1) begin
      store(data);
    end else if (CE !== 1'b0) begin
      // An unknown CE or WE loses Q if the cycle may read, and the word if it may write.
      if (WE !== 1'b1) begin
        read_serial = read_serial + 1;
        q <= 'x;
      end
      if (WE !== 1'b0)
        store('x);
    end
  end

endmodule
