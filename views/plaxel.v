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
module plx_mux2_1 (A0, A1, S, SB, X);
  input A0;
  input A1;
  input S;
  input SB;
  output X;
  // 1'bx unless SB is the inverse of S (an input vector with a complementary pair equal is outside the cell's use).
  assign X = ((S ^ SB) === 1'b1) ? ((A0 & ~S) | (A1 & S)) : 1'bx;
  specify
    (A0 => X) = (0.262668, 0.250271);  // transition 0.174, load 0.039
    (A1 => X) = (0.262691, 0.250328);  // transition 0.174, load 0.039
    (S => X) = (0.251446, 0.249388);  // transition 0.174, load 0.039
    (SB => X) = (0.251446, 0.249388);  // transition 0.174, load 0.039
  endspecify
endmodule
`endcelldefine

`celldefine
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
  // 1'bx unless S0B is the inverse of S0, S1B is the inverse of S1 (an input vector with a complementary pair equal is outside the cell's use).
  assign X = ((S0 ^ S0B) === 1'b1 && (S1 ^ S1B) === 1'b1) ? ((A0 & ~S0 & ~S1) | (A1 & S0 & ~S1) | (A2 & ~S0 & S1) | (A3 & S0 & S1)) : 1'bx;
  specify
    (A0 => X) = (0.309611, 0.291275);  // transition 0.174, load 0.039
    (A1 => X) = (0.318274, 0.292795);  // transition 0.174, load 0.039
    (A2 => X) = (0.315314, 0.293554);  // transition 0.174, load 0.039
    (A3 => X) = (0.324457, 0.295394);  // transition 0.174, load 0.039
    (S0 => X) = (0.329354, 0.301486);  // transition 0.174, load 0.039
    (S0B => X) = (0.329354, 0.301486);  // transition 0.174, load 0.039
    (S1 => X) = (0.29037, 0.266969);  // transition 0.174, load 0.039
    (S1B => X) = (0.29037, 0.266969);  // transition 0.174, load 0.039
  endspecify
endmodule
`endcelldefine

`celldefine
module plx_tap;
endmodule
`endcelldefine

`celldefine
module plx_tgsw (A, C, CB, Y);
  input A;
  input C;
  input CB;
  output Y;
  // Y is not driven (1'bz) while !C (Liberty three_state), 1'bx while that is unknown.
  // 1'bx unless CB is the inverse of C (an input vector with a complementary pair equal is outside the cell's use).
  assign Y = ((C ^ CB) === 1'b1) ? ((~C) === 1'b1 ? 1'bz : (~C) === 1'b0 ? (A) : 1'bx) : 1'bx;
  specify
    (A => Y) = (0.146066, 0.142028);  // transition 0.174, load 0.039
  endspecify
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
