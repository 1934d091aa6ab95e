// Plaxel functional models, written by plaxel.views.verilog from plaxel_typ_1p20V_25C.lib.
// Specify path delays (rise, fall): that file's cell_rise and cell_fall at the
// middle entries of index_1 (input transition) and index_2 (load).
// Supplies are not ports (Liberty pg_pins VDD, VSS).
`timescale 1ns/1ps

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
module plx_tap;
endmodule
`endcelldefine
