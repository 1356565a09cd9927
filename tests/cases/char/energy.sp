* kv_tspc_dff_1, slow corner: supply energy in the CLK high phases after the edges that store 1 and 0, CLK slew 0.04 ns, 4 fF on each output
.include header.spice
.include cell.spice
.param P=1.4n rc=66.667p rd=33.333p cl=4f

* SUPPLIES AND STIMULUS
* CLK edges start at 0.5, 1.5 and 2.5 P; D rises a quarter period before the second
* and falls a quarter period before the third
VDD vdd 0 {vdd}
VCK clk 0 PULSE(0 {vdd} {0.5*P} {rc} {rc} {0.5*P-rc} {P})
VD d 0 PWL(0 0 {1.25*P} 0 {1.25*P+rd} {vdd} {2.25*P} {vdd} {2.25*P+rd} 0)

* CELL AND LOADS
XDUT clk d q qn vdd 0 kv_tspc_dff_1
CLQ q 0 {cl}
CLQN qn 0 {cl}

.control
set num_threads=1
tran 1p 4.2n
* from each edge's start to the start of the CLK fall (1.5 P to 2 P, 2.5 P to 3 P)
meas tran charge_1 integ i(vdd) from=2.1n to=2.8n
meas tran charge_0 integ i(vdd) from=3.5n to=4.2n
quit
.endc
.end
