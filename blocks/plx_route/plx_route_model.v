// plx_route_model: the behaviour of the routing block plx_route, written by hand from the block's intent
// (README.md here), not from its netlist; the gate-level check (plaxel.signoff.gate_level) compares the
// routed netlist with it. Ports as plx_route's.
// Configuration: cfg[i] takes c<i> while we is 1 and holds it while we is 0 (x until first written).
// y0 = a0, !a1, a2, !a3 for {cfg[1], cfg[0]} = 0, 1, 2, 3; y1 = b0 for cfg[2] = 0, !b1 for cfg[2] = 1;
// y2 = e0 for cfg[3] = 1, !e1 for cfg[3] = 0; k0 = 1, k1 = 0.
`timescale 1ns/1ps
module plx_route_model (a0, a1, a2, a3, b0, b1, e0, e1, c0, c1, c2, c3, we, y0, y1, y2, k0, k1);
  input a0, a1, a2, a3, b0, b1, e0, e1, c0, c1, c2, c3, we;
  output y0, y1, y2, k0, k1;
  reg [3:0] cfg;
  initial cfg = 4'bxxxx;
  always @(we or c0 or c1 or c2 or c3)
    if (we === 1'b1) cfg = {c3, c2, c1, c0};
    else if (we !== 1'b0) cfg = 4'bxxxx;
  reg r0, r1, r2;
  always @* begin
    case (cfg[1:0])
      2'd0: r0 = a0;
      2'd1: r0 = !a1;
      2'd2: r0 = a2;
      2'd3: r0 = !a3;
      default: r0 = 1'bx;
    endcase
    case (cfg[2])
      1'b0: r1 = b0;
      1'b1: r1 = !b1;
      default: r1 = 1'bx;
    endcase
    case (cfg[3])
      1'b1: r2 = e0;
      1'b0: r2 = !e1;
      default: r2 = 1'bx;
    endcase
  end
  assign y0 = r0;
  assign y1 = r1;
  assign y2 = r2;
  assign k0 = 1'b1;
  assign k1 = 1'b0;
endmodule
