// Plaxel functional models, written by plaxel.views.verilog from plaxel_typ_1p20V_25C.lib.
// Specify path delays (rise, fall): that file's cell_rise and cell_fall at the
// middle entries of index_1 (input transition) and index_2 (load).
// Supplies are not ports (Liberty pg_pins VDD, VSS).
`timescale 1ns/1ps

`celldefine
module plx_buf_1 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A => X) = (0.223113, 0.21366);  // transition 0.174, load 0.039
  endspecify
endmodule
`endcelldefine

`celldefine
module plx_buf_2 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A => X) = (0.180719, 0.193028);  // transition 0.174, load 0.039
  endspecify
endmodule
`endcelldefine

`celldefine
module plx_fill_1;
endmodule
`endcelldefine

`celldefine
module plx_inv_1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.210432, 0.21605);  // transition 0.174, load 0.039
  endspecify
endmodule
`endcelldefine

`celldefine
module plx_inv_2 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.146946, 0.152689);  // transition 0.174, load 0.039
  endspecify
endmodule
`endcelldefine

`celldefine
module plx_tap;
endmodule
`endcelldefine

`celldefine
module plx_tiehi (HI);
  output HI;
  assign HI = 1'b1;
endmodule
`endcelldefine

`celldefine
module plx_tielo (LO);
  output LO;
  assign LO = 1'b0;
endmodule
`endcelldefine
