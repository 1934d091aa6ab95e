// plx_chain: the library's block (every plaxel cell), a structural netlist of plaxel cells handed to the flow
// as SYNTH_NETLIST_FILES (Yosys/ABC cannot map to a library without a NAND/NOR-type gate).
// Four chains from a<i> to y<i> mixing both drives of the inverter (plx_inv_1, plx_inv_2) and of the
// buffer (plx_buf_1, plx_buf_2): chain 0 six plx_inv_1 (y0 = a0); chain 1 five stages, three of them
// inverting (y1 = !a1); chain 2 twelve stages (y2 = a2); chain 3 seventeen stages (y3 = !a3).
// Instance c<i>_<k> is stage k of chain i; net n<i>_<k> is its output.
// Four constant outputs k0..k3, each a cell with a constant input (1'b1, 1'b0): the flow turns the constants
// into tie cells (platform/constants.tcl, insert_tiecells; then repair_tie_fanout, one tie cell per load).
// A configuration bit b0 (plx_cfgbit) written through its write port: D from input d through a plx_buf_1, DB
// the complement of D through a plx_inv_1, WE from input we through a plx_buf_2; q = Q and qb = QB, each
// through a plx_inv_1 from the other storage node (q from QB, qb from Q).
// The flow also buffers the ports (buffer_ports); the stages here are the netlist's own.
module plx_chain (a0, a1, a2, a3, d, we, y0, y1, y2, y3, k0, k1, k2, k3, q, qb);
  input a0, a1, a2, a3, d, we;
  output y0, y1, y2, y3, k0, k1, k2, k3, q, qb;
  wire n0_0, n0_1, n0_2, n0_3, n0_4;
  wire n1_0, n1_1, n1_2, n1_3;
  wire n2_0, n2_1, n2_2, n2_3, n2_4, n2_5, n2_6, n2_7, n2_8, n2_9, n2_10;
  wire n3_0, n3_1, n3_2, n3_3, n3_4, n3_5, n3_6, n3_7, n3_8, n3_9, n3_10, n3_11, n3_12, n3_13, n3_14, n3_15;
  wire bd, bdb, bwe, bq, bqb;
  plx_inv_1 c0_0 (.A(a0), .Y(n0_0));
  plx_inv_1 c0_1 (.A(n0_0), .Y(n0_1));
  plx_inv_1 c0_2 (.A(n0_1), .Y(n0_2));
  plx_inv_1 c0_3 (.A(n0_2), .Y(n0_3));
  plx_inv_1 c0_4 (.A(n0_3), .Y(n0_4));
  plx_inv_1 c0_5 (.A(n0_4), .Y(y0));
  plx_buf_1 c1_0 (.A(a1), .X(n1_0));
  plx_inv_1 c1_1 (.A(n1_0), .Y(n1_1));
  plx_inv_2 c1_2 (.A(n1_1), .Y(n1_2));
  plx_buf_2 c1_3 (.A(n1_2), .X(n1_3));
  plx_inv_2 c1_4 (.A(n1_3), .Y(y1));
  plx_inv_2 c2_0 (.A(a2), .Y(n2_0));
  plx_inv_2 c2_1 (.A(n2_0), .Y(n2_1));
  plx_inv_2 c2_2 (.A(n2_1), .Y(n2_2));
  plx_inv_2 c2_3 (.A(n2_2), .Y(n2_3));
  plx_buf_1 c2_4 (.A(n2_3), .X(n2_4));
  plx_buf_1 c2_5 (.A(n2_4), .X(n2_5));
  plx_buf_2 c2_6 (.A(n2_5), .X(n2_6));
  plx_buf_2 c2_7 (.A(n2_6), .X(n2_7));
  plx_inv_1 c2_8 (.A(n2_7), .Y(n2_8));
  plx_inv_1 c2_9 (.A(n2_8), .Y(n2_9));
  plx_inv_1 c2_10 (.A(n2_9), .Y(n2_10));
  plx_inv_1 c2_11 (.A(n2_10), .Y(y2));
  plx_inv_1 c3_0 (.A(a3), .Y(n3_0));
  plx_buf_1 c3_1 (.A(n3_0), .X(n3_1));
  plx_inv_2 c3_2 (.A(n3_1), .Y(n3_2));
  plx_buf_2 c3_3 (.A(n3_2), .X(n3_3));
  plx_inv_1 c3_4 (.A(n3_3), .Y(n3_4));
  plx_buf_1 c3_5 (.A(n3_4), .X(n3_5));
  plx_inv_2 c3_6 (.A(n3_5), .Y(n3_6));
  plx_buf_2 c3_7 (.A(n3_6), .X(n3_7));
  plx_inv_1 c3_8 (.A(n3_7), .Y(n3_8));
  plx_buf_1 c3_9 (.A(n3_8), .X(n3_9));
  plx_inv_2 c3_10 (.A(n3_9), .Y(n3_10));
  plx_buf_2 c3_11 (.A(n3_10), .X(n3_11));
  plx_inv_1 c3_12 (.A(n3_11), .Y(n3_12));
  plx_buf_1 c3_13 (.A(n3_12), .X(n3_13));
  plx_inv_2 c3_14 (.A(n3_13), .Y(n3_14));
  plx_buf_2 c3_15 (.A(n3_14), .X(n3_15));
  plx_inv_1 c3_16 (.A(n3_15), .Y(y3));
  plx_buf_1 t0 (.A(1'b1), .X(k0));
  plx_inv_1 t1 (.A(1'b0), .Y(k1));
  plx_buf_2 t2 (.A(1'b0), .X(k2));
  plx_inv_2 t3 (.A(1'b1), .Y(k3));
  plx_buf_1 w0 (.A(d), .X(bd));
  plx_inv_1 w1 (.A(bd), .Y(bdb));
  plx_buf_2 w2 (.A(we), .X(bwe));
  plx_cfgbit b0 (.D(bd), .DB(bdb), .WE(bwe), .Q(bq), .QB(bqb));
  plx_inv_1 w3 (.A(bqb), .Y(q));
  plx_inv_1 w4 (.A(bq), .Y(qb));
endmodule
