* a stand-in with known capacitors on its pins, the X pair 3% apart
.subckt wddl_and2_1 A_T A_F B_T B_F X_T X_F VGND VNB VPB VPWR
Ca_t A_T VGND 2f
Ca_f A_F VGND 2f
Cb_t B_T VPWR 3f
Cb_f B_F VPWR 3f
Cx_t X_T VNB 1.94f
Cx_f X_F VNB 2f
.ends
