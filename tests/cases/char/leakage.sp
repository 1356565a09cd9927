* kv_tspc_dff_1, slow corner: mean supply current with CLK high, D low and Q low, held for 200 ns
.include header.spice
.include cell.spice

* SUPPLIES AND STIMULUS
* the CLK edge at 1 ns stores D's 0
VDD vdd 0 {vdd}
VCK clk 0 PWL(0 0 1n 0 1.02n {vdd})
VD d 0 0

* CELL
XDUT clk d q qn vdd 0 kv_tspc_dff_1

.control
set num_threads=1
tran 0.1n 201n
* from 21 ns, when the current of the edge has died away
meas tran current avg i(vdd) from=21n to=201n
meas tran q_end find v(q) at=200n
meas tran qn_end find v(qn) at=200n
quit
.endc
.end
