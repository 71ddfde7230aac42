// AGLO cell functions, written by aglo verilog from cells/*.json; do not edit
`timescale 1ns/1ps

module ag_nand3_4 (Y, A, B, C);
  output Y;
  input A, B, C;
  assign Y = ~(A & B & C);
  specify
    (A => Y) = (0.3442, 0.5368);
    (B => Y) = (0.3463, 0.5363);
    (C => Y) = (0.3491, 0.5269);
  endspecify
endmodule

module ag_nor3_4 (Y, A, B, C);
  output Y;
  input A, B, C;
  assign Y = ~(A | B | C);
  specify
    (A => Y) = (0.7025, 0.3003);
    (B => Y) = (0.7112, 0.2973);
    (C => Y) = (0.7127, 0.2957);
  endspecify
endmodule

module ag_a21oi_4 (Y, A1, A2, B1);
  output Y;
  input A1, A2, B1;
  assign Y = ~(A1 & A2 | B1);
  specify
    (A1 => Y) = (0.5171, 0.4143);
    (A2 => Y) = (0.5211, 0.4068);
    (B1 => Y) = (0.5334, 0.3105);
  endspecify
endmodule

module ag_o21ai_4 (Y, A1, A2, B1);
  output Y;
  input A1, A2, B1;
  assign Y = ~((A1 | A2) & B1);
  specify
    (A1 => Y) = (0.6545, 0.4413);
    (A2 => Y) = (0.6403, 0.4426);
    (B1 => Y) = (0.3853, 0.4405);
  endspecify
endmodule

module ag_pdslice_2 (GATE_P, GATE_N, DATA_IN, GLOBAL_EN, ODT_EN, BIT_CAL_P, BIT_CAL_N);
  output GATE_P;
  output GATE_N;
  input DATA_IN, GLOBAL_EN, ODT_EN, BIT_CAL_P, BIT_CAL_N;
  assign GATE_P = ~(BIT_CAL_P & (ODT_EN | (GLOBAL_EN & DATA_IN)));
  assign GATE_N = BIT_CAL_N & (ODT_EN | (GLOBAL_EN & ~DATA_IN));
  specify
    (DATA_IN => GATE_P) = (0.2691, 0.8525);
    (GLOBAL_EN => GATE_P) = (0.9063, 1.1968);
    (ODT_EN => GATE_P) = (0.6512, 0.6337);
    (BIT_CAL_P => GATE_P) = (1.0665, 0.6383);
    (DATA_IN => GATE_N) = (0.9262, 0.2686);
    (GLOBAL_EN => GATE_N) = (1.2035, 0.6883);
    (ODT_EN => GATE_N) = (0.6182, 0.4908);
    (BIT_CAL_N => GATE_N) = (0.5866, 0.6672);
  endspecify
endmodule
