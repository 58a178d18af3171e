* a stand-in for wddl_pre_1 with a known capacitor that VPWR charges once in every evaluate
.subckt wddl_pre_1 A_T A_F PRE X_T X_F VGND VNB VPB VPWR
Bevaluate evaluate VGND V = v(VPWR) - v(PRE)
Scharge VPWR store evaluate VGND charge
Sdischarge store VGND PRE VGND charge
Cstore store VGND 100f

* pins
Ca_t A_T VGND 3f
Ca_f A_F VGND 3f
Cpre PRE VGND 2f

* outputs through equal rc, fed by no supply of the cell
Btrue true VGND V = min(v(A_T), v(VPWR) - v(PRE))
Bfalse false VGND V = min(v(A_F), v(VPWR) - v(PRE))
Rtrue true X_T 10k
Rfalse false X_F 10k
Ctrue X_T VGND 5f
Cfalse X_F VGND 5f

* thresholds apart, so that the two switches are never on together
.model charge sw vt=1.2 vh=0.05 ron=1k roff=1e12
.ends
