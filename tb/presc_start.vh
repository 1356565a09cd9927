// Start states of the prescaler's reset-less flops, for a bench that names its instance dut.

// STATE BITS
// Order of a start vector, most significant first: the 4/5's X1 X2 X3 (Q1 Q2 Q3), cnt1..cnt4,
// mcreg, ret1, ret2. A bit is the flop model's IQ; the cell's storage node s is its complement.
localparam integer start_bits = 10;

// Every flop's state as a vector in the order above.
function automatic [start_bits-1:0] state_now();
	state_now = {dut.div45.X1.IQ, dut.div45.X2.IQ, dut.div45.X3.IQ,
		dut.cnt1.IQ, dut.cnt2.IQ, dut.cnt3.IQ, dut.cnt4.IQ,
		dut.mcreg.IQ, dut.ret1.IQ, dut.ret2.IQ};
endfunction

// Puts the flops into state with CLK low, in the order of their clocks: the flops on CLK
// first, then those on the 4/5's output, then each counter stage. Setting a flop can make
// an edge on the clock of the flops after it (a power-up x to 1 is a rising edge too), so
// each later group is set after the earlier one has settled. missed is 1 when a flop then
// does not hold its start.
task automatic restart(input [start_bits-1:0] state, output reg missed);
	localparam real settle = 2.0;	// ns, longer than any path delay of the models
	CLK = 1'b0;
	dut.div45.X1.IQ = state[9];
	dut.div45.X2.IQ = state[8];
	dut.div45.X3.IQ = state[7];
	dut.ret2.IQ = state[0];
	#(settle);
	dut.cnt1.IQ = state[6];
	dut.mcreg.IQ = state[2];
	dut.ret1.IQ = state[1];
	#(settle);
	dut.cnt2.IQ = state[5];
	#(settle);
	dut.cnt3.IQ = state[4];
	#(settle);
	dut.cnt4.IQ = state[3];
	#(settle);
	missed = state_now() !== state;
endtask
