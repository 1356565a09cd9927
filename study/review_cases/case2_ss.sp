case 2: TSPC dip on a held-high s, kv_tspc_dff_1 schematic, mos_ss 1.08 V 125 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.param vdd=1.08
.temp 125
.control
set corner=ss_1.08V_125C
.endc
.include case2_body.inc
.end
