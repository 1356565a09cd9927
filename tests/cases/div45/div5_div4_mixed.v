// Stand-in for the kv_div45_1 model whose periods are 5 and 4 cycles in turn whatever MC is.
`timescale 1ns/1ps

module kv_div45_1 (Q, CLK, MC);

	output Q;
	input CLK, MC;
	reg [3:0] count = 4'd0;

	// 3 high and 2 low, then 2 high and 2 low
	always @(posedge CLK)
		count <= count == 4'd8 ? 4'd0 : count + 4'd1;
	assign Q = count < 4'd3 || (count >= 4'd5 && count < 4'd7);

endmodule
