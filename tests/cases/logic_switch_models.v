// Test input of tests/test_logic_switch.py: Verilog models of plx_tgsw, plx_mux2_1 and plx_mux4_1 written by
// hand from the cells' intent (plaxel.cells) and the lead's Verilog decisions for them: a multiplexer's X is
// 1'bx for an input vector with a complement pair equal; plx_tgsw's Y is A when C=1,CB=0, 1'bz when C=0,CB=1,
// 1'bx otherwise. Functions only, no delays. The library's own models are views/plaxel.v.
`timescale 1ns/1ps

module plx_tgsw (A, C, CB, Y);
  input A;
  input C;
  input CB;
  output Y;
  assign Y = (C === 1'b1 && CB === 1'b0) ? A : (C === 1'b0 && CB === 1'b1) ? 1'bz : 1'bx;
endmodule

module plx_mux2_1 (A0, A1, S, SB, X);
  input A0;
  input A1;
  input S;
  input SB;
  output X;
  assign X = ((S ^ SB) === 1'b1) ? ((A0 & ~S) | (A1 & S)) : 1'bx;
endmodule

module plx_mux4_1 (A0, A1, A2, A3, S0, S0B, S1, S1B, X);
  input A0;
  input A1;
  input A2;
  input A3;
  input S0;
  input S0B;
  input S1;
  input S1B;
  output X;
  assign X = ((S0 ^ S0B) === 1'b1 && (S1 ^ S1B) === 1'b1) ?
             ((A0 & ~S0 & ~S1) | (A1 & S0 & ~S1) | (A2 & ~S0 & S1) | (A3 & S0 & S1)) : 1'bx;
endmodule
