// The specify block of kv_div45_1 as verilog/kv_div45_1.v has it, made up without the line of a falling MC.
	specify
		(CLK => Q) = (0.1681, 0.1443);
		$setuphold (posedge CLK, posedge MC, 0.07119, 0.03833, notifier);
	endspecify
