* a TSPC cell as a divide-by-2 at 1 GHz: CLK-to-Q and supply energy per CLK cycle
.include header.spice
.include cell.spice
.param per=1n cl=5f ramp=33.3p half='vdd/2'

* SUPPLIES AND CLOCK
VDD vdd 0 {vdd}
VCK clk 0 PULSE(0 {vdd} {per/2} {ramp} {ramp} {per/2-ramp} {per})

* CELL AND LOADS
* dut.spice holds the cell's instance and start, from the cell's study (run.tcl)
.include dut.spice
CL1 q 0 {cl}
CL2 qn 0 {cl}

* MEASUREMENTS
* Q rises at even edges and falls at odd ones; edge k starts at per/2 + (k-1) per
.tran 1p 11n
.meas tran clk_to_q_rise trig v(clk) val={half} rise=6 targ v(q) val={half} rise=3
.meas tran clk_to_q_fall trig v(clk) val={half} rise=7 targ v(q) val={half} fall=4
.meas tran charge integ i(VDD) from=2.4n to=10.4n
.meas tran energy_per_cycle param='-charge*vdd/8'

.control
set num_threads=1
run
quit
.endc
.end
