// Testbench of the kv_tspc_dffand2_1 model: every D1 and D2 level is clocked in and Q and Q_N are checked.
`timescale 1ns/1ps

module tb_kv_tspc_dffand2_1;

	reg CLK = 0;
	reg D1 = 0;
	reg D2 = 0;
	wire Q, Q_N;
	// D1 and D2 at each edge, first edge in the lowest bits; each 0 follows a 1
	reg [15:0] pattern = 16'b00_11_10_11_01_11_00_11;
	integer k;
	integer errors = 0;

	kv_tspc_dffand2_1 dut (.Q(Q), .Q_N(Q_N), .CLK(CLK), .D1(D1), .D2(D2));

	// every output change, for the delays
	always @(Q)
		$display("change Q %b at %.3f", Q, $realtime);
	always @(Q_N)
		$display("change Q_N %b at %.3f", Q_N, $realtime);

	// 10 ns period, rising edges at 10k + 5 ns; D1 and D2 change 2 ns before each edge
	initial begin
		#1 $display("start Q %b Q_N %b", Q, Q_N);
		for (k = 0; k < 8; k = k + 1) begin
			#2 {D1, D2} = pattern[2*k +: 2];
			#2 CLK = 1;
			$display("edge %0d at %.3f D1 %b D2 %b", k, $realtime, D1, D2);
			#4 if (Q !== (D1 & D2) || Q_N !== ~(D1 & D2)) begin
				$display("wrong after edge %0d: D1 %b D2 %b Q %b Q_N %b", k, D1, D2, Q, Q_N);
				errors = errors + 1;
			end
			else
				$display("stored D1 %b D2 %b Q %b Q_N %b", D1, D2, Q, Q_N);
			#1 CLK = 0;
			#1;
		end
		$display("errors %0d", errors);
		$finish;
	end

endmodule
