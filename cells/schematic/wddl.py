import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_STD

# lengths and widths in um
L = 0.15


def nfet(w):
    return NMOS_1p8V_STD(MosParams(w=w, l=L))


def pfet(w):
    return PMOS_1p8V_STD(MosParams(w=w, l=L))


@h.module
class wddl_and2_1:
    A_T, A_F, B_T, B_F = h.Inputs(4)
    X_T, X_F = h.Outputs(2)
    VGND, VNB, VPB, VPWR = h.Inouts(4)

    nt, sn, nf, sp = h.Signals(4)

    # true rail nand2
    nand_nb = nfet(0.78)(d=nt, g=B_T, s=sn, b=VNB)
    nand_na = nfet(0.90)(d=sn, g=A_T, s=VGND, b=VNB)
    nand_pb = pfet(0.42)(d=nt, g=B_T, s=VPWR, b=VPB)
    nand_pa = pfet(0.42)(d=nt, g=A_T, s=VPWR, b=VPB)

    # false rail nor2
    nor_na = nfet(0.70)(d=nf, g=A_F, s=VGND, b=VNB)
    nor_nb = nfet(0.70)(d=nf, g=B_F, s=VGND, b=VNB)
    nor_pa = pfet(0.715)(d=sp, g=A_F, s=VPWR, b=VPB)
    nor_pb = pfet(0.81)(d=nf, g=B_F, s=sp, b=VPB)

    # series node set and swing
    # nand_pass recharges sn from nt in every precharge, and nor_reset empties sp
    # whenever A is 0, so that sn swings when A is 1 and sp when A is 0.
    # nor_pass is inverted exactly when nand_nb is not, which keeps the charge
    # that B_T takes independent of A
    nand_pass = pfet(0.70)(d=nt, g=B_F, s=sn, b=VPB)
    nor_pass = nfet(0.80)(d=nf, g=B_T, s=sp, b=VNB)
    nor_reset = nfet(0.42)(d=sp, g=A_F, s=VGND, b=VNB)

    # output inverters
    inv_nt = nfet(0.72)(d=X_T, g=nt, s=VGND, b=VNB)
    inv_pt = pfet(0.755)(d=X_T, g=nt, s=VPWR, b=VPB)
    inv_pt2 = pfet(0.755)(d=X_T, g=nt, s=VPWR, b=VPB)
    inv_nf = nfet(0.72)(d=X_F, g=nf, s=VGND, b=VNB)
    inv_pf = pfet(0.755)(d=X_F, g=nf, s=VPWR, b=VPB)
    inv_pf2 = pfet(0.755)(d=X_F, g=nf, s=VPWR, b=VPB)

    # layout dummy between the output drains
    dummy_nx = nfet(0.72)(d=X_T, g=VGND, s=X_F, b=VNB)

    # pin and node matching
    # dummy_pa gives A_T a pfet gate against nor_reset's nfet gate on A_F, and the
    # off nfet load_nf adds the diffusion that nf lacks against nt. A device with
    # both sides on one node is avoided, since Magic counts that node's diffusion
    # twice and the extracted sn came out 5 fJ heavy.
    dummy_pa = pfet(0.86)(d=VPWR, g=A_T, s=VPWR, b=VPB)
    load_nf = nfet(0.50)(d=nf, g=VGND, s=VGND, b=VNB)


