// kavel test case for bench/slew_block.tcl: a block whose CLK port reaches no instance's CLK.
module kv_probe_block (CLK, OUT);
	input CLK;
	output OUT;
	wire q;
	kv_tspc_div2_1 cnt1 (.CLK(q), .Q(OUT), .Q_N(q));
endmodule
