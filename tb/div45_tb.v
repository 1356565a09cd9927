// Icarus bench of the kv_div45_1 model: Q must divide CLK by 5 with MC high and by 4 with MC low.
`timescale 1ns/1ps

module div45_tb;

	localparam integer settle_cycles = 10;	// CLK cycles after MC is set, before counting
	localparam integer period_count = 20;	// output periods counted in each mode
	localparam integer run_limit = 8;	// longest run of Q at one level, in CLK cycles

	reg CLK = 1'b0;
	reg MC = 1'b1;
	wire Q;

	integer cycle = 0;
	integer wrong = 0;
	reg broken;
	string trouble;

	kv_div45_1 dut (.Q(Q), .CLK(CLK), .MC(MC));

	// 10 ns period; Q is sampled at each falling edge, half a period after the rising one
	always #5 CLK = ~CLK;
	always @(negedge CLK)
		cycle = cycle + 1;

	// Samples Q at each falling edge while it stays at level; length counts the samples at
	// level, the one before the call included. A sample that is not 0 or 1, or a run longer
	// than run_limit, breaks the mode.
	task automatic hold(input reg level, output integer length);
		reg now;
		length = 1;
		now = level;
		while (!broken && now === level) begin
			@(negedge CLK);
			now = Q;
			if (now !== 1'b0 && now !== 1'b1) begin
				broken = 1;
				trouble = $sformatf("Q is %b at cycle %0d", now, cycle);
			end else if (now === level) begin
				length = length + 1;
				if (length > run_limit) begin
					broken = 1;
					trouble = $sformatf("no edge of Q within %0d cycles", run_limit);
				end
			end
		end
	endtask

	// One mode: the runs of period_count periods against want_high and want_low.
	task automatic measure(input reg mode, input integer want_high, input integer want_low);
		integer k, high, low, differ, uneven, first;
		integer period_high, period_low, first_high, first_low;
		reg level;
		MC = mode;
		broken = 0;
		differ = 0;
		uneven = 0;
		first = 0;
		repeat (settle_cycles) @(negedge CLK);

		// align on a rising edge of Q
		level = Q;
		if (level !== 1'b0 && level !== 1'b1) begin
			broken = 1;
			trouble = $sformatf("Q is %b at cycle %0d", level, cycle);
		end
		if (level === 1'b1)
			hold(1'b1, high);
		hold(1'b0, low);

		// periods, each a high run and the low run after it
		for (k = 1; k <= period_count && !broken; k = k + 1) begin
			hold(1'b1, high);
			hold(1'b0, low);
			if (k == 1) begin
				period_high = high;
				period_low = low;
			end else if (high != period_high || low != period_low)
				uneven = 1;
			if (high != want_high || low != want_low) begin
				differ = differ + 1;
				if (first == 0) begin
					first = k;
					first_high = high;
					first_low = low;
				end
			end
		end

		if (broken) begin
			$display("MC=%b: wrong ratio, %0s", mode, trouble);
			wrong = wrong + 1;
		end else if (differ == 0)
			$display("MC=%b: %0d periods, ratio %0d, high %0d, low %0d",
				mode, period_count, period_high + period_low, period_high, period_low);
		else begin
			if (!uneven)
				$display("MC=%b: %0d periods, ratio %0d, high %0d, low %0d; wrong ratio, not %0d (high %0d, low %0d)",
					mode, period_count, period_high + period_low, period_high, period_low,
					want_high + want_low, want_high, want_low);
			else
				$display("MC=%b: %0d periods; wrong ratio in %0d of them, the first (period %0d) ratio %0d, high %0d, low %0d, not %0d (high %0d, low %0d)",
					mode, period_count, differ, first, first_high + first_low, first_high, first_low,
					want_high + want_low, want_high, want_low);
			wrong = wrong + 1;
		end
	endtask

	initial begin
		measure(1'b1, 3, 2);
		measure(1'b0, 2, 2);
		if (wrong > 0)
			$fatal(1, "div45_tb: %0d of 2 modes with a wrong ratio", wrong);
		$display("div45_tb: both modes right");
		$finish;
	end

endmodule
