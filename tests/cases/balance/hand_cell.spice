* a stand-in for wddl_and2_1 with a known capacitor that VPWR charges once in every evaluate
.subckt wddl_and2_1 A_T A_F B_T B_F X_T X_F VGND VNB VPB VPWR
Bevaluate evaluate VGND V = v(A_T) + v(A_F)
Bprecharge precharge VGND V = v(VPWR) - v(A_T) - v(A_F)
Scharge VPWR store evaluate VGND charge
Sdischarge store VGND precharge VGND charge
Cstore store VGND 100f

* pins
Ca_t A_T VGND 2f
Ca_f A_F VGND 2f
Cb_t B_T VGND 2f
Cb_f B_F VGND 2f

* outputs through equal rc, fed by no supply of the cell
Btrue true VGND V = min(v(A_T), v(B_T))
Bfalse false VGND V = max(v(A_F), v(B_F))
Rtrue true X_T 10k
Rfalse false X_F 10k
Ctrue X_T VGND 5f
Cfalse X_F VGND 5f

* thresholds apart, so that the two switches are never on together
.model charge sw vt=1.2 vh=0.05 ron=1k roff=1e12
.ends
