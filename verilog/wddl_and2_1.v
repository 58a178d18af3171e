// functional model; timing comes with the Liberty
`timescale 1ns / 1ps
`celldefine
module wddl_and2_1 (A_T, A_F, B_T, B_F, X_T, X_F, VGND, VNB, VPB, VPWR);
    input A_T, A_F, B_T, B_F;
    output X_T, X_F;
    inout VGND, VNB, VPB, VPWR;

    assign X_T = A_T & B_T;
    assign X_F = A_F | B_F;
endmodule
`endcelldefine