# a study of wddl_and2_1 with rails that wait for both inputs, not the library cell: its layout in
# benches/study/keeper misses the drive rule, NSD and the rising skew at ss, for the reasons in Design
# review, section Findings of the cell work, row C7
@h.module
class wddl_and2_1_keeper:
    A_T, A_F, B_T, B_F = h.Inputs(4)
    X_T, X_F = h.Outputs(2)
    VGND, VNB, VPB, VPWR = h.Inouts(4)

    nt, s1, s2, u1, u2, nf, v1, v2 = h.Signals(8)

    # true rail stacks in both orders
    t_n1b = nfet(0.70)(d=nt, g=B_T, s=s1, b=VNB)
    t_n1a = nfet(0.90)(d=s1, g=A_T, s=VGND, b=VNB)
    t_n2a = nfet(0.70)(d=nt, g=A_T, s=s2, b=VNB)
    t_n2b = nfet(0.90)(d=s2, g=B_T, s=VGND, b=VNB)

    # true rail pull-up chains
    # nt rises only once A_T and B_T have both fallen, as nf waits for A_F and B_F, and the keeper holds
    # nt while one of the two is high and the stacks are off
    t_p1a = pfet(0.55)(d=u1, g=A_T, s=VPWR, b=VPB)
    t_p1b = pfet(0.55)(d=nt, g=B_T, s=u1, b=VPB)
    t_p2b = pfet(0.55)(d=u2, g=B_T, s=VPWR, b=VPB)
    t_p2a = pfet(0.55)(d=nt, g=A_T, s=u2, b=VPB)
    t_keep = pfet(0.42)(d=nt, g=X_T, s=VPWR, b=VPB)

    # stack node sets
    # the sets take their charge from nt, since a set from VPWR raised nt through the other stack's
    # top device early in precharge
    t_set1 = pfet(0.42)(d=s1, g=A_T, s=nt, b=VPB)
    t_set2 = pfet(0.42)(d=s2, g=B_T, s=nt, b=VPB)

    # false rail nor2 with chains in both orders
    f_na = nfet(0.80)(d=nf, g=A_F, s=VGND, b=VNB)
    f_nb = nfet(0.80)(d=nf, g=B_F, s=VGND, b=VNB)
    f_p1a = pfet(0.55)(d=v1, g=A_F, s=VPWR, b=VPB)
    f_p1b = pfet(0.55)(d=nf, g=B_F, s=v1, b=VPB)
    f_p2b = pfet(0.55)(d=v2, g=B_F, s=VPWR, b=VPB)
    f_p2a = pfet(0.55)(d=nf, g=A_F, s=v2, b=VPB)

    # keeper of equal fight
    f_keep = pfet(0.42)(d=nf, g=X_F, s=VPWR, b=VPB)

    # chain node resets
    f_reset1 = nfet(0.42)(d=v1, g=A_F, s=VGND, b=VNB)
    f_reset2 = nfet(0.42)(d=v2, g=B_F, s=VGND, b=VNB)

    # pin and node matching
    f_dummya = nfet(0.60)(d=VGND, g=A_F, s=VGND, b=VNB)
    f_dummyb = nfet(0.60)(d=VGND, g=B_F, s=VGND, b=VNB)
    load_nf = nfet(0.80)(d=nf, g=VGND, s=VGND, b=VNB)
    load_v1 = nfet(0.80)(d=v1, g=VGND, s=VGND, b=VNB)
    load_v2 = nfet(0.80)(d=v2, g=VGND, s=VGND, b=VNB)

    # output inverters
    inv_nt = nfet(0.62)(d=X_T, g=nt, s=VGND, b=VNB)
    inv_pt = pfet(0.80)(d=X_T, g=nt, s=VPWR, b=VPB)
    inv_pt2 = pfet(0.80)(d=X_T, g=nt, s=VPWR, b=VPB)
    inv_nf = nfet(0.62)(d=X_F, g=nf, s=VGND, b=VNB)
    inv_pf = pfet(0.80)(d=X_F, g=nf, s=VPWR, b=VPB)
    inv_pf2 = pfet(0.80)(d=X_F, g=nf, s=VPWR, b=VPB)
    dummy_nx = nfet(0.72)(d=X_T, g=VGND, s=X_F, b=VNB)


