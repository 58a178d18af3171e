* port lines of cells that the bench's sequence tests name, with no devices
.subckt wddl_ao22_1 A1_T A1_F A2_T A2_F B1_T B1_F B2_T B2_F X_T X_F VGND VNB VPB VPWR
.ends
.subckt wddl_pre_1 A_T A_F PRE X_T X_F VGND VNB VPB VPWR
.ends
.subckt wddl_ao32_1 A1_T A1_F A2_T A2_F A3_T A3_F B1_T B1_F B2_T B2_F X_T X_F VGND VNB VPB VPWR
.ends
