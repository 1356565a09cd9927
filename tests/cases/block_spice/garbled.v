module kv_probe_block (CLK,
    EN,
    OUT,
    P,
    VDD,
    VSS);
 input CLK;
 input EN;
 output OUT;
 input [1:0] P;
 inout VDD;
 inout VSS;

 wire n2;
 wire \x[1] ;

 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_fill_1 FILLER_0_14 ();
 sg13g2_fill_8 FILLER_1_0 ();
 sg13g2_nand3_1 g1 (.Y(\x[1] ),
    .A(P[0],
    .B(P[1]),
    .C(EN),
    .VDD(VDD),
    .VSS(VSS));
 sg13g2_inv_1 \g2[0]  (.VDD(VDD),
    .Y(n2),
    .A(\x[1] ),
    .VSS(VSS));
 kv_empty_1 gap (.VDD(VDD),
    .VSS(VSS));
 kv_probe_1 reg1 (.CLK(CLK),
    .D(n2),
    .Q(OUT),
    .VDD(VDD),
    .VSS(VSS));
endmodule