@h.module
class wddl_pre_1:
    A_T, A_F, PRE = h.Inputs(3)
    X_T, X_F = h.Outputs(2)
    VGND, VNB, VPB, VPWR = h.Inouts(4)

    enable, nt, nf, st, sf = h.Signals(5)

    # precharge inverter shared by both rails
    pre_n = nfet(0.74)(d=enable, g=PRE, s=VGND, b=VNB)
    pre_p = pfet(1.12)(d=enable, g=PRE, s=VPWR, b=VPB)

    # pre_p's second finger
    pre_p2 = pfet(1.12)(d=enable, g=PRE, s=VPWR, b=VPB)

    # true rail nand2
    # the A nfet is at the bottom, so the stack's node st is already low when enable rises on a
    # rail whose A is 1. reset_t empties st in every precharge, so that the rail whose A is 0
    # charges st in every evaluate whatever A was before
    nand_t_enable = nfet(0.90)(d=nt, g=enable, s=st, b=VNB)
    nand_t_a = nfet(0.90)(d=st, g=A_T, s=VGND, b=VNB)
    nand_t_pa = pfet(0.42)(d=nt, g=A_T, s=VPWR, b=VPB)
    nand_t_penable = pfet(0.42)(d=nt, g=enable, s=VPWR, b=VPB)
    reset_t = nfet(0.42)(d=st, g=PRE, s=VGND, b=VNB)

    # false rail nand2
    nand_f_enable = nfet(0.90)(d=nf, g=enable, s=sf, b=VNB)
    nand_f_a = nfet(0.90)(d=sf, g=A_F, s=VGND, b=VNB)
    nand_f_pa = pfet(0.42)(d=nf, g=A_F, s=VPWR, b=VPB)
    nand_f_penable = pfet(0.42)(d=nf, g=enable, s=VPWR, b=VPB)
    reset_f = nfet(0.42)(d=sf, g=PRE, s=VGND, b=VNB)

    # output inverters
    inv_nt = nfet(0.72)(d=X_T, g=nt, s=VGND, b=VNB)
    inv_pt = pfet(0.755)(d=X_T, g=nt, s=VPWR, b=VPB)
    inv_pt2 = pfet(0.755)(d=X_T, g=nt, s=VPWR, b=VPB)
    inv_nf = nfet(0.72)(d=X_F, g=nf, s=VGND, b=VNB)
    inv_pf = pfet(0.755)(d=X_F, g=nf, s=VPWR, b=VPB)
    inv_pf2 = pfet(0.755)(d=X_F, g=nf, s=VPWR, b=VPB)

    # layout dummy between the output drains
    dummy_nx = nfet(0.72)(d=X_T, g=VGND, s=X_F, b=VNB)


