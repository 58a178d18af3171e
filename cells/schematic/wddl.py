import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_STD

# device sizes in um
WN = 0.47
WP = 0.56
L = 0.15


def nfet():
    return NMOS_1p8V_STD(MosParams(w=WN, l=L))


def pfet():
    return PMOS_1p8V_STD(MosParams(w=WP, l=L))


@h.module
class wddl_and2_1:
    A_T, A_F, B_T, B_F = h.Inputs(4)
    X_T, X_F = h.Outputs(2)
    VGND, VNB, VPB, VPWR = h.Inouts(4)

    nt, sn, nf, sp = h.Signals(4)

    # true rail nand2
    nand_nb = nfet()(d=nt, g=B_T, s=sn, b=VNB)
    nand_na = nfet()(d=sn, g=A_T, s=VGND, b=VNB)
    nand_pb = pfet()(d=nt, g=B_T, s=VPWR, b=VPB)
    nand_pa = pfet()(d=nt, g=A_T, s=VPWR, b=VPB)

    # false rail nor2
    nor_na = nfet()(d=nf, g=A_F, s=VGND, b=VNB)
    nor_nb = nfet()(d=nf, g=B_F, s=VGND, b=VNB)
    nor_pa = pfet()(d=sp, g=A_F, s=VPWR, b=VPB)
    nor_pb = pfet()(d=nf, g=B_F, s=sp, b=VPB)

    # output inverters
    inv_nt = nfet()(d=X_T, g=nt, s=VGND, b=VNB)
    inv_pt = pfet()(d=X_T, g=nt, s=VPWR, b=VPB)
    inv_nf = nfet()(d=X_F, g=nf, s=VGND, b=VNB)
    inv_pf = pfet()(d=X_F, g=nf, s=VPWR, b=VPB)

    # keep the layout's gate-tied dummies, because extraction sees them as devices
    dummy_nx = nfet()(d=X_T, g=VGND, s=X_F, b=VNB)
    dummy_px = pfet()(d=X_T, g=VPWR, s=X_F, b=VPB)
    dummy_pnf = pfet()(d=nf, g=VPWR, s=VPWR, b=VPB)


CELLS = {"wddl_and2_1": wddl_and2_1}
