* an ideal stand-in for the driver inverter, drawing nothing from VPWR
.subckt sky130_fd_sc_hs__inv_1 VNB VPB VPWR VGND Y A
Binvert Y VGND V = v(VPWR) - v(A)
.ends