# a study, not yet a library cell: its balance bench reads NED 5.1% and NSD 1.8% at tt, for the
# reasons in Design review, section Findings of the cell work, row C4
@h.module
class wddl_ao22_1:
    A1_T, A1_F, A2_T, A2_F, B1_T, B1_F, B2_T, B2_F = h.Inputs(8)
    X_T, X_F = h.Outputs(2)
    VGND, VNB, VPB, VPWR = h.Inouts(4)

    nt, s1, s2, pm, drain, nf, q1, q2, nm, hold = h.Signals(10)

    # true rail aoi22
    aoi_na1 = nfet(0.80)(d=nt, g=A1_T, s=s1, b=VNB)
    aoi_na2 = nfet(1.15)(d=s1, g=A2_T, s=VGND, b=VNB)
    aoi_nb1 = nfet(0.80)(d=nt, g=B1_T, s=s2, b=VNB)
    aoi_nb2 = nfet(1.15)(d=s2, g=B2_T, s=VGND, b=VNB)
    aoi_pb1 = pfet(0.84)(d=pm, g=B1_T, s=VPWR, b=VPB)
    aoi_pb2 = pfet(0.84)(d=pm, g=B2_T, s=VPWR, b=VPB)
    aoi_pa1 = pfet(0.84)(d=nt, g=A1_T, s=pm, b=VPB)
    aoi_pa2 = pfet(0.84)(d=nt, g=A2_T, s=pm, b=VPB)

    # false rail oai22
    oai_pa2 = pfet(0.84)(d=q1, g=A2_F, s=VPWR, b=VPB)
    oai_pa1 = pfet(0.84)(d=nf, g=A1_F, s=q1, b=VPB)
    oai_pb2 = pfet(0.84)(d=q2, g=B2_F, s=VPWR, b=VPB)
    oai_pb1 = pfet(0.84)(d=nf, g=B1_F, s=q2, b=VPB)
    oai_na1 = nfet(1.05)(d=nf, g=A1_F, s=nm, b=VNB)
    oai_na2 = nfet(1.05)(d=nf, g=A2_F, s=nm, b=VNB)
    oai_nb1 = nfet(1.40)(d=nm, g=B1_F, s=VGND, b=VNB)
    oai_nb2 = nfet(1.40)(d=nm, g=B2_F, s=VGND, b=VNB)

    # series nodes follow their output
    # s1 and s2 join nt while the bottom input is 0, and q1 and q2 join nf while
    # the false input at the supply end is 1. Each pair then swings in
    # complementary cycles, and no device joins a node to VGND while it is held high.
    # A pass pfet leaves s1 or s2 near a threshold when nt falls, so aoi_join ties
    # the two together once X_T rises
    aoi_pass_a = pfet(0.42)(d=nt, g=A2_T, s=s1, b=VPB)
    aoi_pass_b = pfet(0.42)(d=nt, g=B2_T, s=s2, b=VPB)
    aoi_join = nfet(0.42)(d=s1, g=X_T, s=s2, b=VNB)
    oai_reset_a = nfet(0.42)(d=q1, g=A2_F, s=nf, b=VNB)
    oai_reset_b = nfet(0.42)(d=q2, g=B2_F, s=nf, b=VNB)

    # channel pairing
    # aoi_na1, aoi_nb1, oai_na1 and oai_na2 turn on over low nodes only in cycles
    # where their own rail evaluates. Each pairing nfet turns on over low nodes in
    # the other cycles, so that an input draws the same channel charge whatever X
    # is. It sits across a pfet that is already on and leaves the logic unchanged
    oai_pair_a1 = nfet(0.42)(d=nf, g=A1_T, s=q1, b=VNB)
    aoi_pair_a1 = nfet(0.42)(d=nt, g=A1_F, s=pm, b=VNB)
    oai_pair_b1 = nfet(0.42)(d=nf, g=B1_T, s=q2, b=VNB)
    aoi_pair_a2 = nfet(0.42)(d=nt, g=A2_F, s=pm, b=VNB)

    # pm and nm in complementary cycles
    # pm falls and nm holds whenever B is 11, which covers the cycle with every
    # pair at 1 where both would float. Both stacks are gated by the B inputs
    # themselves, since nm also floats high while a B pair is late
    aoi_drain_b1 = nfet(0.60)(d=pm, g=B1_T, s=drain, b=VNB)
    aoi_drain_b2 = nfet(0.60)(d=drain, g=B2_T, s=VGND, b=VNB)
    oai_hold_b2 = pfet(0.42)(d=hold, g=B2_F, s=VPWR, b=VPB)
    oai_hold_b1 = pfet(0.42)(d=nm, g=B1_F, s=hold, b=VPB)

    # inner stack nodes
    # drain is set from VPWR while B2 is 0 and hold joins nm while B2 is 0, so
    # that drain falls in every cycle with B2 at 1 and hold in every other
    aoi_set_drain = pfet(0.42)(d=drain, g=B2_T, s=VPWR, b=VPB)
    oai_follow_hold = nfet(0.42)(d=hold, g=B2_F, s=nm, b=VNB)

    # output inverters
    inv_nt = nfet(0.72)(d=X_T, g=nt, s=VGND, b=VNB)
    inv_pt = pfet(0.755)(d=X_T, g=nt, s=VPWR, b=VPB)
    inv_pt2 = pfet(0.755)(d=X_T, g=nt, s=VPWR, b=VPB)
    inv_nf = nfet(0.72)(d=X_F, g=nf, s=VGND, b=VNB)
    inv_pf = pfet(0.755)(d=X_F, g=nf, s=VPWR, b=VPB)
    inv_pf2 = pfet(0.755)(d=X_F, g=nf, s=VPWR, b=VPB)

    # layout dummy between the output drains
    dummy_nx = nfet(0.72)(d=X_T, g=VGND, s=X_F, b=VNB)

    # X_F gate load against aoi_join on X_T
    dummy_xf = nfet(0.42)(d=VGND, g=X_F, s=VGND, b=VNB)


