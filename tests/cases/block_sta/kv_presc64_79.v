// kv_presc64_79: the divide-by-64..79 prescaler of the first block, written by hand.
// Ratio = 64 + P. EN low forces MC low, so the ratio is 64. No reset and no clock tree:
// CLK goes straight to the 4/5 and to the second retimer stage.
//
// Roles (block/README.md, "Roles"):
//   div45         kv_div45_1, the 4/5 core on CLK; its Q rises on the edge into state
//                 001 or 000 (!Q1 rising)
//   cnt1..cnt4    kv_tspc_div2_1, a ripple chain on the 4/5's output: each stage is
//                 clocked by the Q_N of the one before, so it counts up
//   mc_*          kit gates, the mode-control term
//                 MC = P3.!Q1 + P2.Q1.!Q2 + P1.Q1.Q2.!Q3 + P0.Q1.Q2.Q3.!Q4
//                 as a chain of multiplexers, one select per counter stage
//   mcreg         kv_tspc_dffand2_1, registers the term AND EN on the 4/5's rising output
//                 edge and drives the 4/5's MC
//   ret1          kv_tspc_dff_1 on the 4/5's output, captures Q4
//   ret2          kv_tspc_dff_1 on CLK, retimes ret1's output to OUT
module kv_presc64_79 (CLK, P, EN, OUT);
	input CLK;
	input [3:0] P;
	input EN;
	output OUT;

	wire q45, mc, mc_term;
	wire q1, q1n, q2, q2n, q3, q3n, q4, q4n;
	wire m1, m2, m3;
	wire r1;

	// 4/5 core
	kv_div45_1 div45 (.CLK(CLK), .MC(mc), .Q(q45));

	// counter: four divide-by-2 stages in a ripple chain
	kv_tspc_div2_1 cnt1 (.CLK(q45), .Q(q1), .Q_N(q1n));
	kv_tspc_div2_1 cnt2 (.CLK(q1n), .Q(q2), .Q_N(q2n));
	kv_tspc_div2_1 cnt3 (.CLK(q2n), .Q(q3), .Q_N(q3n));
	kv_tspc_div2_1 cnt4 (.CLK(q3n), .Q(q4), .Q_N(q4n));

	// mode control: MC = Q1 ? m1 : P3, m1 = Q2 ? m2 : P2, m2 = Q3 ? m3 : P1, m3 = P0.!Q4.
	// Each counter output drives one pin, so that its load stays within the toggle's rate
	// bench: Q a select, Q_N the next stage's CLK.
	sg13g2_and2_1 mc_and (.A(P[0]), .B(q4n), .X(m3));
	sg13g2_mux2_1 mc_mux3 (.S(q3), .A0(P[1]), .A1(m3), .X(m2));
	sg13g2_mux2_1 mc_mux2 (.S(q2), .A0(P[2]), .A1(m2), .X(m1));
	sg13g2_mux2_1 mc_mux1 (.S(q1), .A0(P[3]), .A1(m1), .X(mc_term));

	// MC register: term AND EN, on the 4/5's rising output edge
	kv_tspc_dffand2_1 mcreg (.CLK(q45), .D1(mc_term), .D2(EN), .Q(mc), .Q_N());

	// output retimer: Q4 captured on the 4/5's output, then retimed to CLK
	kv_tspc_dff_1 ret1 (.CLK(q45), .D(q4), .Q(r1), .Q_N());
	kv_tspc_dff_1 ret2 (.CLK(CLK), .D(r1), .Q(OUT), .Q_N());
endmodule
