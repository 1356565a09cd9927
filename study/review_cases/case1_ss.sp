case 1: Q4 timing against the output retimer, kv_tspc_dff_1 stand-ins, mos_ss 1.08 V 125 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.param vdd=1.08
.temp 125
.control
set corner=ss_1.08V_125C
.endc
.include case1_body.inc
.end