# a study of wddl_ao22_1 in 34 devices, not the library cell: its balance bench reads NED 5.1% and
# NSD 1.9% at tt, past the rows, and 34 devices are past the 32 or so that 28 sites hold
@h.module
class wddl_ao22_1_paired:
    A1_T, A1_F, A2_T, A2_F, B1_T, B1_F, B2_T, B2_F = h.Inputs(8)
    X_T, X_F = h.Outputs(2)
    VGND, VNB, VPB, VPWR = h.Inouts(4)

    nt, s1, s2, pm, drain, nf, q1, q2, nm, hold = h.Signals(10)

    # true rail aoi22
    aoi_na1 = nfet(0.80)(d=nt, g=A1_T, s=s1, b=VNB)
    aoi_na2 = nfet(1.15)(d=s1, g=A2_T, s=VGND, b=VNB)
    aoi_nb1 = nfet(0.80)(d=nt, g=B1_T, s=s2, b=VNB)
    aoi_nb2 = nfet(1.15)(d=s2, g=B2_T, s=VGND, b=VNB)
    aoi_pb1 = pfet(1.84)(d=pm, g=B1_T, s=VPWR, b=VPB)
    aoi_pb2 = pfet(1.84)(d=pm, g=B2_T, s=VPWR, b=VPB)
    aoi_pa1 = pfet(0.805)(d=nt, g=A1_T, s=pm, b=VPB)
    aoi_pa2 = pfet(0.46)(d=nt, g=A2_T, s=pm, b=VPB)

    # false rail oai22
    oai_pa2 = pfet(0.69)(d=q1, g=A2_F, s=VPWR, b=VPB)
    oai_pa1 = pfet(0.92)(d=nf, g=A1_F, s=q1, b=VPB)
    oai_pb2 = pfet(0.635)(d=q2, g=B2_F, s=VPWR, b=VPB)
    oai_pb1 = pfet(0.555)(d=nf, g=B1_F, s=q2, b=VPB)
    oai_na1 = nfet(0.80)(d=nf, g=A1_F, s=nm, b=VNB)
    oai_na2 = nfet(0.80)(d=nf, g=A2_F, s=nm, b=VNB)
    oai_nb1 = nfet(1.78)(d=nm, g=B1_F, s=VGND, b=VNB)
    oai_nb2 = nfet(1.56)(d=nm, g=B2_F, s=VGND, b=VNB)

    # stack nodes follow nt
    # s1 joins nt through a pfet and an nfet while A2 is 0, and s2 while B2 is 0,
    # so that each falls fully with nt where the present module needs a join on
    # X_T. The nfets gated by A2_F and B2_F also turn on over low nodes only when
    # X is 1, against oai_na2 and the resets that do so only when X is 0
    aoi_pass_a = pfet(0.42)(d=nt, g=A2_T, s=s1, b=VPB)
    aoi_pair_a2 = nfet(0.42)(d=nt, g=A2_F, s=s1, b=VNB)
    aoi_pass_b = pfet(0.42)(d=nt, g=B2_T, s=s2, b=VPB)
    aoi_pair_b2 = nfet(0.42)(d=nt, g=B2_F, s=s2, b=VNB)

    # chain nodes follow nf
    oai_reset_a = nfet(0.42)(d=q1, g=A2_F, s=nf, b=VNB)
    oai_reset_b = nfet(1.115)(d=q2, g=B2_F, s=nf, b=VNB)

    # pm and nm in complementary cycles
    aoi_drain_b1 = nfet(0.42)(d=pm, g=B1_T, s=drain, b=VNB)
    aoi_drain_b2 = nfet(0.42)(d=drain, g=B2_T, s=VGND, b=VNB)
    aoi_set_drain = pfet(0.42)(d=drain, g=B2_T, s=VPWR, b=VPB)
    oai_hold_b2 = pfet(0.42)(d=hold, g=B2_F, s=VPWR, b=VPB)
    oai_hold_b1 = pfet(0.42)(d=nm, g=B1_F, s=hold, b=VPB)

    # output inverters
    inv_nt = nfet(0.42)(d=X_T, g=nt, s=VGND, b=VNB)
    inv_pt = pfet(0.80)(d=X_T, g=nt, s=VPWR, b=VPB)
    inv_pt2 = pfet(0.80)(d=X_T, g=nt, s=VPWR, b=VPB)
    inv_nf = nfet(0.785)(d=X_F, g=nf, s=VGND, b=VNB)
    inv_pf = pfet(0.80)(d=X_F, g=nf, s=VPWR, b=VPB)
    inv_pf2 = pfet(0.80)(d=X_F, g=nf, s=VPWR, b=VPB)

    # layout dummy between the output drains
    dummy_nx = nfet(0.72)(d=X_T, g=VGND, s=X_F, b=VNB)


