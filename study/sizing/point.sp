* a TSPC cell clocked at 1 GHz: CLK-to-Q and supply energy per CLK cycle
.include header.spice
.include cell.spice
.param per=1n cl=5f ramp=33.3p half='vdd/2'

* EDGES
* The divide-by-2's: Q rises at even edges and falls at odd ones, and edge k starts at
* per/2 + (k-1) per. A cell that divides otherwise sets them again in dut.spice, and
* ngspice keeps the last value of a .param.
.param clk_rise=6 q_rise=3 clk_fall=7 q_fall=4 cycles=8

* SUPPLIES AND CLOCK
VDD vdd 0 {vdd}
VCK clk 0 PULSE(0 {vdd} {per/2} {ramp} {ramp} {per/2-ramp} {per})

* CELL AND LOADS
* dut.spice holds the cell's instance and start, from the cell's study (run.tcl)
.include dut.spice
CL1 q 0 {cl}
CL2 qn 0 {cl}

* MEASUREMENTS
.tran 1p 11n
.meas tran clk_to_q_rise trig v(clk) val={half} rise={clk_rise} targ v(q) val={half} rise={q_rise}
.meas tran clk_to_q_fall trig v(clk) val={half} rise={clk_fall} targ v(q) val={half} fall={q_fall}
.meas tran charge integ i(VDD) from=2.4n to={2.4n+cycles*per}
.meas tran energy_per_cycle param='-charge*vdd/cycles'

.control
set num_threads=1
run
quit
.endc
.end
