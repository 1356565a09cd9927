case 2: TSPC dip on a held-high s, kv_tspc_dff_1 schematic, mos_tt 1.20 V 25 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.20
.temp 25
.control
set corner=tt_1.20V_25C
.endc
.include case2_body.inc
.end
