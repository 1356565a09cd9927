* kv_tspc_dff_1, slow corner: D's capacitance from the mean current of slow 10 ns ramps, with CLK low and with CLK high
.include header.spice
.include cell.spice
.param ramp=10n

* SUPPLIES AND STIMULUS
* instance L has CLK low, instance H CLK high; D rises from 5 ns and falls from 25 ns
VDD vdd 0 {vdd}
VCKL clkl 0 0
VCKH clkh 0 {vdd}
VDL dl 0 PWL(0 0 5n 0 {5n+ramp} {vdd} 25n {vdd} {25n+ramp} 0)
VDH dh 0 PWL(0 0 5n 0 {5n+ramp} {vdd} 25n {vdd} {25n+ramp} 0)

* CELLS
XL clkl dl ql qnl vdd 0 kv_tspc_dff_1
XH clkh dh qh qnh vdd 0 kv_tspc_dff_1

.control
set num_threads=1
tran 50p 40n
* over each whole ramp, so that the mean current is the charge over the ramp time
meas tran low_rise avg i(vdl) from=5n to=15n
meas tran low_fall avg i(vdl) from=25n to=35n
meas tran high_rise avg i(vdh) from=5n to=15n
meas tran high_fall avg i(vdh) from=25n to=35n
quit
.endc
.end
