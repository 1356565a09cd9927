// Icarus bench of the prescaler's netlist: OUT must divide CLK by 64 + P for every P, from every start state.
`timescale 1ns/1ps

module presc_tb;

	localparam real period = 0.4;		// ns, input period at the binding rate of 2.5 GHz
	localparam integer count_periods = 4;	// output periods counted at each P
	localparam integer start_count = 16;
	parameter integer edge_limit = 96;	// input periods allowed between rising edges of OUT
	localparam integer settle_limit = 80;	// input periods after a start by which OUT must be 0 or 1

	reg CLK = 1'b0;
	reg [3:0] P = 4'd0;
	reg EN = 1'b1;
	wire OUT;

	integer cycle = 0;		// input periods since time 0
	integer start_cycle = 0;	// the input period of the last start
	integer wrong = 0;		// settings with a wrong ratio
	integer settings = 0;
	reg last;			// OUT at the end of the last input period
	reg watch = 1'b0;		// OUT must be 0 or 1
	integer unknown_cycle = -1;	// input period in which a watched OUT first left 0 and 1
	reg unknown_level;
	reg broken;
	string trouble;

	kv_presc64_79 dut (.CLK(CLK), .P(P), .EN(EN), .OUT(OUT));

	`include "presc_start.vh"

	// STARTS
	// All 0, all 1, the other seven states of the 4/5 and every other flop alone at 1.
	task automatic start_of(input integer i, output reg [start_bits-1:0] state, output string name);
		case (i)
			0: begin state = 10'b000_0000_000; name = "all 0"; end
			1: begin state = 10'b111_1111_111; name = "all 1"; end
			2: begin state = 10'b001_0000_000; name = "div45 001"; end
			3: begin state = 10'b010_0000_000; name = "div45 010"; end
			4: begin state = 10'b011_0000_000; name = "div45 011"; end
			5: begin state = 10'b100_0000_000; name = "div45 100"; end
			6: begin state = 10'b101_0000_000; name = "div45 101"; end
			7: begin state = 10'b110_0000_000; name = "div45 110"; end
			8: begin state = 10'b111_0000_000; name = "div45 111"; end
			9: begin state = 10'b000_1000_000; name = "cnt1"; end
			10: begin state = 10'b000_0100_000; name = "cnt2"; end
			11: begin state = 10'b000_0010_000; name = "cnt3"; end
			12: begin state = 10'b000_0001_000; name = "cnt4"; end
			13: begin state = 10'b000_0000_100; name = "mcreg"; end
			14: begin state = 10'b000_0000_010; name = "ret1"; end
			15: begin state = 10'b000_0000_001; name = "ret2"; end
			default: begin state = {start_bits{1'bx}}; name = "none"; end
		endcase
	endtask

	// MEASUREMENT
	always @(OUT)
		if (watch && OUT !== 1'b0 && OUT !== 1'b1 && unknown_cycle < 0) begin
			unknown_cycle = cycle;
			unknown_level = OUT;
		end

	// One input period, rising edge first; OUT is sampled at the falling edge.
	task automatic tick(output reg level);
		#(period / 2) CLK = 1'b1;
		#(period / 2) CLK = 1'b0;
		cycle = cycle + 1;
		level = OUT;
	endtask

	// Input periods up to the next rising edge of OUT (a sample 1 after a sample 0), that
	// edge's period included. A watched OUT at x or z, or more than edge_limit periods, breaks.
	// OUT is watched from one settling output period after a start, or from settle_limit
	// periods after it when OUT has no clean edges by then.
	task automatic next_rise(output integer length);
		reg now;
		length = 0;
		while (!broken) begin
			tick(now);
			length = length + 1;
			if (cycle - start_cycle >= settle_limit)
				watch = 1'b1;
			if (watch && now !== 1'b0 && now !== 1'b1 && unknown_cycle < 0) begin
				unknown_cycle = cycle;
				unknown_level = now;
			end
			if (unknown_cycle >= 0) begin
				broken = 1;
				trouble = $sformatf("OUT is %b in input period %0d", unknown_level, unknown_cycle);
			end else if (last === 1'b0 && now === 1'b1) begin
				last = now;
				return;
			end else if (length >= edge_limit) begin
				broken = 1;
				trouble = $sformatf("no rising edge of OUT within %0d input periods (OUT is %b)",
					edge_limit, now);
			end
			last = now;
		end
	endtask

	// One setting: the period in which P changes, one settling period, then count_periods
	// periods that must each be want input periods. Returns the first counted period's ratio.
	task automatic measure(input string name, input integer want, output integer ratio);
		integer k, length;
		string seen;
		reg miss;
		miss = 0;
		seen = "";
		ratio = 0;
		next_rise(length);
		next_rise(length);
		watch = 1'b1;
		for (k = 0; k < count_periods && !broken; k = k + 1) begin
			next_rise(length);
			if (k == 0)
				ratio = length;
			if (length != want)
				miss = 1;
			seen = {seen, $sformatf(" %0d", length)};
		end
		settings = settings + 1;
		if (broken) begin
			$display("%0s: wrong ratio, %0s", name, trouble);
			wrong = wrong + 1;
		end else if (miss) begin
			$display("%0s: wrong ratio,%0s, not %0d", name, seen, want);
			wrong = wrong + 1;
		end
	endtask

	// RUN
	// Puts the flops into start i with EN and P set; a flop that does not hold its start breaks.
	task automatic begin_start(input integer i, input reg enable, input integer p, output string name);
		reg [start_bits-1:0] state;
		reg missed;
		start_of(i, state, name);
		watch = 1'b0;
		unknown_cycle = -1;
		broken = 0;
		EN = enable;
		P = p;
		restart(state, missed);
		last = OUT;
		start_cycle = cycle;
		if (missed) begin
			broken = 1;
			trouble = $sformatf("the flops hold %b, not the start %b", state_now(), state);
		end
	endtask

	initial begin
		integer i, p, ratio;
		string name, ratios;

		for (i = 0; i < start_count; i = i + 1) begin
			begin_start(i, 1'b1, 0, name);
			ratios = "";
			for (p = 0; p < 16 && (p == 0 || !broken); p = p + 1) begin
				P = p;
				measure($sformatf("start %0s, P=%0d", name, p), 64 + p, ratio);
				ratios = {ratios, $sformatf(" %0d", ratio)};
			end
			if (broken)
				$display("start %0s: stopped at P=%0d", name, p - 1);
			else
				$display("start %0s: ratio%0s", name, ratios);
		end

		// EN low forces ratio 64
		begin_start(0, 1'b0, 15, name);
		measure($sformatf("EN low, start %0s, P=15", name), 64, ratio);
		if (!broken)
			$display("EN low, start %0s, P=15: ratio %0d", name, ratio);

		if (wrong > 0)
			$fatal(1, "presc_tb: wrong ratio in %0d of %0d settings", wrong, settings);
		$display("presc_tb: %0d settings right, input period %.3f ns, %0d output periods counted in each",
			settings, period, count_periods);
		$finish;
	end

endmodule
