// The specify block of kv_div45_1 as verilog/kv_div45_1.v has it, made up with a setup that is not a number.
	specify
		(CLK => Q) = (0.1681, 0.1443);
		$setuphold (posedge CLK, posedge MC, 0.07119, 0.03833, notifier);
		$setuphold (posedge CLK, negedge MC, 0.12.05, -0.09309, notifier);
	endspecify
