* a stand-in for wddl_ao22_1 with a known capacitor that VPWR charges once in every evaluate
.subckt wddl_ao22_1 A1_T A1_F A2_T A2_F B1_T B1_F B2_T B2_F X_T X_F VGND VNB VPB VPWR
Bevaluate evaluate VGND V = v(A1_T) + v(A1_F)
Bprecharge precharge VGND V = v(VPWR) - v(A1_T) - v(A1_F)
Scharge VPWR store evaluate VGND charge
Sdischarge store VGND precharge VGND charge
Cstore store VGND 100f

* pins
Ca1_t A1_T VGND 2f
Ca1_f A1_F VGND 2f
Ca2_t A2_T VGND 2f
Ca2_f A2_F VGND 2f
Cb1_t B1_T VGND 2f
Cb1_f B1_F VGND 2f
Cb2_t B2_T VGND 2f
Cb2_f B2_F VGND 2f

* outputs through equal rc, fed by no supply of the cell
Btrue true VGND V = max(min(v(A1_T), v(A2_T)), min(v(B1_T), v(B2_T)))
Bfalse false VGND V = min(max(v(A1_F), v(A2_F)), max(v(B1_F), v(B2_F)))
Rtrue true X_T 10k
Rfalse false X_F 10k
Ctrue X_T VGND 5f
Cfalse X_F VGND 5f

* thresholds apart, so that the two switches are never on together
.model charge sw vt=1.2 vh=0.05 ron=1k roff=1e12
.ends
