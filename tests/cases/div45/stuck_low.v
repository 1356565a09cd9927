// Stand-in for the kv_div45_1 model whose output stays low.
`timescale 1ns/1ps

module kv_div45_1 (Q, CLK, MC);

	output Q;
	input CLK, MC;

	assign Q = 1'b0;

endmodule
