// AGLO cell functions, written by aglo verilog from cells/*.json; do not edit
`timescale 1ns/1ps

module ag_nand3_4 (Y, A, B, C);
  output Y;
  input A, B, C;
  assign Y = ~(A & B & C);
  specify
    (A => Y) = (0.3442, 0.5366);
    (B => Y) = (0.3463, 0.5363);
    (C => Y) = (0.3491, 0.5270);
  endspecify
endmodule

module ag_nor3_4 (Y, A, B, C);
  output Y;
  input A, B, C;
  assign Y = ~(A | B | C);
  specify
    (A => Y) = (0.7029, 0.3001);
    (B => Y) = (0.7114, 0.2972);
    (C => Y) = (0.7128, 0.2956);
  endspecify
endmodule

module ag_a21oi_4 (Y, A1, A2, B1);
  output Y;
  input A1, A2, B1;
  assign Y = ~(A1 & A2 | B1);
  specify
    (A1 => Y) = (0.5171, 0.4141);
    (A2 => Y) = (0.5212, 0.4067);
    (B1 => Y) = (0.5334, 0.3105);
  endspecify
endmodule

module ag_o21ai_4 (Y, A1, A2, B1);
  output Y;
  input A1, A2, B1;
  assign Y = ~((A1 | A2) & B1);
  specify
    (A1 => Y) = (0.6544, 0.4412);
    (A2 => Y) = (0.6403, 0.4426);
    (B1 => Y) = (0.3853, 0.4403);
  endspecify
endmodule

module ag_pdslice_2 (GATE_P, GATE_N, DATA_IN, GLOBAL_EN, ODT_EN, BIT_CAL_P, BIT_CAL_N);
  output GATE_P;
  output GATE_N;
  input DATA_IN, GLOBAL_EN, ODT_EN, BIT_CAL_P, BIT_CAL_N;
  assign GATE_P = ~(BIT_CAL_P & (ODT_EN | (GLOBAL_EN & DATA_IN)));
  assign GATE_N = BIT_CAL_N & (ODT_EN | (GLOBAL_EN & ~DATA_IN));
  specify
    (DATA_IN => GATE_P) = (0.2588, 0.8625);
    (GLOBAL_EN => GATE_P) = (0.8839, 1.1864);
    (ODT_EN => GATE_P) = (0.6282, 0.6134);
    (BIT_CAL_P => GATE_P) = (1.0198, 0.6207);
    (DATA_IN => GATE_N) = (0.9193, 0.2640);
    (GLOBAL_EN => GATE_N) = (1.1968, 0.6748);
    (ODT_EN => GATE_N) = (0.6044, 0.4803);
    (BIT_CAL_N => GATE_N) = (0.5763, 0.6540);
  endspecify
endmodule
