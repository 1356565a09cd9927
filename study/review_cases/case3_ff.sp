case 3: TSPC hold at low clock rates, kv_tspc_dff_1 schematic, mos_ff 1.20 V 125 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.param vdd=1.20
.temp 125
.control
set corner=ff_1.20V_125C
.endc
.include case3_body.inc
.end
