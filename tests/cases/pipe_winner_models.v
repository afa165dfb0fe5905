// stand-ins for the models of the winning topology's gates, in the form that holdcell.verilog writes,
// with delays of the order of the 2-of-2 models; the topology is the placeholder WINNER
`timescale 1ns/1ps

module hc_ao24_WINNER_x1 (A, B, C, D, Q);
  input A;
  input B;
  input C;
  input D;
  output Q;

  // all-low inputs reset the gate, so the model powers up in that state
  reg IQ;
  initial IQ = 1'b0;

  always @(A or B or C or D)
    IQ = (A & B) | (C & D) | IQ & (A | B | C | D);

  assign Q = IQ;

  specify
    (A => Q) = (0.270, 0.400);
    (B => Q) = (0.280, 0.410);
    (C => Q) = (0.260, 0.390);
    (D => Q) = (0.275, 0.405);
  endspecify
endmodule

module hc_th23_WINNER_x1 (A, B, C, Q);
  input A;
  input B;
  input C;
  output Q;

  // all-low inputs reset the gate, so the model powers up in that state
  reg IQ;
  initial IQ = 1'b0;

  always @(A or B or C)
    IQ = (A & B) | (A & C) | (B & C) | IQ & (A | B | C);

  assign Q = IQ;

  specify
    (A => Q) = (0.250, 0.360);
    (B => Q) = (0.255, 0.370);
    (C => Q) = (0.245, 0.350);
  endspecify
endmodule

module hc_th34_WINNER_x1 (A, B, C, D, Q);
  input A;
  input B;
  input C;
  input D;
  output Q;

  // all-low inputs reset the gate, so the model powers up in that state
  reg IQ;
  initial IQ = 1'b0;

  always @(A or B or C or D)
    IQ = (A & B & C) | (A & B & D) | (A & C & D) | (B & C & D) | IQ & (A | B | C | D);

  assign Q = IQ;

  specify
    (A => Q) = (0.300, 0.450);
    (B => Q) = (0.310, 0.460);
    (C => Q) = (0.295, 0.440);
    (D => Q) = (0.305, 0.455);
  endspecify
endmodule
