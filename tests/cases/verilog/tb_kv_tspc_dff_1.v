// Testbench of the kv_tspc_dff_1 model: D is clocked through and Q and Q_N are checked.
`timescale 1ns/1ps

module tb_kv_tspc_dff_1;

	reg CLK = 0;
	reg D = 0;
	wire Q, Q_N;
	reg [7:0] pattern = 8'b10110010;  // D at each edge, bit 0 first
	integer k;
	integer errors = 0;

	kv_tspc_dff_1 dut (.Q(Q), .Q_N(Q_N), .CLK(CLK), .D(D));

	// every output change, for the delays
	always @(Q)
		$display("change Q %b at %.3f", Q, $realtime);
	always @(Q_N)
		$display("change Q_N %b at %.3f", Q_N, $realtime);

	// 10 ns period, rising edges at 10k + 5 ns; D changes 2 ns before each edge
	initial begin
		#1 $display("start Q %b Q_N %b", Q, Q_N);
		for (k = 0; k < 8; k = k + 1) begin
			#2 D = pattern[k];
			#2 CLK = 1;
			$display("edge %0d at %.3f D %b", k, $realtime, D);
			#4 if (Q !== D || Q_N !== ~D) begin
				$display("wrong after edge %0d: D %b Q %b Q_N %b", k, D, Q, Q_N);
				errors = errors + 1;
			end
			#1 CLK = 0;
			#1;
		end
		$display("errors %0d", errors);
		$finish;
	end

endmodule
