* kv_tspc_dff_1, extracted by Magic
.subckt kv_tspc_dff_1 CLK D Q Q_N VDD VSS
X0 b1 x y VSS sg13_lv_nmos ad=0.11987p pd=1.08u as=0.1785p ps=1.73u w=0.525u l=0.13u pre_layout=0
X1 x D VSS VSS sg13_lv_nmos ad=0.1785p pd=1.73u as=0.1785p ps=1.73u w=0.525u l=0.13u pre_layout=0
X2 Q_N Q VSS VSS sg13_lv_nmos ad=0.238p pd=2.08u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
X3 a1 D VDD VDD sg13_lv_pmos ad=0.17125p pd=1.38u as=0.255p ps=2.18u w=0.75u l=0.13u pre_layout=0
X4 x CLK a1 VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.17125p ps=1.38u w=1u l=0.13u pre_layout=0
X5 VDD CLK y VDD sg13_lv_pmos ad=0.17125p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X6 VSS CLK b1 VSS sg13_lv_nmos ad=0.133p pd=1.08u as=0.11987p ps=1.08u w=0.7u l=0.13u pre_layout=0
X7 s y c1 VSS sg13_lv_nmos ad=0.1785p pd=1.73u as=0.11987p ps=1.08u w=0.525u l=0.13u pre_layout=0
X8 s y VDD VDD sg13_lv_pmos ad=0.255p pd=2.18u as=0.17125p ps=1.38u w=0.75u l=0.13u pre_layout=0
X9 VDD s Q VDD sg13_lv_pmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X10 Q_N Q VDD VDD sg13_lv_pmos ad=0.408p pd=3.08u as=0.228p ps=1.58u w=1.2u l=0.13u pre_layout=0
X11 VSS s Q VSS sg13_lv_nmos ad=0.133p pd=1.08u as=0.238p ps=2.08u w=0.7u l=0.13u pre_layout=0
X12 c1 CLK VSS VSS sg13_lv_nmos ad=0.11987p pd=1.08u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
Cw0 CLK D 6.15e-18
Cw1 CLK VDD 5.0765e-16
Cw2 CLK VSS 1.9218e-16
Cw3 CLK s 6.39e-18
Cw4 CLK x 2.158e-16
Cw5 CLK y 1.722e-16
Cw6 D VDD 1.1233e-16
Cw7 D VSS 1.5e-16
Cw8 D x 3.664e-17
Cw9 Q Q_N 1.0997e-16
Cw10 Q VDD 2.8894e-16
Cw11 Q VSS 2.691e-16
Cw12 Q c1 1.18e-18
Cw13 Q s 3.0964e-16
Cw14 Q y 3.79e-18
Cw15 Q_N VDD 1.4437e-16
Cw16 Q_N VSS 1.9461e-16
Cw17 Q_N s 2.38e-18
Cw18 VDD VSS 2.4392e-16
Cw19 VDD a1 1.305e-17
Cw20 VDD s 1.7988e-16
Cw21 VDD x 1.6558e-16
Cw22 VDD y 2.3058e-16
Cw23 VSS b1 1.164e-17
Cw24 VSS c1 1.117e-17
Cw25 VSS s 1.6069e-16
Cw26 VSS x 1.7995e-16
Cw27 VSS y 1.7778e-16
Cw28 a1 x 1.211e-17
Cw29 b1 y 8.41e-18
Cw30 c1 s 3.92e-18
Cw31 c1 y 4.71e-18
Cw32 s y 1.1882e-16
Cw33 x y 2.3032e-16
.ends kv_tspc_dff_1
