.subckt made_up Y VSS VDD A
X0 Y A VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.84u l=0.13u
C0 A VDD some
.ends
