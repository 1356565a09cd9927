// Two toggles in a ripple chain whose clocks are high from time 0: no edge at power-up.
`timescale 1ns/1ps

module tb_clock_high_at_start;

	reg clk = 1'b1;
	wire q1, q1n, q2, q2n;

	kv_tspc_div2_1 first (.CLK(clk), .Q(q1), .Q_N(q1n));
	kv_tspc_div2_1 second (.CLK(q1n), .Q(q2), .Q_N(q2n));

	initial begin
		#5 $display("start %b %b", q1, q2);
		clk = 1'b0;
		#5 clk = 1'b1;
		#5 $display("edge 1 %b %b", q1, q2);
		clk = 1'b0;
		#5 clk = 1'b1;
		#5 $display("edge 2 %b %b", q1, q2);
		$finish;
	end

endmodule
