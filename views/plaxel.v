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
module plx_cfgbit (D, DB, WE, Q, QB);
  input D;
  input DB;
  input WE;
  output Q;
  output QB;
  // Latch (IQ, IQN): IQ follows D while WE is 1 and holds while WE is 0;
  // X while WE is 1 and DB equals D (DB: negative_unate to the IQ output, a complement),
  // X where WE is unknown and a write would change IQ; X on a timing check violation (notifier).
  reg IQ;
  reg notifier;
  wire IQN = ~IQ;
  always @(D or DB or WE)
    if (WE === 1'b1) IQ = ((D ^ DB) === 1'b1) ? D : 1'bx;
    else if (WE !== 1'b0 && IQ !== (((D ^ DB) === 1'b1) ? D : 1'bx)) IQ = 1'bx;
  always @(notifier) IQ = 1'bx;
  assign Q = IQ;
  assign QB = IQN;
  specify
    (posedge WE => (Q +: D)) = (0.331722, 0.245721);  // rising_edge: transition 0.174, load 0.039
    (D => Q) = (0.292812, 0.24494);  // transition 0.174, load 0.039
    (DB => Q) = (0.292828, 0.244925);  // transition 0.174, load 0.039
    (posedge WE => (QB -: D)) = (0.331683, 0.245778);  // rising_edge: transition 0.174, load 0.039
    (D => QB) = (0.292825, 0.244934);  // transition 0.174, load 0.039
    (DB => QB) = (0.29281, 0.24495);  // transition 0.174, load 0.039
    $setup(posedge D, negedge WE, 0.381042, notifier);  // setup_falling rise_constraint 0.381042 at WE transition 0.3294, D transition 0.3294
    $setup(negedge D, negedge WE, 0.381104, notifier);  // setup_falling fall_constraint 0.381104 at WE transition 0.3294, D transition 0.3294
    $hold(negedge WE, posedge D, 0, notifier);  // hold_falling rise_constraint -0.380981 at WE transition 0.3294, D transition 0.3294 (negative: written as 0)
    $hold(negedge WE, negedge D, 0, notifier);  // hold_falling fall_constraint -0.381042 at WE transition 0.3294, D transition 0.3294 (negative: written as 0)
    $setup(posedge DB, negedge WE, 0.381104, notifier);  // setup_falling rise_constraint 0.381104 at WE transition 0.3294, DB transition 0.3294
    $setup(negedge DB, negedge WE, 0.381042, notifier);  // setup_falling fall_constraint 0.381042 at WE transition 0.3294, DB transition 0.3294
    $hold(negedge WE, posedge DB, 0, notifier);  // hold_falling rise_constraint -0.381042 at WE transition 0.3294, DB transition 0.3294 (negative: written as 0)
    $hold(negedge WE, negedge DB, 0, notifier);  // hold_falling fall_constraint -0.380981 at WE transition 0.3294, DB transition 0.3294 (negative: written as 0)
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run timing checks: the specify block's checks as code.
  realtime t_WE_f, t_D_r, t_D_f, t_DB_r, t_DB_f;
  initial begin t_WE_f = -1.0e30; t_D_r = -1.0e30; t_D_f = -1.0e30; t_DB_r = -1.0e30; t_DB_f = -1.0e30; end
  always @(negedge WE) begin
    if (($realtime - t_D_r < 0.381042) || ($realtime - t_D_f < 0.381104) || ($realtime - t_DB_r < 0.381104) || ($realtime - t_DB_f < 0.381042)) notifier = (notifier === 1'b0) ? 1'b1 : 1'b0;
    t_WE_f = $realtime;
  end
  always @(posedge D) begin
    if ($realtime - t_WE_f < 0) notifier = (notifier === 1'b0) ? 1'b1 : 1'b0;
    t_D_r = $realtime;
  end
  always @(negedge D) begin
    if ($realtime - t_WE_f < 0) notifier = (notifier === 1'b0) ? 1'b1 : 1'b0;
    t_D_f = $realtime;
  end
  always @(posedge DB) begin
    if ($realtime - t_WE_f < 0) notifier = (notifier === 1'b0) ? 1'b1 : 1'b0;
    t_DB_r = $realtime;
  end
  always @(negedge DB) begin
    if ($realtime - t_WE_f < 0) notifier = (notifier === 1'b0) ? 1'b1 : 1'b0;
    t_DB_f = $realtime;
  end
`endif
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
