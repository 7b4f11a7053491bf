// Four ternary RS latches, each written from its trit (t1, t0) while we is high.

module trit_reg4 (we, t1, t0, q1, q0);

    input we;
    input [3:0] t1, t0;
    output [3:0] q1, q0;

    wire we_n;
    wire [3:0] t1_n, t0_n, r, s;

    invgr_1 we_inv (.A(we), .Y(we_n));

    // R = we & t0 and S = we & t1 pass through the same two stages, so that both fall together when we falls

    // TRIT 0
    invgr_1 t0_inv_0 (.A(t0[0]), .Y(t0_n[0]));
    invgr_1 t1_inv_0 (.A(t1[0]), .Y(t1_n[0]));
    a21oigr_1 r_gate_0 (.A1(we_n), .A2(we_n), .B1(t0_n[0]), .Y(r[0]));
    a21oigr_1 s_gate_0 (.A1(we_n), .A2(we_n), .B1(t1_n[0]), .Y(s[0]));
    trsd_1 latch_0 (.R(r[0]), .S(s[0]), .Q1(q1[0]), .Q0(q0[0]));

    // TRIT 1
    invgr_1 t0_inv_1 (.A(t0[1]), .Y(t0_n[1]));
    invgr_1 t1_inv_1 (.A(t1[1]), .Y(t1_n[1]));
    a21oigr_1 r_gate_1 (.A1(we_n), .A2(we_n), .B1(t0_n[1]), .Y(r[1]));
    a21oigr_1 s_gate_1 (.A1(we_n), .A2(we_n), .B1(t1_n[1]), .Y(s[1]));
    trsd_1 latch_1 (.R(r[1]), .S(s[1]), .Q1(q1[1]), .Q0(q0[1]));

    // TRIT 2
    invgr_1 t0_inv_2 (.A(t0[2]), .Y(t0_n[2]));
    invgr_1 t1_inv_2 (.A(t1[2]), .Y(t1_n[2]));
    a21oigr_1 r_gate_2 (.A1(we_n), .A2(we_n), .B1(t0_n[2]), .Y(r[2]));
    a21oigr_1 s_gate_2 (.A1(we_n), .A2(we_n), .B1(t1_n[2]), .Y(s[2]));
    trsd_1 latch_2 (.R(r[2]), .S(s[2]), .Q1(q1[2]), .Q0(q0[2]));

    // TRIT 3
    invgr_1 t0_inv_3 (.A(t0[3]), .Y(t0_n[3]));
    invgr_1 t1_inv_3 (.A(t1[3]), .Y(t1_n[3]));
    a21oigr_1 r_gate_3 (.A1(we_n), .A2(we_n), .B1(t0_n[3]), .Y(r[3]));
    a21oigr_1 s_gate_3 (.A1(we_n), .A2(we_n), .B1(t1_n[3]), .Y(s[3]));
    trsd_1 latch_3 (.R(r[3]), .S(s[3]), .Q1(q1[3]), .Q0(q0[3]));

endmodule
