* kv_tspc_dff_1, slow corner: CLK-to-Q with D reaching lev tau before the CLK edge, at three taus side by side, D and CLK slews 0.08 ns
.include header.spice
.include cell.spice
.param rc=133.33p rd=133.33p cl=0.5f tc={2n+rc/2}
* lev and the taus tau_ref, tau_at and tau_past, written by the test
.include point.spice

* SUPPLIES AND STIMULUS
* the edge at 0.5 ns stores the other level, the edge at 2 ns the one D takes
VDD vdd 0 {vdd}
VCK clk 0 PWL(0 0 0.5n 0 {0.5n+rc} {vdd} 1.25n {vdd} {1.25n+rc} 0 2n 0 {2n+rc} {vdd})
VDREF dref 0 PWL(0 {vdd-lev} {tc-tau_ref-rd/2} {vdd-lev} {tc-tau_ref+rd/2} {lev})
VDAT dat 0 PWL(0 {vdd-lev} {tc-tau_at-rd/2} {vdd-lev} {tc-tau_at+rd/2} {lev})
VDPAST dpast 0 PWL(0 {vdd-lev} {tc-tau_past-rd/2} {vdd-lev} {tc-tau_past+rd/2} {lev})

* CELLS AND LOADS
XREF clk dref qref qnref vdd 0 kv_tspc_dff_1
XAT clk dat qat qnat vdd 0 kv_tspc_dff_1
XPAST clk dpast qpast qnpast vdd 0 kv_tspc_dff_1
CREF qref 0 {cl}
CQNREF qnref 0 {cl}
CAT qat 0 {cl}
CQNAT qnat 0 {cl}
CPAST qpast 0 {cl}
CQNPAST qnpast 0 {cl}

.control
set num_threads=1
tran 2p 2.8n
* Q's first 50% crossing after the judged edge, either way, and its level at the end
meas tran delay_ref trig v(clk) val=0.54 td=1.9n rise=1 targ v(qref) val=0.54 td=1.9n cross=1
meas tran delay_at trig v(clk) val=0.54 td=1.9n rise=1 targ v(qat) val=0.54 td=1.9n cross=1
meas tran delay_past trig v(clk) val=0.54 td=1.9n rise=1 targ v(qpast) val=0.54 td=1.9n cross=1
meas tran end_ref find v(qref) at=2.79n
meas tran end_at find v(qat) at=2.79n
meas tran end_past find v(qpast) at=2.79n
quit
.endc
.end
