case 1: Q4 timing against the output retimer, kv_tspc_dff_1 stand-ins, mos_ss 1.08 V 125 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.param vdd=1.08
.temp 125
.control
set corner=ss_1.08V_125C
* input periods (s): a grid over 0.25..1.5 GHz
set pers = ( 4e-9 2e-9 1.3333e-9 1e-9 8e-10 6.6667e-10 )
.endc
.include case1_body.inc
.end
