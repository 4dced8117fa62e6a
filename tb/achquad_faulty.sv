// The model with one memory fault planted between it and the controller.
`timescale 1ns / 1ps

module achquad_faulty #(
    parameter        KIND              = "none",  // none, stuck_at, transition, coupling, bridge, address
    parameter int    ADDRESS           = 0,       // victim word
    parameter int    BIT               = 0,       // victim bit, or the address line for KIND address
    parameter bit    VALUE             = 1'b0,    // stuck value, value a transition cannot reach, value a coupling forces
    parameter int    AGGRESSOR_ADDRESS = 0,
    parameter int    AGGRESSOR_BIT     = 0,
    parameter        TRIGGER           = "rise"   // aggressor write that sets a coupled victim, rise or fall
) (
    input  wire        CLK,
    input  wire        CE,
    input  wire        WE,
    input  wire [3:0]  A,
    input  wire [15:0] D,
    output logic [15:0] Q
);

  wire [3:0]  address;
  wire [15:0] q_model;

  // ADDRESS LINE FAULT
  if (KIND == "address") begin : stuck_line
    assign address = (A & ~(4'b1 << BIT)) | ({3'b000, VALUE} << BIT);
  end else begin : clean_line
    assign address = A;
  end

  achquad memory (
      .CLK(CLK), .CE(CE), .WE(WE),
      .A0(address[0]), .A1(address[1]), .A2(address[2]), .A3(address[3]),
      .D0(D[0]), .D1(D[1]), .D2(D[2]), .D3(D[3]), .D4(D[4]), .D5(D[5]), .D6(D[6]), .D7(D[7]),
      .D8(D[8]), .D9(D[9]), .D10(D[10]), .D11(D[11]), .D12(D[12]), .D13(D[13]), .D14(D[14]),
      .D15(D[15]),
      .Q0(q_model[0]), .Q1(q_model[1]), .Q2(q_model[2]), .Q3(q_model[3]), .Q4(q_model[4]),
      .Q5(q_model[5]), .Q6(q_model[6]), .Q7(q_model[7]), .Q8(q_model[8]), .Q9(q_model[9]),
      .Q10(q_model[10]), .Q11(q_model[11]), .Q12(q_model[12]), .Q13(q_model[13]),
      .Q14(q_model[14]), .Q15(q_model[15]),
      .VDD(1'b1), .VSS(1'b0)
  );

  // FAULTY CELL
  // The victim keeps its own state here and replaces the model's bit when its word is read.
  // A transition fault starts the victim away from the value it cannot reach.
  logic victim = (KIND == "stuck_at") ? VALUE : !VALUE;
  logic aggressor = 1'b0;
  logic victim_read = 1'b0;
  logic victim_value;

  initial
    if (TRIGGER != "rise" && TRIGGER != "fall")
      $fatal(1, "achquad_faulty: TRIGGER must be rise or fall, not %s", TRIGGER);

  always @(posedge CLK) begin
    if (CE === 1'b1 && WE === 1'b1) begin
      if (A == ADDRESS) begin
        case (KIND)
          "transition": if (!(D[BIT] == VALUE && victim != VALUE)) victim = D[BIT];
          "coupling":   victim = D[BIT];
          default:      ;
        endcase
      end
      if (KIND == "coupling" && A == AGGRESSOR_ADDRESS) begin
        if ((TRIGGER == "rise" && aggressor == 1'b0 && D[AGGRESSOR_BIT] == 1'b1) ||
            (TRIGGER == "fall" && aggressor == 1'b1 && D[AGGRESSOR_BIT] == 1'b0))
          victim = VALUE;
        aggressor = D[AGGRESSOR_BIT];
      end
    end else if (CE === 1'b1 && WE === 1'b0) begin
      victim_read  = A == ADDRESS;
      victim_value = victim;
    end
  end

  // READ PATH
  logic bridged;

  always @* begin
    Q = q_model;
    bridged = $isunknown(q_model) ? 1'bx : q_model[BIT] & q_model[AGGRESSOR_BIT];
    if (victim_read) begin
      case (KIND)
        "stuck_at", "transition", "coupling":
          Q[BIT] = $isunknown(q_model) ? 1'bx : victim_value;
        "bridge": begin
          Q[BIT]           = bridged;
          Q[AGGRESSOR_BIT] = bridged;
        end
        default: ;
      endcase
    end
  end

endmodule
