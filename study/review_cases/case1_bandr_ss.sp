case 1, rising band: Q4 timing against the output retimer, kv_tspc_dff_1 stand-ins, mos_ss 1.08 V 125 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.param vdd=1.08
.temp 125
.control
set corner=ss_1.08V_125C
* input periods (s): around T = d_rise - 42..+18 ps, where case1_ss.sp puts a rising Q4 in the retimer setup/hold window
set pers = ( 9.2e-10 9.05e-10 8.9e-10 8.75e-10 8.6e-10 )
.endc
.include case1_body.inc
.end
