* kv_tspc_dff_1 storing a 1, CLK held high after the edge and D falling 100 ps after it: time until Q leaves its band
.include header.spice
.include cell.spice
.param ramp=33.3p

* SUPPLIES AND STIMULUS
VDD vdd 0 {vdd}
VCK clk 0 PWL(0 0 1n 0 {1n+ramp} {vdd})
VD d 0 PWL(0 {vdd} 1.1n {vdd} {1.1n+ramp} 0)

* CELL
XDUT clk d q qn vdd 0 kv_tspc_dff_1
.ic v(xdut.s)=1.08

.control
set num_threads=1
tran 1n 40u 0 10n
* x leaks up through the clock pmos, y discharges, s rises and Q falls
meas tran q_leaves when v(q)=0.864 fall=1
quit
.endc
.end
