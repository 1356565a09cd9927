// Icarus bench that writes when MC reaches the 4/5 in the prescaler's netlist, for every P.
`timescale 1ns/1ps

module mc_arrival_tb;

	localparam real period = 0.4;		// ns, input period at the binding rate of 2.5 GHz
	localparam integer settle_cycles = 20;	// 4/5 cycles after P changes, more than one output period
	localparam integer count_cycles = 32;	// 4/5 cycles written at each P, two output periods
	localparam integer tick_limit = 16;	// input periods allowed between capture edges

	reg CLK = 1'b0;
	reg [3:0] P = 4'd0;
	reg EN = 1'b1;
	wire OUT;

	integer events;
	string events_name;
	reg writing = 1'b0;
	integer edges = 0;		// rising CLK edges since time 0
	real edge_time = 0.0;		// time of the last of them
	integer captures = 0;
	integer capture_edge = 0;
	integer write_from = 0;		// the captures that open the cycles written
	integer write_to = -1;
	reg q_before = 1'bx;

	kv_presc64_79 dut (.CLK(CLK), .P(P), .EN(EN), .OUT(OUT));

	`include "presc_start.vh"

	// EVENTS
	// The deciding edge leaves state 110. The flops' new state lands after this block has
	// read the old one, because the models assign it nonblocking.
	always @(posedge CLK) begin
		edges = edges + 1;
		edge_time = $realtime;
		if (writing && {dut.div45.X1.IQ, dut.div45.X2.IQ, dut.div45.X3.IQ} === 3'b110)
			$fdisplay(events, "deciding %0d %.4f %0d", P, edge_time, edges - capture_edge);
	end

	// The capture edge is the last CLK edge before the 4/5's output rises from 0 to 1.
	always @(dut.div45.Q) begin
		if (q_before === 1'b0 && dut.div45.Q === 1'b1) begin
			captures = captures + 1;
			capture_edge = edges;
			writing = captures >= write_from && captures <= write_to;
			if (writing)
				$fdisplay(events, "capture %0d %.4f %b", P, edge_time,
					{dut.div45.X1.IQ, dut.div45.X2.IQ, dut.div45.X3.IQ});
		end
		q_before = dut.div45.Q;
	end

	always @(dut.div45.MC)
		if (writing)
			$fdisplay(events, "mc %0d %.4f %b", P, $realtime, dut.div45.MC);

	// RUN
	task automatic tick;
		#(period / 2) CLK = 1'b1;
		#(period / 2) CLK = 1'b0;
	endtask

	initial begin
		integer p, ticks, last;
		reg missed;
		if (!$value$plusargs("events=%s", events_name))
			$fatal(1, "mc_arrival_tb: no +events=FILE");
		events = $fopen(events_name, "w");
		if (events == 0)
			$fatal(1, "mc_arrival_tb: cannot write %0s", events_name);
		$fdisplay(events, "# written by vvp running tb/mc_arrival_tb.v");
		$fdisplay(events, "period %.4f", period);

		restart({start_bits{1'b0}}, missed);
		if (missed) begin
			$fdisplay(events, "error the flops hold %b, not the start 0", state_now());
			$fclose(events);
			$finish;
		end

		for (p = 0; p < 16; p = p + 1) begin
			P = p;
			write_from = captures + settle_cycles;
			write_to = write_from + count_cycles - 1;
			ticks = 0;
			while (captures <= write_to) begin
				last = captures;
				tick;
				ticks = captures == last ? ticks + 1 : 0;
				if (ticks > tick_limit) begin
					$fdisplay(events, "error no capture edge within %0d input periods at P=%0d",
						tick_limit, p);
					$fclose(events);
					$finish;
				end
			end
		end
		$fdisplay(events, "end");
		$fclose(events);
		$finish;
	end

endmodule
