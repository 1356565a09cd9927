case 1, falling band: Q4 timing against the output retimer, kv_tspc_dff_1 stand-ins, mos_ss 1.08 V 125 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.param vdd=1.08
.temp 125
.control
set corner=ss_1.08V_125C
* input periods (s): around T = d_fall + 60..83 ps, where case1_ss.sp puts a falling Q4 in the retimer setup/hold window
set pers = ( 1e-9 9.9e-10 9.8e-10 9.7e-10 9.6e-10 )
.endc
.include case1_body.inc
.end