# a study, not yet a library cell: its balance bench reads NED 11.5% and NSD 3.0% at tt, for the reasons in
# Design review, section Findings of the cell work, row C5
@h.module
class wddl_ao32_1:
    A1_T, A1_F, A2_T, A2_F, A3_T, A3_F, B1_T, B1_F, B2_T, B2_F = h.Inputs(10)
    X_T, X_F = h.Outputs(2)
    VGND, VNB, VPB, VPWR = h.Inouts(4)

    nt, sa1, sa2, sb, pm, drain, nf, qa1, qa2, qb, nm, hold = h.Signals(12)

    # true rail aoi32
    aoi_na1 = nfet(1.00)(d=nt, g=A1_T, s=sa1, b=VNB)
    aoi_na2 = nfet(1.00)(d=sa1, g=A2_T, s=sa2, b=VNB)
    aoi_na3 = nfet(1.00)(d=sa2, g=A3_T, s=VGND, b=VNB)
    aoi_nb1 = nfet(0.95)(d=nt, g=B1_T, s=sb, b=VNB)
    aoi_nb2 = nfet(0.95)(d=sb, g=B2_T, s=VGND, b=VNB)
    aoi_pb1 = pfet(0.84)(d=pm, g=B1_T, s=VPWR, b=VPB)
    aoi_pb2 = pfet(0.84)(d=pm, g=B2_T, s=VPWR, b=VPB)
    aoi_pa1 = pfet(0.84)(d=nt, g=A1_T, s=pm, b=VPB)
    aoi_pa2 = pfet(0.84)(d=nt, g=A2_T, s=pm, b=VPB)
    aoi_pa3 = pfet(0.84)(d=nt, g=A3_T, s=pm, b=VPB)

    # false rail oai32
    oai_pa3 = pfet(0.84)(d=qa1, g=A3_F, s=VPWR, b=VPB)
    oai_pa2 = pfet(0.84)(d=qa2, g=A2_F, s=qa1, b=VPB)
    oai_pa1 = pfet(0.84)(d=nf, g=A1_F, s=qa2, b=VPB)
    oai_pb2 = pfet(0.84)(d=qb, g=B2_F, s=VPWR, b=VPB)
    oai_pb1 = pfet(0.84)(d=nf, g=B1_F, s=qb, b=VPB)
    oai_na1 = nfet(1.00)(d=nf, g=A1_F, s=nm, b=VNB)
    oai_na2 = nfet(1.00)(d=nf, g=A2_F, s=nm, b=VNB)
    oai_na3 = nfet(1.00)(d=nf, g=A3_F, s=nm, b=VNB)
    oai_nb1 = nfet(1.00)(d=nm, g=B1_F, s=VGND, b=VNB)
    oai_nb2 = nfet(1.00)(d=nm, g=B2_F, s=VGND, b=VNB)

    # series nodes follow their output
    # each true series node joins nt while the input just below it is 0, and each false
    # series node joins nf while the false input just above it is 1. sa1 then falls
    # when A2 and A3 are 1 or X is 1, and qa2 when they are not and X is 0, so that
    # sa1 and qa2, sa2 and qa1, and sb and qb swing in complementary cycles
    aoi_pass_a2 = pfet(0.42)(d=nt, g=A2_T, s=sa1, b=VPB)
    aoi_follow_a2 = nfet(0.42)(d=nt, g=A2_F, s=sa1, b=VNB)
    aoi_pass_a3 = pfet(0.42)(d=nt, g=A3_T, s=sa2, b=VPB)
    aoi_follow_a3 = nfet(0.42)(d=nt, g=A3_F, s=sa2, b=VNB)
    aoi_pass_b = pfet(0.42)(d=nt, g=B2_T, s=sb, b=VPB)
    aoi_follow_b = nfet(0.42)(d=nt, g=B2_F, s=sb, b=VNB)
    oai_reset_a2 = nfet(0.42)(d=qa2, g=A2_F, s=nf, b=VNB)
    oai_reset_a3 = nfet(0.42)(d=qa1, g=A3_F, s=nf, b=VNB)
    oai_reset_b = nfet(0.42)(d=qb, g=B2_F, s=nf, b=VNB)

    # oai_pa2 alone would leave qa2 at a threshold above nf while A2 is 1 and A3 is 0,
    # so oai_pass_a2 completes its fall and gives A2_T the gate that A2_F has in reset_a2
    oai_pass_a2 = nfet(0.42)(d=qa2, g=A2_T, s=qa1, b=VNB)

    # pm and nm in complementary cycles
    aoi_drain_b1 = nfet(0.42)(d=pm, g=B1_T, s=drain, b=VNB)
    aoi_drain_b2 = nfet(0.42)(d=drain, g=B2_T, s=VGND, b=VNB)
    oai_hold_b1 = pfet(0.42)(d=hold, g=B1_F, s=VPWR, b=VPB)
    oai_hold_b2 = pfet(0.42)(d=nm, g=B2_F, s=hold, b=VPB)

    # output inverters
    inv_nt = nfet(0.72)(d=X_T, g=nt, s=VGND, b=VNB)
    inv_pt = pfet(0.755)(d=X_T, g=nt, s=VPWR, b=VPB)
    inv_pt2 = pfet(0.755)(d=X_T, g=nt, s=VPWR, b=VPB)
    inv_nf = nfet(0.72)(d=X_F, g=nf, s=VGND, b=VNB)
    inv_pf = pfet(0.755)(d=X_F, g=nf, s=VPWR, b=VPB)
    inv_pf2 = pfet(0.755)(d=X_F, g=nf, s=VPWR, b=VPB)

    # layout dummy between the output drains
    dummy_nx = nfet(0.72)(d=X_T, g=VGND, s=X_F, b=VNB)

    # diffusion on nf against the pass devices on nt
    load_nf = nfet(2.0)(d=nf, g=VGND, s=VGND, b=VNB)


CELLS = {"wddl_and2_1": wddl_and2_1, "wddl_ao22_1": wddl_ao22_1, "wddl_ao32_1": wddl_ao32_1, "wddl_pre_1": wddl_pre_1}

# studies that stand in for a library cell, written under that cell's name
STUDIES = {"wddl_and2_1_keeper": ("wddl_and2_1", wddl_and2_1_keeper), "wddl_ao22_1_paired": ("wddl_ao22_1", wddl_ao22_1_paired)}
