// functional model; timing comes with the Liberty
`timescale 1ns / 1ps
`celldefine
module wddl_pre_1 (A_T, A_F, PRE, X_T, X_F, VGND, VNB, VPB, VPWR);
    input A_T, A_F, PRE;
    output X_T, X_F;
    inout VGND, VNB, VPB, VPWR;

    assign X_T = A_T & !PRE;
    assign X_F = A_F & !PRE;
endmodule
`endcelldefine
