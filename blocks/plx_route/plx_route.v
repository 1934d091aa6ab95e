// plx_route: the library's block, a small configurable routing block of plaxel cells, handed to the flow as
// SYNTH_NETLIST_FILES (Yosys/ABC cannot map to a library without a NAND/NOR-type gate).
// Configuration: four configuration bits cfg0..cfg3 (plx_cfgbit), each written through its write port from
// its own data input c<i>: D through a plx_buf_1 (wd<i>), DB the complement of D through a plx_inv_1 (wn<i>);
// WE of every bit from input we through one plx_buf_2 (wwe). Each bit's Q and QB drive selects directly:
// cfg0 and cfg1 the 4:1 multiplexer's S0/S0B and S1/S1B, cfg2 the 2:1 multiplexer's S/SB, cfg3 the two
// switches (Q to sw0's C and sw1's CB, QB to sw0's CB and sw1's C: exactly one switch is on).
// Data: a0..a3 each through one stage (plx_inv_1, plx_buf_1, plx_inv_2, plx_buf_2) to the 4:1 multiplexer
// mx4, then a plx_inv_2 to y0: y0 = a0, !a1, a2, !a3 for {cfg1, cfg0} = 0, 1, 2, 3. b0 and b1 through a
// plx_buf_1 and a plx_inv_1 to the 2:1 multiplexer mx2, then a plx_buf_2 to y1: y1 = b0 for cfg2 = 0, !b1
// for 1. e0 and e1 through a plx_buf_2 and a plx_inv_2 to the switches sw0 and sw1 (plx_tgsw), whose outputs
// share net ns, then a plx_buf_1 to y2: y2 = e0 for cfg3 = 1, !e1 for 0.
// Constants: k0 from a plx_buf_1 of 1'b1 (k0 = 1), k1 from a plx_buf_1 of 1'b0 (k1 = 0); the flow turns the
// constants into tie cells (platform/constants.tcl). The flow also buffers the ports (buffer_ports).
module plx_route (a0, a1, a2, a3, b0, b1, e0, e1, c0, c1, c2, c3, we, y0, y1, y2, k0, k1);
  input a0, a1, a2, a3, b0, b1, e0, e1, c0, c1, c2, c3, we;
  output y0, y1, y2, k0, k1;
  wire na0, na1, na2, na3, nm4, nb0, nb1, nm2, ne0, ne1, ns;
  wire wen, d0, d1, d2, d3, db0, db1, db2, db3, q0, q1, q2, q3, qb0, qb1, qb2, qb3;
  // the configuration bits and their write ports
  plx_buf_2 wwe (.A(we), .X(wen));
  plx_buf_1 wd0 (.A(c0), .X(d0));
  plx_inv_1 wn0 (.A(d0), .Y(db0));
  plx_cfgbit cfg0 (.D(d0), .DB(db0), .WE(wen), .Q(q0), .QB(qb0));
  plx_buf_1 wd1 (.A(c1), .X(d1));
  plx_inv_1 wn1 (.A(d1), .Y(db1));
  plx_cfgbit cfg1 (.D(d1), .DB(db1), .WE(wen), .Q(q1), .QB(qb1));
  plx_buf_1 wd2 (.A(c2), .X(d2));
  plx_inv_1 wn2 (.A(d2), .Y(db2));
  plx_cfgbit cfg2 (.D(d2), .DB(db2), .WE(wen), .Q(q2), .QB(qb2));
  plx_buf_1 wd3 (.A(c3), .X(d3));
  plx_inv_1 wn3 (.A(d3), .Y(db3));
  plx_cfgbit cfg3 (.D(d3), .DB(db3), .WE(wen), .Q(q3), .QB(qb3));
  // 4:1 multiplexer: a<k> to y0 while {cfg1, cfg0} = k
  plx_inv_1 ia0 (.A(a0), .Y(na0));
  plx_buf_1 ia1 (.A(a1), .X(na1));
  plx_inv_2 ia2 (.A(a2), .Y(na2));
  plx_buf_2 ia3 (.A(a3), .X(na3));
  plx_mux4_1 mx4 (.A0(na0), .A1(na1), .A2(na2), .A3(na3), .S0(q0), .S0B(qb0), .S1(q1), .S1B(qb1), .X(nm4));
  plx_inv_2 oy0 (.A(nm4), .Y(y0));
  // 2:1 multiplexer: b<k> to y1 while cfg2 = k
  plx_buf_1 ib0 (.A(b0), .X(nb0));
  plx_inv_1 ib1 (.A(b1), .Y(nb1));
  plx_mux2_1 mx2 (.A0(nb0), .A1(nb1), .S(q2), .SB(qb2), .X(nm2));
  plx_buf_2 oy1 (.A(nm2), .X(y1));
  // two switches onto one net: e0 to y2 while cfg3 = 1, e1 while cfg3 = 0
  plx_buf_2 ie0 (.A(e0), .X(ne0));
  plx_inv_2 ie1 (.A(e1), .Y(ne1));
  plx_tgsw sw0 (.A(ne0), .C(q3), .CB(qb3), .Y(ns));
  plx_tgsw sw1 (.A(ne1), .C(qb3), .CB(q3), .Y(ns));
  plx_buf_1 oy2 (.A(ns), .X(y2));
  // constant outputs
  plx_buf_1 t0 (.A(1'b1), .X(k0));
  plx_buf_1 t1 (.A(1'b0), .X(k1));
endmodule
