// AGLO cell functions, written by aglo verilog from cells/*.json; do not edit
`timescale 1ns/1ps

module ag_nand3_4 (Y, A, B, C);
  output Y;
  input A, B, C;
  assign Y = ~(A & B & C);
endmodule

module ag_nor3_4 (Y, A, B, C);
  output Y;
  input A, B, C;
  assign Y = ~(A | B | C);
endmodule

module ag_a21oi_4 (Y, A1, A2, B1);
  output Y;
  input A1, A2, B1;
  assign Y = ~(A1 & A2 | B1);
endmodule

module ag_o21ai_4 (Y, A1, A2, B1);
  output Y;
  input A1, A2, B1;
  assign Y = ~((A1 | A2) & B1);
endmodule

module ag_pdslice_2 (GATE_P, GATE_N, DATA_IN, GLOBAL_EN, ODT_EN, BIT_CAL_P, BIT_CAL_N);
  output GATE_P;
  output GATE_N;
  input DATA_IN, GLOBAL_EN, ODT_EN, BIT_CAL_P, BIT_CAL_N;
  assign GATE_P = ~(BIT_CAL_P & (ODT_EN | (GLOBAL_EN & DATA_IN)));
  assign GATE_N = BIT_CAL_N & (ODT_EN | (GLOBAL_EN & ~DATA_IN));
endmodule
