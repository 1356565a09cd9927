* kv_tspc_dff_1, slow corner: CLK-to-output delays and 20%-80% slews at a CLK slew of 0.04 ns and 4 fF on each output
.include header.spice
.include cell.spice
.param rc=66.667p rd=33.333p cl=4f

* SUPPLIES AND STIMULUS
* CLK edges start at 0.5, 2.5 and 4.5 ns and store 0, 1 and 0; D moves 1 ns before each
VDD vdd 0 {vdd}
VCK clk 0 PULSE(0 {vdd} 0.5n {rc} {rc} 1n 2n)
VD d 0 PWL(0 0 1.5n 0 {1.5n+rd} {vdd} 3.5n {vdd} {3.5n+rd} 0)

* CELL AND LOADS
XDUT clk d q qn vdd 0 kv_tspc_dff_1
CLQ q 0 {cl}
CLQN qn 0 {cl}

.control
set num_threads=1
tran 1p 5.5n
* thresholds 20%, 50% and 80% of 1.08 V
meas tran q_rise trig v(clk) val=0.54 td=2n rise=1 targ v(q) val=0.54 td=2n rise=1
meas tran q_rise_slew trig v(q) val=0.216 td=2n rise=1 targ v(q) val=0.864 td=2n rise=1
meas tran qn_fall trig v(clk) val=0.54 td=2n rise=1 targ v(qn) val=0.54 td=2n fall=1
meas tran qn_fall_slew trig v(qn) val=0.864 td=2n fall=1 targ v(qn) val=0.216 td=2n fall=1
meas tran q_fall trig v(clk) val=0.54 td=4n rise=1 targ v(q) val=0.54 td=4n fall=1
meas tran q_fall_slew trig v(q) val=0.864 td=4n fall=1 targ v(q) val=0.216 td=4n fall=1
meas tran qn_rise trig v(clk) val=0.54 td=4n rise=1 targ v(qn) val=0.54 td=4n rise=1
meas tran qn_rise_slew trig v(qn) val=0.216 td=4n rise=1 targ v(qn) val=0.864 td=4n rise=1
quit
.endc
.end
