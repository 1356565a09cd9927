# made-up results of every job at one grid point (CLK slew 0.02 ns, load 1 fF, constraint slews 0.08 ns)
delay_D {
    Q/cell_rise 1.2345e-10   Q/rise_transition 2.0e-11   Q/cell_fall 1.1e-10   Q/fall_transition 1.8e-11
    Q_N/cell_rise 1.6e-10    Q_N/rise_transition 2.2e-11 Q_N/cell_fall 1.5e-10 Q_N/fall_transition 1.9e-11
    energy/1 6.0e-15 window/1 5.0e-10 energy/0 7.0e-15 window/0 5.0e-10
}
inputs_D {
    energy/clock_rise 1.0e-16 capacitance/clock_rise 5.0e-15 window/clock_rise 1.0e-9
    energy/clock_fall 4.0e-15 capacitance/clock_fall 5.2e-15 window/clock_fall 1.0e-9
    energy/data_rise 3.0e-16 capacitance/data_rise 2.2e-15 window/data_rise 1.0e-9
    energy/data_fall 2.5e-15 capacitance/data_fall 2.0e-15 window/data_fall 1.0e-9
}
leakage {
    states {{0 0 0} 1e-9 {0 0 1} 2e-9 {0 1 0} 3e-9 {0 1 1} 4e-9 {1 0 0} 5e-9 {1 0 1} 6e-9 {1 1 0} 7e-9 {1 1 1} 8e-9}
    lost {}
}
fmax {fmax_ghz 5.218}
fmin {fmin_mhz 0.1}
slew_limit {passes 1e-9 fails 1.3e-9}
width_high {values {6.0e-11}}
width_low {values {5.5e-11}}
setup_rise_D {values {3.0e-11}}
setup_fall_D {values {5.0e-11}}
hold_rise_D {values {2.0e-11}}
hold_fall_D {values {-3.0e-11}}
