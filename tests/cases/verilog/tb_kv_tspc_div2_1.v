// Testbench of the kv_tspc_div2_1 model: it starts at Q = 0 and Q toggles at each rising CLK edge.
`timescale 1ns/1ps

module tb_kv_tspc_div2_1;

	reg CLK = 0;
	wire Q, Q_N;
	reg expect_q = 0;
	integer k;
	integer errors = 0;

	kv_tspc_div2_1 dut (.Q(Q), .Q_N(Q_N), .CLK(CLK));

	// every output change, for the delays
	always @(Q)
		$display("change Q %b at %.3f", Q, $realtime);
	always @(Q_N)
		$display("change Q_N %b at %.3f", Q_N, $realtime);

	// 10 ns period, rising edges at 10k + 5 ns
	initial begin
		#1 $display("start Q %b Q_N %b", Q, Q_N);
		if (Q !== 1'b0 || Q_N !== 1'b1)
			errors = errors + 1;
		for (k = 0; k < 8; k = k + 1) begin
			#4 CLK = 1;
			expect_q = ~expect_q;
			$display("edge %0d at %.3f", k, $realtime);
			#4 if (Q !== expect_q || Q_N !== ~expect_q) begin
				$display("wrong after edge %0d: Q %b Q_N %b", k, Q, Q_N);
				errors = errors + 1;
			end
			else
				$display("toggled to Q %b Q_N %b", Q, Q_N);
			#1 CLK = 0;
			#1;
		end
		$display("errors %0d", errors);
		$finish;
	end

endmodule
