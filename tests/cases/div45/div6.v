// Stand-in for the kv_div45_1 model that divides CLK by 6 (3 high, 3 low) whatever MC is.
`timescale 1ns/1ps

module kv_div45_1 (Q, CLK, MC);

	output Q;
	input CLK, MC;
	reg [2:0] count = 3'd0;

	always @(posedge CLK)
		count <= count == 3'd5 ? 3'd0 : count + 3'd1;
	assign Q = count < 3'd3;

endmodule
