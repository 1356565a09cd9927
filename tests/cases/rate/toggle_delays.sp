* kv_tspc_dff_1 as a divide-by-2: delays from the CLK edge to each output's far band edge
.include header.spice
.include cell.spice
.param per=2n cl=5f ramp=33.3p

* SUPPLIES AND CLOCK
VDD vdd 0 {vdd}
VCK clk 0 PULSE(0 {vdd} {per/2} {ramp} {ramp} {per/2-ramp} {per})

* CELL AND LOADS
XDUT clk qn q qn vdd 0 kv_tspc_dff_1
CL1 q 0 {cl}
CL2 qn 0 {cl}
.ic v(xdut.s)=0

.control
set num_threads=1
tran 1p 12n
* edge 4 starts at 7 ns: Q rises there and Q_N falls; edge 5 the other way
meas tran q_rise trig v(clk) val=0.54 rise=4 targ v(q) val=0.864 rise=2
meas tran qn_fall trig v(clk) val=0.54 rise=4 targ v(qn) val=0.216 fall=2
meas tran q_fall trig v(clk) val=0.54 rise=5 targ v(q) val=0.216 fall=3
meas tran qn_rise trig v(clk) val=0.54 rise=5 targ v(qn) val=0.864 rise=3
quit
.endc
.end
