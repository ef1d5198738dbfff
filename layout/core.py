import pathlib

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "core.gds"
PNG = ROOT / "doc" / "core.png"

# transistors of cells/pair.spice, cells/tail.spice and cells/level.spice, with their nets flattened
# as the extracted core names them (xtail_mgrow for mgrow in xtail)
# name: model, total width, length, fingers, net above, gate, net below, pieces
MOS = {
    # pair, with an even finger count so the two halves are equal
    "MN1": ("nfet_01v8_lvt", 130, 0.15, 66, "LP", "LN", "tail_node", 2),
    "MN2": ("nfet_01v8_lvt", 130, 0.15, 66, "LN", "LP", "tail_node", 2),
    "MP1": ("pfet_01v8_lvt", 110, 0.35, 56, "LP", "LN", "top_node", 2),
    "MP2": ("pfet_01v8_lvt", 110, 0.35, 56, "LN", "LP", "top_node", 2),
    "SWA": ("nfet_01v8_lvt", 60, 0.15, 12, "xpair_na_p", "S0", "xpair_na_n", 1),
    "SWB": ("nfet_01v8_lvt", 60, 0.15, 12, "xpair_nb_p", "S1", "xpair_nb_n", 1),
    "PDA1": ("nfet_01v8", 0.42, 1, 1, "xpair_na_p", "S0", "VSS", 1),
    "PDA2": ("nfet_01v8", 0.42, 1, 1, "xpair_na_n", "S0", "VSS", 1),
    "PUA1": ("pfet_01v8", 0.42, 1, 1, "xpair_na_p", "S0", "VDD", 1),
    "PUA2": ("pfet_01v8", 0.42, 1, 1, "xpair_na_n", "S0", "VDD", 1),
    "PDB1": ("nfet_01v8", 0.42, 1, 1, "xpair_nb_p", "S1", "VSS", 1),
    "PDB2": ("nfet_01v8", 0.42, 1, 1, "xpair_nb_n", "S1", "VSS", 1),
    "PUB1": ("pfet_01v8", 0.42, 1, 1, "xpair_nb_p", "S1", "VDD", 1),
    "PUB2": ("pfet_01v8", 0.42, 1, 1, "xpair_nb_n", "S1", "VDD", 1),

    # growth mirror
    "MD": ("nfet_01v8_lvt", 8, 0.5, 2, "IREF", "IREF", "VSS", 2),
    "MO": ("nfet_01v8_lvt", 384, 0.5, 96, "xtail_mgrow", "IREF", "VSS", 4),
    "MS0": ("nfet_01v8_lvt", 88, 0.5, 22, "xtail_mseg0", "IREF", "VSS", 2),
    "MS1": ("nfet_01v8_lvt", 120, 0.5, 30, "xtail_mseg1", "IREF", "VSS", 2),
    "ES0": ("nfet_01v8_lvt", 8, 0.15, 2, "xtail_mgrow", "S0", "xtail_mseg0", 1),
    "ES1": ("nfet_01v8_lvt", 12, 0.15, 3, "xtail_mgrow", "S1", "xtail_mseg1", 1),

    # top mirror
    "MLD": ("nfet_01v8_lvt", 1, 0.5, 1, "ILVL", "ILVL", "VSS", 1),
    "MT": ("nfet_01v8_lvt", 144, 0.5, 36, "xtail_mtop", "ILVL", "VSS", 2),
    "MT0": ("nfet_01v8_lvt", 8, 0.5, 2, "xtail_mtseg0", "ILVL", "VSS", 1),
    "ET0": ("nfet_01v8_lvt", 8, 0.15, 2, "xtail_mtop", "S0", "xtail_mtseg0", 1),
    "MT1": ("nfet_01v8_lvt", 48, 0.5, 12, "xtail_mtseg1", "ILVL", "VSS", 1),
    "ET1": ("nfet_01v8_lvt", 12, 0.15, 3, "xtail_mtop", "S1", "xtail_mtseg1", 1),

    # sw2 halves and their handover gates
    "SW2G": ("nfet_01v8_lvt", 260, 0.15, 52, "tail_node", "xtail_bgrow", "xtail_mgrow", 2),
    "SW2T": ("nfet_01v8_lvt", 120, 0.15, 24, "tail_node", "xtail_btop", "xtail_mtop", 2),
    "TK": ("nfet_01v8_lvt", 0.42, 0.5, 1, "tail_node", "IREF", "VSS", 1),
    "BNN": ("nfet_01v8", 16, 0.15, 2, "xtail_b_n", "B", "VSS", 1),
    "BNP": ("pfet_01v8", 32, 0.15, 4, "xtail_b_n", "B", "VDD", 1),
    "TNA": ("nfet_01v8", 8, 0.15, 1, "xtail_btop_n", "B", "xtail_btop_x", 1),
    "TNB": ("nfet_01v8", 8, 0.15, 1, "xtail_btop_x", "LVL", "VSS", 1),
    "TPA": ("pfet_01v8", 8, 0.15, 1, "xtail_btop_n", "B", "VDD", 1),
    "TPB": ("pfet_01v8", 8, 0.15, 1, "xtail_btop_n", "LVL", "VDD", 1),
    "HTN": ("nfet_01v8", 16, 0.15, 2, "xtail_btop", "xtail_btop_n", "VSS", 1),
    "HTP": ("pfet_01v8", 40, 0.15, 4, "xtail_btop", "xtail_btop_n", "VDD", 1),
    "LIN": ("nfet_01v8", 2, 0.15, 1, "xtail_lvl_n", "LVL", "VSS", 1),
    "LIP": ("pfet_01v8", 4, 0.15, 1, "xtail_lvl_n", "LVL", "VDD", 1),
    "LDN": ("nfet_01v8", 8, 0.15, 1, "xtail_lvl_d", "xtail_lvl_n", "VSS", 1),
    "LDP": ("pfet_01v8", 16, 0.15, 2, "xtail_lvl_d", "xtail_lvl_n", "VDD", 1),
    "HGP1": ("pfet_01v8", 60, 0.15, 6, "xtail_hg_x", "xtail_lvl_d", "VDD", 1),
    "HGP2": ("pfet_01v8", 60, 0.15, 6, "xtail_bgrow", "xtail_b_n", "xtail_hg_x", 1),
    "HGN1": ("nfet_01v8", 40, 0.15, 4, "xtail_bgrow", "xtail_b_n", "VSS", 1),
    "HGN2": ("nfet_01v8", 40, 0.15, 4, "xtail_bgrow", "xtail_lvl_d", "VSS", 1),

    # header
    "SWH": ("pfet_01v8_hvt", 360, 0.15, 72, "top_node", "BB", "VDD", 2),

    # kick and sw1 references
    "RM": ("nfet_01v8_lvt", 1, 0.5, 1, "xtail_kref_n", "ILVL", "VSS", 1),
    "RPD": ("pfet_01v8_lvt", 4, 1, 1, "xtail_kref_n", "xtail_kref_n", "VDD", 1),
    "RPK": ("pfet_01v8_lvt", 4, 1, 1, "xtail_vkick", "xtail_kref_n", "VDD", 1),
    "KT2": ("nfet_01v8", 1, 0.15, 1, "xtail_vk_code2", "xtail_sel0_n", "VSS", 1),
    "KT1": ("nfet_01v8", 1, 0.15, 1, "xtail_vk_code1", "xtail_sel1_n", "VSS", 1),
    "RMK": ("nfet_01v8_lvt", 1, 0.5, 1, "xtail_vkick_p", "ILVL", "VSS", 1),
    "LT2": ("pfet_01v8_hvt", 2, 0.15, 1, "xtail_vl_code2", "S0", "VDD", 1),
    "LT1": ("pfet_01v8_hvt", 2, 0.15, 1, "xtail_vl_code1", "S1", "VDD", 1),
    "S0N": ("nfet_01v8", 1, 0.15, 1, "xtail_sel0_n", "S0", "VSS", 1),
    "S0P": ("pfet_01v8_hvt", 2, 0.15, 1, "xtail_sel0_n", "S0", "VDD", 1),
    "S1N": ("nfet_01v8", 1, 0.15, 1, "xtail_sel1_n", "S1", "VSS", 1),
    "S1P": ("pfet_01v8_hvt", 2, 0.15, 1, "xtail_sel1_n", "S1", "VDD", 1),
    "RPS": ("pfet_01v8_lvt", 2, 1, 1, "xtail_sw1_ref", "xtail_kref_n", "VDD", 1),
    "RSD": ("nfet_01v8_lvt", 1, 0.5, 1, "xtail_sw1_ref", "xtail_sw1_ref", "VSS", 1),

    # sw1 switches and their gates
    "S1B": ("nfet_01v8_lvt", 16, 0.15, 2, "xtail_s1_bm", "A", "xtail_s1_n", 1),
    "S1A": ("nfet_01v8_lvt", 4, 0.15, 1, "xtail_s1_am", "xtail_a_s0", "xtail_s1_n", 1),
    "S1S": ("nfet_01v8_lvt", 4, 0.15, 1, "xtail_s1_sm", "xtail_a_s1", "xtail_s1_n", 1),
    "GA1": ("nfet_01v8", 2, 0.15, 1, "xtail_a_s0n", "A", "xtail_ga_x", 1),
    "GA2": ("nfet_01v8", 2, 0.15, 1, "xtail_ga_x", "S0", "VSS", 1),
    "GA3": ("pfet_01v8_hvt", 1, 0.15, 1, "xtail_a_s0n", "A", "VDD", 1),
    "GA4": ("pfet_01v8_hvt", 1, 0.15, 1, "xtail_a_s0n", "S0", "VDD", 1),
    "GA5": ("nfet_01v8", 1, 0.15, 1, "xtail_a_s0", "xtail_a_s0n", "VSS", 1),
    "GA6": ("pfet_01v8_hvt", 2, 0.15, 1, "xtail_a_s0", "xtail_a_s0n", "VDD", 1),
    "GB1": ("nfet_01v8", 2, 0.15, 1, "xtail_a_s1n", "A", "xtail_gb_x", 1),
    "GB2": ("nfet_01v8", 2, 0.15, 1, "xtail_gb_x", "S1", "VSS", 1),
    "GB3": ("pfet_01v8_hvt", 1, 0.15, 1, "xtail_a_s1n", "A", "VDD", 1),
    "GB4": ("pfet_01v8_hvt", 1, 0.15, 1, "xtail_a_s1n", "S1", "VDD", 1),
    "GB5": ("nfet_01v8", 1, 0.15, 1, "xtail_a_s1", "xtail_a_s1n", "VSS", 1),
    "GB6": ("pfet_01v8_hvt", 2, 0.15, 1, "xtail_a_s1", "xtail_a_s1n", "VDD", 1),

    # kick chain and its restore gates
    "KIN": ("nfet_01v8", 4, 0.15, 1, "xtail_k_n", "B", "VSS", 1),
    "KIP": ("pfet_01v8", 8, 0.15, 2, "xtail_k_n", "B", "VDD", 1),
    "KON": ("nfet_01v8", 2, 0.15, 1, "xtail_k_p", "xtail_k_n", "VSS", 1),
    "KOP": ("pfet_01v8", 4, 0.15, 1, "xtail_k_p", "xtail_k_n", "VDD", 1),
    "KP": ("nfet_01v8_lvt", 12, 0.15, 2, "xtail_kick_p", "xtail_k_p", "VSS", 1),
    "KPR": ("nfet_01v8", 0.42, 4, 1, "xtail_kick_p", "BB", "xtail_vkick", 1),
    "KPQ": ("pfet_01v8", 0.42, 4, 1, "xtail_kick_p", "xtail_bb_n", "xtail_vkick", 1),
    "KN": ("pfet_01v8_lvt", 30, 0.35, 6, "xtail_kick_n", "xtail_k_n", "VDD", 1),
    "KNR": ("pfet_01v8", 0.42, 4, 1, "xtail_kick_n", "xtail_bb_n", "xtail_vkick_p", 1),
    "KNQ": ("nfet_01v8", 0.42, 4, 1, "xtail_kick_n", "BB", "xtail_vkick_p", 1),
    "BBN": ("nfet_01v8", 1, 0.15, 1, "xtail_bb_n", "BB", "VSS", 1),
    "BBP": ("pfet_01v8", 2, 0.15, 1, "xtail_bb_n", "BB", "VDD", 1),

    # decay capacitance, in fingers of 5 um to share its row's height
    "FCP": ("pfet_01v8_lvt", 80, 1, 16, "xtail_fcs", "LP", "xtail_fcs", 1),
    "FCN": ("pfet_01v8_lvt", 80, 1, 16, "xtail_fcs", "LN", "xtail_fcs", 1),
    "FIN": ("nfet_01v8", 8, 0.15, 1, "xtail_fcs", "B", "VSS", 1),
    "SWM": ("nfet_01v8_lvt", 30, 0.15, 6, "xtail_nm_p", "xtail_fcs", "xtail_nm_n", 1),
    "PDM1": ("nfet_01v8", 0.42, 1, 1, "xtail_nm_p", "xtail_fcs", "VSS", 1),
    "PDM2": ("nfet_01v8", 0.42, 1, 1, "xtail_nm_n", "xtail_fcs", "VSS", 1),
    "PUM1": ("pfet_01v8", 0.42, 1, 1, "xtail_nm_p", "xtail_fcs", "VDD", 1),
    "PUM2": ("pfet_01v8", 0.42, 1, 1, "xtail_nm_n", "xtail_fcs", "VDD", 1),
    "FIP": ("pfet_01v8", 16, 0.15, 1, "xtail_fcs", "B", "VDD", 1),

    # level: common-mode replica and idle hold
    "MCR": ("pfet_01v8_lvt", 1.5, 0.35, 1, "xlevel_cmr", "xlevel_cmr", "VDD", 1),
    "MCS": ("nfet_01v8_lvt", 3.04, 0.5, 1, "xlevel_cmr", "IREF", "VSS", 1),
    "MCS1": ("nfet_01v8_lvt", 0.72, 0.5, 1, "xlevel_cmr_a", "IREF", "VSS", 1),
    "MCE1": ("nfet_01v8_lvt", 1, 0.15, 1, "xlevel_cmr", "S0", "xlevel_cmr_a", 1),
    "MCS0": ("nfet_01v8_lvt", 0.96, 0.5, 1, "xlevel_cmr_b", "IREF", "VSS", 1),
    "MCE0": ("nfet_01v8_lvt", 1, 0.15, 1, "xlevel_cmr", "S1", "xlevel_cmr_b", 1),
    "HNP": ("nfet_01v8_lvt", 1, 0.15, 1, "LP", "A", "xlevel_cmr", 1),
    "HPP": ("pfet_01v8_lvt", 1, 0.35, 1, "LP", "AB", "xlevel_cmr", 1),
    "HNN": ("nfet_01v8_lvt", 1, 0.15, 1, "LN", "A", "xlevel_cmr", 1),
    "HPN": ("pfet_01v8_lvt", 1, 0.35, 1, "LN", "AB", "xlevel_cmr", 1),

    # level: enable and blanking
    "BN1": ("nfet_01v8", 1, 0.15, 1, "xlevel_b_n", "B", "VSS", 1),
    "BP1": ("pfet_01v8", 2, 0.15, 1, "xlevel_b_n", "B", "VDD", 1),
    "BN2": ("nfet_01v8", 0.84, 0.15, 1, "xlevel_b_dly", "xlevel_b_n", "VSS", 1),
    "BP2": ("pfet_01v8", 1.68, 0.15, 1, "xlevel_b_dly", "xlevel_b_n", "VDD", 1),

    # level: trip reference, whose sink TNR is a second XTN in the netlist beside the latch's
    "TNR": ("nfet_01v8_lvt", 1, 0.5, 1, "xlevel_thr_n", "ILVL", "VSS", 1),
    "TPD": ("pfet_01v8_lvt", 4, 1, 1, "xlevel_thr_n", "xlevel_thr_n", "VDD", 1),
    "TPS": ("pfet_01v8_lvt", 4, 1, 1, "xlevel_vth_dc", "xlevel_thr_n", "VDD", 1),
    "TSK": ("nfet_01v8_lvt", 1, 0.5, 1, "xlevel_cmr", "ILVL", "VSS", 1),

    # level: followers and their sink
    "FA": ("nfet_01v8_lvt", 4, 0.15, 1, "xlevel_d_t", "LP", "xlevel_src", 1),
    "FB": ("nfet_01v8_lvt", 4, 0.15, 1, "xlevel_d_t", "LN", "xlevel_src", 1),
    "FR": ("nfet_01v8_lvt", 8, 0.15, 2, "xlevel_d_r", "xlevel_vref", "xlevel_src", 1),
    "SWS": ("nfet_01v8", 8, 0.15, 1, "xlevel_src", "B", "xlevel_src_x", 1),
    "MSS": ("nfet_01v8_lvt", 25, 0.5, 5, "xlevel_src_x", "ILVL", "VSS", 1),

    # level: comparator
    "Q1": ("nfet_01v8_lvt", 8, 0.15, 2, "xlevel_c_m", "xlevel_d_r", "xlevel_c_tail", 1),
    "Q2": ("nfet_01v8_lvt", 8, 0.15, 2, "xlevel_cmp", "xlevel_d_t", "xlevel_c_tail", 1),
    "QP1": ("pfet_01v8", 6, 0.15, 1, "xlevel_c_m", "xlevel_c_m", "VDD", 1),
    "QP2": ("pfet_01v8", 6, 0.15, 1, "xlevel_cmp", "xlevel_c_m", "VDD", 1),
    "SWCL": ("nfet_01v8", 12, 0.15, 2, "xlevel_c_tail", "B", "xlevel_c_x", 1),
    "MCC": ("nfet_01v8_lvt", 40, 0.5, 8, "xlevel_c_x", "ILVL", "VSS", 1),
    "CZ": ("pfet_01v8", 1, 0.15, 1, "xlevel_cmp", "B", "VDD", 1),
    "CZP": ("pfet_01v8", 0.42, 0.15, 1, "xlevel_c_m", "B", "VDD", 1),

    # level: latch and LVL driver
    "TIN": ("nfet_01v8", 4, 0.15, 1, "xlevel_trip_n", "xlevel_cmp", "xlevel_trip_x", 1),
    "TIB": ("nfet_01v8", 4, 0.15, 1, "xlevel_trip_x", "xlevel_b_dly", "VSS", 1),
    "TIP": ("pfet_01v8", 8, 0.15, 1, "xlevel_trip_n", "xlevel_cmp", "VDD", 1),
    "TIQ": ("pfet_01v8", 2, 0.15, 1, "xlevel_trip_n", "xlevel_b_dly", "VDD", 1),
    "LQN1": ("nfet_01v8", 4, 0.15, 1, "xlevel_q", "xlevel_trip_n", "xlevel_q_x", 1),
    "LQN2": ("nfet_01v8", 4, 0.15, 1, "xlevel_q_x", "xlevel_qbar", "VSS", 1),
    "LQP1": ("pfet_01v8", 8, 0.15, 1, "xlevel_q", "xlevel_trip_n", "VDD", 1),
    "LQP2": ("pfet_01v8", 1, 0.15, 1, "xlevel_q", "xlevel_qbar", "VDD", 1),
    "RN1": ("nfet_01v8", 1, 0.15, 1, "xlevel_qbar", "xlevel_q", "xlevel_r_x", 1),
    "RN2": ("nfet_01v8", 1, 0.15, 1, "xlevel_r_x", "AB", "VSS", 1),
    "RP1": ("pfet_01v8", 1, 0.15, 1, "xlevel_qbar", "xlevel_q", "VDD", 1),
    "RP2": ("pfet_01v8", 1, 0.15, 1, "xlevel_qbar", "AB", "VDD", 1),
    "LBN": ("nfet_01v8", 4, 0.15, 1, "xlevel_lvl_b", "xlevel_q", "VSS", 1),
    "LBP": ("pfet_01v8", 8, 0.15, 1, "xlevel_lvl_b", "xlevel_q", "VDD", 1),
    "LN": ("nfet_01v8", 8, 0.15, 1, "LVL", "xlevel_lvl_b", "VSS", 1),
    "LP": ("pfet_01v8", 32, 0.15, 4, "LVL", "xlevel_lvl_b", "xlevel_lvl_p", 1),
    "LS": ("pfet_01v8", 32, 0.15, 4, "xlevel_lvl_p", "xlevel_b_n", "VDD", 1),
}

# dummies have every terminal on their rail, so LVS drops them
DUMMY = {
    "DPN": ("nfet_01v8_lvt", 4, 0.15, 2, "VSS", "VSS", "VSS", 1),
    "DPP": ("pfet_01v8_lvt", 4, 0.35, 2, "VDD", "VDD", "VDD", 1),
    "DMN": ("nfet_01v8_lvt", 8, 0.5, 2, "VSS", "VSS", "VSS", 1),
    "DC": ("VSS", "VSS", 11.5),
}

# cap_mim_m3_1: top plate, bottom plate, side of the square
MIM = {
    "CA1": ("LP", "xpair_na_p", 11.13),
    "CA2": ("LN", "xpair_na_n", 11.13),
    "CB1": ("LP", "xpair_nb_p", 10.45),
    "CB2": ("LN", "xpair_nb_n", 10.45),
    "CREF": ("IREF", "VSS", 22),
    "CLVL": ("ILVL", "VSS", 45),
    "CKR": ("xtail_vkick", "VSS", 16),
    "CKL": ("xtail_vkick_p", "VDD", 16),
    "CSR": ("xtail_sw1_ref", "VSS", 10),
    "CC1": ("LP", "xtail_s1_p", 17),
    "CC2": ("LN", "xtail_s1_n", 17),
    "CKP": ("LP", "xtail_kick_p", 5.8),
    "CM1": ("LP", "xtail_nm_p", 6.8),
    "CM2": ("LN", "xtail_nm_n", 6.8),
    "CKN": ("LN", "xtail_kick_n", 5.8),
    "CCR": ("xlevel_cmr", "VDD", 10),
    "CTH": ("xlevel_vth_dc", "VSS", 10),
    "CRP": ("LP", "xlevel_vref", 8.5),
    "CRN": ("LN", "xlevel_vref", 8.5),
}

# res_high_po: width, body length, net at the left head, net at the right head
RES = {
    "RK1": (0.35, 26.5, "xtail_vkick", "xtail_vk1"),
    "RK2": (0.35, 26.5, "xtail_vk1", "xtail_vk2"),
    "RK3": (0.35, 26.5, "xtail_vk2", "xtail_vk3"),
    "RK4": (0.35, 26.5, "xtail_vk3", "xtail_vk4"),
    "RK5": (0.35, 26.5, "xtail_vk4", "xtail_vk5"),
    "RK6": (0.35, 26.5, "xtail_vk5", "xtail_vk6"),
    "RK7": (0.35, 26.5, "xtail_vk6", "xtail_vk_code2"),
    "RK8": (0.35, 26.5, "xtail_vk_code2", "xtail_vk8"),
    "RK9": (0.35, 26.5, "xtail_vk8", "xtail_vk_code1"),
    "RK10": (0.35, 26.5, "xtail_vk_code1", "xtail_vk10"),
    "RK11": (0.35, 26.5, "xtail_vk10", "VSS"),
    "RL1": (0.35, 26.5, "VDD", "xtail_vl1"),
    "RL2": (0.35, 26.5, "xtail_vl1", "xtail_vl_code1"),
    "RL3": (0.35, 26.5, "xtail_vl_code1", "xtail_vl3"),
    "RL4": (0.35, 26.5, "xtail_vl3", "xtail_vl_code2"),
    "RL5": (0.35, 26.5, "xtail_vl_code2", "xtail_vl5"),
    "RL6": (0.35, 26.5, "xtail_vl5", "xtail_vl6"),
    "RL7": (0.35, 26.5, "xtail_vl6", "xtail_vl7"),
    "RL8": (0.35, 26.5, "xtail_vl7", "xtail_vl8"),
    "RL9": (0.35, 26.5, "xtail_vl8", "xtail_vl9"),
    "RL10": (0.35, 26.5, "xtail_vl9", "xtail_vl10"),
    "RL11": (0.35, 26.5, "xtail_vl10", "xtail_vkick_p"),
    "RH1": (0.35, 20, "xtail_s1_p", "xtail_sw1_ref"),
    "RH2": (0.35, 20, "xtail_sw1_ref", "xtail_s1_n"),
    "R1B": (2, 1.2, "xtail_s1_p", "xtail_s1_bm"),
    "R1A": (2, 14, "xtail_s1_p", "xtail_s1_am"),
    "R1S": (2, 14, "xtail_s1_p", "xtail_s1_sm"),
    "RT1": (0.35, 12, "xlevel_vth_dc", "xlevel_cmr"),
    "RT2": (0.35, 12, "xlevel_vth_dc", "xlevel_cmr"),
    "RB1": (0.35, 41.7, "xlevel_vth_dc", "xlevel_vb1"),
    "RB2": (0.35, 41.7, "xlevel_vb1", "xlevel_vb2"),
    "RB3": (0.35, 41.7, "xlevel_vb2", "xlevel_vb3"),
    "RB4": (0.35, 41.7, "xlevel_vb3", "xlevel_vb4"),
    "RB5": (0.35, 41.7, "xlevel_vb4", "xlevel_vref"),
    "RLT": (0.5, 7.7, "VDD", "xlevel_d_t"),
    "RLR": (0.5, 7.7, "VDD", "xlevel_d_r"),
}

# rows from the bottom up, each centred on x = 0; name.k is piece k of a split device,
# a trailing r draws it mirrored, with its upper and lower nets (or its heads' exits) exchanged,
# and a | in a mim row leaves the tank trunks a gap at x = 0
ROWS = [
    ("mim", ["CKL", "CREF", "CLVL", "CKR", "CSR"]),
    ("n", ["ES0", "DMN", "MS0.0", "MO.0", "MD.0", "MO.1", "MS1.0", "DMN", "ES1"]),
    ("n", ["DMN", "MS1.1", "MO.2", "MD.1", "MO.3", "MS0.1", "DMN"]),
    ("n", ["RSD", "RM", "TK", "ET0", "DMN", "MT0", "MT.0", "MLD", "MT.1", "MT1", "DMN", "ET1", "RMK"]),
    ("res", ["RK1", "RK2.r", "RK3", "RK4.r"]),
    ("res", ["RK8.r", "RK7", "RK6.r", "RK5"]),
    ("res", ["RK9", "RK10.r", "RK11", "RL1"]),
    ("res", ["RL5", "RL4.r", "RL3", "RL2.r"]),
    ("res", ["RL6.r", "RL7", "RL8.r", "RL9"]),
    ("res", ["RL11", "RL10.r"]),
    ("n", ["KT2", "KT1", "S0N", "S1N", "KPR", "KNQ", "BBN", "KIN", "KON", "LIN", "LDN", "TNA", "TNB",
           "BNN", "HTN", "HGN1", "HGN2", "FIN", "GA1", "GA2", "GA5", "S1A", "S1B", "S1S", "GB5", "GB2", "GB1"]),
    ("p", ["RPS", "RPD", "RPK", "S0P", "S1P", "LT2", "LT1", "KPQ", "KNR", "BBP", "KIP", "KOP", "LIP", "LDP",
           "TPA", "TPB", "BNP", "HTP", "HGP1", "HGP2", "FIP", "GA3", "GA4", "GA6", "GB6", "GB4", "GB3"]),
    ("res", ["RH1", "R1A", "R1B", "R1S", "RH2.r"]),
    ("n", ["DPN", "MN1.0", "MN2.0", "SW2G.0r", "SW2T.0r", "SW2T.1r", "SW2G.1r", "MN2.1", "MN1.1", "DPN"]),
    ("p", ["DPP", "MP1.0", "MP2.0", "SWH.0r", "SWH.1r", "MP2.1", "MP1.1", "DPP"]),
    ("p", ["PUM1", "PUA1", "PUB1", "FCP", "KN", "FCN", "PUB2", "PUA2", "PUM2"]),
    ("n", ["PDM1", "PDA1", "PDB1", "SWA", "SWM", "KP", "SWB", "PDB2", "PDA2", "PDM2"]),
    ("mim", ["CC1", "DC", "CB1", "CA1", "CM1", "CKP", "|", "CKN", "CM2", "CA2", "CB2", "DC", "CC2"]),

    # level, above the tank's mim row, so that its own mim row stands in the way of no tail net
    ("res", ["RT1", "RT2"]),
    ("res", ["RB1", "RB2.r", "RB3"]),
    ("res", ["RB5.r", "RB4"]),
    ("res", ["RLT.r", "RLR.r"]),
    ("n", ["MCS1", "MCE1", "MCS", "MCE0", "MCS0", "TSK", "TNR", "HNP", "SWCL", "MCC", "MSS", "SWS", "FA", "FR", "FB",
           "Q1", "Q2", "HNN", "BN1", "BN2", "TIN", "TIB", "LQN1", "LQN2", "RN1", "RN2", "LBN", "LN"]),
    ("p", ["MCR", "TPD", "TPS", "HPP", "QP1", "QP2", "CZP", "CZ", "HPN", "BP1", "BP2", "TIP", "TIQ", "LQP1", "LQP2", "RP1",
           "RP2", "LBP", "LP", "LS"]),
    ("mim", ["CTH", "CRP", "|", "CRN", "CCR"]),
]

PORTS = ["LP", "LN", "A", "AB", "B", "BB", "S0", "S1", "IREF", "ILVL", "LVL", "VDD", "VSS"]
# internal nets that benches probe, labelled for the extracted netlist
PROBES = ["tail_node", "top_node", "xtail_mgrow", "xtail_mtop", "xtail_bgrow", "xtail_btop"]
TANK = ("LP", "LN")
RAILS = ("VSS", "VDD")

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13),
}
TEXT = {"met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# wiring, um
GRID = 0.005
BAR = 0.5
STUB = 0.3
TRACK = 0.33
TRACK_PITCH = 0.65
TRACK_GAP = 0.6
TANK_SPACE = 1.2
TRUNK = 0.6
SIDE_SPACE = 0.6
RAIL_TRUNK = 2.0
TANK_TRUNK = 1.2
# half the space between the tank trunks, where the fixed tank capacitor stood until the level's
# reference capacitors took its place
TANK_CENTRE = 4.4
STRAP = 2.0
MIM_GAP = 2.0
END_CONTACT = 2.5
MIM_FINGERS = 2
STUB_SPACING = 2.0


def snap(value):
    return round(value / GRID) * GRID


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.stubs = []
        self.straps = {}
        self.tracks = {}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        nx = max(1, int((x1 - x0 - size) / (size + space) + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / (size + space) + 1e-6) + 1)
        left = snap((x0 + x1 - nx * size - (nx - 1) * space) / 2)
        bottom = snap((y0 + y1 - ny * size - (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def label(self, layer, text, x, y):
        number, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    def stub(self, net, x, y, side):
        self.stubs.append((net, snap(x), snap(y), side))


def lookup(name):
    base = name.split(".")[0]
    spec = MOS.get(base) or MIM.get(base) or RES.get(base) or DUMMY[base]
    if len(spec) < 8:
        return spec
    model, width, length, fingers, upper, gate, lower, pieces = spec
    if name.endswith("r"):
        upper, lower = lower, upper
    return (model, width / pieces, length, max(1, fingers // pieces), upper, gate, lower)


def mos_span(spec):
    model, width, length, fingers = spec[:4]
    # fingers stay on the grid, so a width that does not divide evenly is drawn a little off
    return snap(width / fingers), 2 * 0.285 + fingers * length + (fingers - 1) * 0.28


def footprint(name):
    spec = lookup(name)
    if len(spec) == 3:
        return spec[2] + 2.0, spec[2]
    if len(spec) == 4:
        return spec[1] + 2 * 2.28 + 1.6, spec[0]
    finger, span = mos_span(spec)
    return span + 1.5, finger


def draw_mos(layout, spec, x, y):
    """Draw a multi-finger MOSFET with its diffusion's lower left corner at (x, y).

    Even strips join on a met1 bar below and odd strips on a met2 bar above.
    The gate leaves on met1 and met2 at the left end.
    """
    model, width, length, fingers, upper, gate, lower = spec
    finger, span = mos_span(spec)
    top = y + finger
    layout.rect("diff", x, y, x + span, top)

    # gates, their poly bar and its contacts
    gates = [x + 0.285 + k * (length + 0.28) for k in range(fingers)]
    centres = [gx + length / 2 for gx in gates]
    for gx in gates:
        layout.rect("poly", gx, y - 0.13, gx + length, top + 0.2)
    layout.rect("poly", min(gates[0], centres[0] - 0.135), top + 0.2,
                max(gates[-1] + length, centres[-1] + 0.135), top + 0.53)
    layout.rect("npc", centres[0] - 0.185, top + 0.18, centres[-1] + 0.185, top + 0.55)
    layout.rect("li", centres[0] - 0.165, top + 0.28, centres[-1] + 0.165, top + 0.45)
    for cx in centres:
        layout.rect("licon", cx - 0.085, top + 0.28, cx + 0.085, top + 0.45)
        layout.rect("mcon", cx - 0.085, top + 0.28, cx + 0.085, top + 0.45)
    pad = x - 0.6
    layout.rect("met1", pad, top + 0.25, centres[-1] + 0.145, top + 0.48)
    layout.rect("met1", pad, top + 0.165, pad + 0.3, top + 0.565)
    layout.rect("via1", pad + 0.075, top + 0.29, pad + 0.225, top + 0.44)
    layout.rect("met2", pad, top + 0.165, pad + 0.3, top + 0.565)

    # source and drain strips on met1, with met2 only above the diffusion
    rows = max(1, int((finger - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    column = rows * 0.17 + (rows - 1) * 0.17
    c0 = snap(y + (finger - column) / 2)
    c1 = c0 + column
    strips = [x + 0.06] + [gx + length + 0.055 for gx in gates]
    m1_bottom = min(y, c0 - 0.06)
    m1_top = max(top, c1 + 0.06)
    lower_bar = y - 0.3 - BAR
    upper_bar = top + 0.8
    short = finger <= END_CONTACT
    for i, sx in enumerate(strips):
        cx = sx + 0.085
        layout.cuts("licon", sx, c0, sx + 0.17, c1, 0.17, 0.17)
        layout.rect("li", sx, c0 - 0.08, sx + 0.17, c1 + 0.08)
        if i % 2 == 0:
            reach = max(m1_bottom + 0.42, c0 + 0.29) if short else m1_top
            layout.cuts("mcon", sx, max(c0, m1_bottom + 0.06), sx + 0.17, min(c1, reach - 0.06), 0.17, 0.19)
            layout.rect("met1", cx - 0.13, lower_bar, cx + 0.13, reach)
        else:
            reach = min(m1_top - 0.42, c1 - 0.29) if short else m1_bottom
            layout.cuts("mcon", sx, max(c0, reach + 0.06), sx + 0.17, min(c1, m1_top - 0.06), 0.17, 0.19)
            layout.rect("met1", cx - 0.13, reach, cx + 0.13, m1_top)
            via_bottom = max(reach + 0.085, m1_top - 0.085 - 0.47)
            layout.cuts("via1", cx - 0.075, via_bottom, cx + 0.075, m1_top - 0.085, 0.15, 0.17)
            layout.rect("met2", cx - 0.13, via_bottom - 0.085, cx + 0.13, upper_bar + BAR)
    even = [sx + 0.085 for sx in strips[0::2]]
    odd = [sx + 0.085 for sx in strips[1::2]]
    layout.rect("met1", even[0] - 0.13, lower_bar, even[-1] + 0.13, lower_bar + BAR)
    layout.rect("met2", odd[0] - 0.13, upper_bar, odd[-1] + 0.13, upper_bar + BAR)

    # stubs about 2 um apart
    step = max(1, round(STUB_SPACING / 2 / (length + 0.28)))
    for net, xs, side in ((lower, even, "down"), (upper, odd, "up")):
        picks = xs[::step]
        if xs[-1] not in picks:
            picks.append(xs[-1])
        for px in picks:
            if side == "down":
                layout.rect("via1", px - 0.075, lower_bar + 0.175, px + 0.075, lower_bar + 0.325)
                layout.stub(net, px, lower_bar + BAR, side)
            else:
                layout.stub(net, px, upper_bar + BAR, side)
    layout.stub(gate, pad + 0.15, top + 0.565, "up")


def draw_mim(layout, top, bottom, side, x, y, strap_y):
    """Draw a cap_mim_m3_1 with capm's lower left corner at (x, y).

    A tank plate rises on met4 to its row's strap at strap_y; any other top plate
    comes down through a met3 island clear of capm.
    """
    layout.rect("capm", x, y, x + side, y + side)
    layout.rect("met3", x - 0.2, y - 1.0, x + side + 0.2, y + side + 0.2)

    # top plate taken up by two met4 fingers at its edges, because Magic adds any met4
    # over the bottom plate to the device's own capacitance
    fingers = MIM_FINGERS if side >= 2 else 1
    for k in range(fingers):
        fx = x + 0.3 + k * (side - 0.6 - 0.4) / (fingers - 1) if fingers > 1 else x + side / 2 - 0.2
        layout.rect("met4", fx, y, fx + 0.4, y + side)
        layout.cuts("via3", fx + 0.1, y + 0.3, fx + 0.3, y + side - 0.3, 0.2, 0.6)

    stubs = max(1, int(side / 3))
    spacing = (side - 1.6) / stubs
    for k in range(stubs):
        sx = x + 0.3 + k * spacing
        layout.rect("met2", sx - STUB / 2, y - 0.85, sx + STUB / 2, y - 0.15)
        layout.cuts("via2", sx - 0.1, y - 0.765, sx + 0.1, y - 0.235, 0.2, 0.2)
        layout.stub(bottom, sx, y - 0.85, "down")

    if top in TANK:
        layout.rect("met4", x, y + side, x + side, strap_y)
        layout.straps.setdefault((top, strap_y), []).extend([x, x + side])
        return
    tongue = x + side - 1.0
    layout.rect("met4", x, y, x + side, y + 0.4)
    layout.rect("met4", tongue, y - 2.2, x + side, y)
    layout.rect("met3", tongue, y - 2.2, x + side, y - 1.5)
    layout.cuts("via3", tongue + 0.1, y - 2.1, x + side - 0.1, y - 1.6, 0.2, 0.2)
    sx = tongue + 0.5
    layout.rect("met2", sx - STUB / 2, y - 2.2, sx + STUB / 2, y - 1.5)
    layout.cuts("via2", sx - 0.1, y - 2.115, sx + 0.1, y - 1.585, 0.2, 0.2)
    layout.stub(top, sx, y - 2.2, "down")


def draw_res(layout, spec, x, y, mirrored=False):
    """Draw a res_high_po along x with its body from x and its strip's bottom at y.

    Each head has the kit's 0.19 by 2.0 um contact slots and leaves on met2,
    the left one upwards and the right one downwards, or the other way round
    when mirrored.
    """
    width, length, left, right = spec
    layout.rect("poly", x - 2.08, y, x + length + 2.08, y + width)
    layout.rect("polyres", x, y, x + length, y + width)
    layout.rect("psdm", x - 2.19, y - 0.11, x + length + 2.19, y + width + 0.11)
    layout.rect("npc", x - 2.175, y - 0.095, x + length + 2.175, y + width + 0.095)
    half = max(width / 2 + 0.2, 0.635)
    layout.rect("rpm", x - 2.28, y + width / 2 - half, x + length + 2.28, y + width / 2 + half)
    slots = max(1, int((width - 0.51 + 0.52) / 0.71 + 1e-6))
    pitch = (width - 0.51 - 0.19) / (slots - 1) if slots > 1 else 0.0
    reach = max(0.145, width / 2 - 0.05)
    sides = ("down", "up") if mirrored else ("up", "down")
    for head, net, side in ((x - 2.0, left, sides[0]), (x + length, right, sides[1])):
        for k in range(slots):
            sy = y + 0.255 + k * pitch if slots > 1 else y + width / 2 - 0.095
            layout.rect("licon", head, sy, head + 2.0, sy + 0.19)
        layout.rect("li", head - 0.08, y, head + 2.08, y + width)
        layout.cuts("mcon", head + 0.01, y + 0.04, head + 1.99, y + width - 0.04, 0.17, 0.19)
        layout.rect("met1", head - 0.05, y + width / 2 - reach, head + 2.05, y + width / 2 + reach)
        cx = head + 1.0
        layout.rect("via1", cx - 0.075, y + width / 2 - 0.075, cx + 0.075, y + width / 2 + 0.075)
        layout.rect("met2", cx - 0.15, y + width / 2 - 0.2, cx + 0.15, y + width / 2 + 0.2)
        layout.stub(net, cx, y + width / 2 + (0.2 if side == "up" else -0.2), side)


def draw_ring(layout, x0, y0, x1, y1, well):
    """Draw a tap ring around (x0, y0, x1, y1), tied to its rail below; return its outer box."""
    implant = "psdm" if well == "n" else "nsdm"
    width = 0.41
    horizontal = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width)]
    vertical = [(x0 - width, y0 - width, x0, y1 + width), (x1, y0 - width, x1 + width, y1 + width)]
    for a, b, c, d in horizontal + vertical:
        layout.rect("tap", a, b, c, d)
        layout.rect(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        layout.rect("li", a, b, c, d)
        layout.rect("met1", a + 0.06, b + 0.06, c - 0.06, d - 0.06)
    for a, b, c, d in horizontal + [(a, y0 + 0.3, c, y1 - 0.3) for a, _, c, _ in vertical]:
        layout.cuts("licon", a + 0.12, b + 0.12, c - 0.12, d - 0.12, 0.17, 0.33)
        layout.cuts("mcon", a + 0.12, b + 0.12, c - 0.12, d - 0.12, 0.17, 0.33)
    rail = "VSS" if well == "n" else "VDD"
    for sx in (x0 - width / 2, x1 + width / 2):
        layout.rect("via1", sx - 0.075, y0 + 0.425, sx + 0.075, y0 + 0.575)
        layout.rect("met2", sx - STUB / 2, y0 + 0.3, sx + STUB / 2, y0 + 0.7)
        layout.stub(rail, sx, y0 + 0.7, "down")
    return x0 - width, y0 - width, x1 + width, y1 + width


def row_width(kind, names):
    if "|" in names:
        at = names.index("|")
        return 2 * (max(row_width(kind, names[:at]), row_width(kind, names[at + 1:])) + tank_gap())
    gap = MIM_GAP if kind == "mim" else 0.0
    return sum(footprint(name)[0] for name in names) + gap * (len(names) - 1)


def tank_gap():
    """Half the gap that a mim row leaves at x = 0 for the tank trunks."""
    return TANK_CENTRE + MIM_GAP + TANK_TRUNK / 2


def draw_row(layout, kind, names, y):
    """Place one row centred on x = 0 from height y up; return its top."""
    x = -row_width(kind, names) / 2
    if kind == "mim":
        base = y + 2.2
        height = max(footprint(name)[1] for name in names if name != "|")
        if "|" in names:
            at = names.index("|")
            x = -tank_gap() - row_width(kind, names[:at])
        for name in names:
            if name == "|":
                x = tank_gap()
                continue
            top, bottom, side = lookup(name)
            draw_mim(layout, top, bottom, side, x + 1.0, base, base + height + 1.0)
            x += footprint(name)[0] + MIM_GAP
        strapped = any(lookup(name)[0] in TANK for name in names if name != "|")
        return base + height + 1.0 + (STRAP if strapped else 0.0)

    tallest = max(footprint(name)[1] for name in names)
    diff_y = y + 1.7
    left = x
    for name in names:
        spec = lookup(name)
        width = footprint(name)[0]
        if kind == "res":
            draw_res(layout, spec, x + 3.08, diff_y, name.endswith("r"))
        else:
            draw_mos(layout, spec, x + 1.05, diff_y)
        if spec[0] in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
            layout.rect("lvtn", x, diff_y - 0.35, x + width, diff_y + tallest + 0.35)
        if spec[0] == "pfet_01v8_hvt":
            layout.rect("hvtp", x, diff_y - 0.35, x + width, diff_y + tallest + 0.35)
        x += width
    if kind != "res":
        implant = "psdm" if kind == "p" else "nsdm"
        layout.rect(implant, left, diff_y - 0.35, x, diff_y + tallest + 0.35)
    well = "p" if kind == "p" else "n"
    box = draw_ring(layout, left - 0.5, diff_y - 1.1, x + 0.5, diff_y + tallest + 0.85, well)
    if kind == "p":
        layout.rect("nwell", box[0] - 0.2, box[1] - 0.2, box[2] + 0.2, box[3] + 0.2)
    return diff_y + tallest + 0.8 + BAR + 0.3


def track_plan(stubs, trunks, flip=False):
    """Give each net of a channel a met3 track: its height above the channel's floor and its ends.

    The tank nets take the tracks nearest their row, so their stubs cross no other track.
    The outer of the two couples to the other nets, so flip exchanges them, which the
    nmos rows do to even out the load on LP and LN. The other nets share heights where
    their tracks do not overlap, taken from the left.
    """
    nets = list(dict.fromkeys(net for net, _, _, _ in stubs))
    ends = {}
    for net in nets:
        xs = [sx + d for n, sx, _, _ in stubs if n == net for d in (-0.3, 0.3)]
        if net in trunks:
            x, w = trunks[net]
            xs += [x - w / 2, x + w / 2]
        ends[net] = (min(xs), max(max(xs), min(xs) + 0.8))

    lanes = []
    for net in sorted((net for net in nets if net not in TANK), key=lambda net: ends[net]):
        lane = next((lane for lane in lanes if ends[lane[-1]][1] + TRACK_GAP <= ends[net][0]), None)
        if lane:
            lane.append(net)
        else:
            lanes.append([net])
    tank = [[net] for net in (TANK[::-1] if flip else TANK) if net in nets]
    ordered = tank + lanes if stubs[0][3] == "up" else lanes + tank

    heights = {}
    y = 0.4
    for k, lane in enumerate(ordered):
        if k > 0 and (lane in tank or ordered[k - 1] in tank):
            y += TANK_SPACE
        heights.update((net, y) for net in lane)
        y += TRACK_PITCH
    return heights, ends, y - TRACK_PITCH + 0.6


def draw_channel(layout, stubs, y, trunks, flip=False):
    """Join stubs on one met3 track per net; return the track heights and the channel's top."""
    heights, ends, height = track_plan(stubs, trunks, flip)
    tracks = {}
    for net, (x0, x1) in ends.items():
        ty = y + heights[net]
        layout.rect("met3", x0, ty - TRACK / 2, x1, ty + TRACK / 2)
        layout.tracks.setdefault(net, []).append((x0, x1, ty))
        tracks[net] = ty
    for net, sx, sy, side in stubs:
        ty = tracks[net]
        end = ty - 0.185 if side == "down" else ty + 0.185
        layout.rect("met2", sx - STUB / 2, min(sy, end), sx + STUB / 2, max(sy, end))
        layout.rect("via2", sx - 0.1, ty - 0.1, sx + 0.1, ty + 0.1)
    return tracks, y + height


def draw_rows(layout, rows, trunks):
    """Draw the rows bottom up, each between its own channels.

    Returns the height of every track of each net, the x of each stub of each
    net, the spans of the mim rows, the spans of the channels and the top of the last channel.
    """
    spans, stubs_x, blocked, channels = {}, {}, [], []
    y = 0.0
    for kind, names in rows:
        dry = Layout("dry")
        draw_row(dry, kind, names, 0.0)
        down = [stub for stub in dry.stubs if stub[3] == "down"]
        height = track_plan(down, trunks, kind == "n")[2] if down else 0.0
        floor = y
        row_y = y + height + 0.3
        layout.stubs = []
        row_top = draw_row(layout, kind, names, row_y)
        if kind == "mim":
            blocked.append((row_y, row_top))
        down = [s for s in layout.stubs if s[3] == "down"]
        up = [s for s in layout.stubs if s[3] == "up"]
        for net, sx, _, _ in layout.stubs:
            stubs_x.setdefault(net, []).append(sx)
        tracks, _ = draw_channel(layout, down, floor, trunks, kind == "n")
        channels.append((floor, row_y))
        for net, ty in tracks.items():
            spans.setdefault(net, []).append(ty)
        y = max([row_top] + [s[2] for s in up]) + 0.5
        if up:
            bottom = y
            tracks, y = draw_channel(layout, up, y, trunks, kind == "n")
            channels.append((bottom, y))
            for net, ty in tracks.items():
                spans.setdefault(net, []).append(ty)
        y += 0.5
    return spans, stubs_x, blocked, channels, y


def reach(tracks, channels):
    """The heights that a trunk joining these tracks may take, whole channels, so that the second
    pass, whose channels can pack differently, keeps apart the trunks that the first kept apart."""
    low = next(c0 for c0, c1 in channels if c0 <= min(tracks) <= c1)
    high = next(c1 for c0, c1 in channels if c0 <= max(tracks) <= c1)
    return low, high


def place_trunks(rows, ports, spans, stubs_x, blocked, channels, top_edge):
    """Give every net found in more than one channel, and every port, a met4 trunk.

    The tank pair runs either side of the centre line, ports and rails at the sides, and
    any other net beside its own stubs, unless that would cross a mim row.
    """
    trunks, placed = {}, []
    if all(net in spans for net in TANK):
        centre = TANK_CENTRE + MIM_GAP / 2
        trunks = {TANK[0]: (-centre, TANK_TRUNK), TANK[1]: (centre, TANK_TRUNK)}
        lowest = min(min(spans[net]) for net in TANK)
        placed = [(x, w, lowest, top_edge) for x, w in trunks.values()]
    widest = max(row_width(kind, names) for kind, names in rows) / 2 + 2.0
    left, right = -widest, widest
    side = []
    for net in sorted(spans):
        if net in TANK or (len(spans[net]) < 2 and net not in ports):
            continue
        y0, y1 = reach(spans[net], channels)
        crosses = any(y0 < b1 and b0 < y1 for b0, b1 in blocked)
        if net in ports or crosses:
            side.append(net)
            continue
        xs = sorted(stubs_x[net])
        middle = xs[len(xs) // 2]
        for k in range(200):
            x = middle + (k + 1) // 2 * (1 if k % 2 else -1) * (TRUNK + 0.6)
            if all(abs(x - px) >= (TRUNK + pw) / 2 + 0.4 or y1 < p0 or p1 < y0 for px, pw, p0, p1 in placed):
                break
        trunks[net] = (x, TRUNK)
        placed.append((x, TRUNK, y0, y1))
    for k, net in enumerate(side):
        w = RAIL_TRUNK if net in RAILS else TRUNK
        if k % 2 == 0:
            trunks[net] = (left - w / 2, w)
            left -= w + SIDE_SPACE
        else:
            trunks[net] = (right + w / 2, w)
            right += w + SIDE_SPACE
    return trunks


def check_trunks(rows, trunks, spans, blocked, channels):
    """Stop if two trunks touch, or a trunk inside the rows crosses a mim row."""
    widest = max(row_width(kind, names) for kind, names in rows) / 2
    heights = {net: reach(spans[net], channels) for net in trunks}
    heights.update((net, (heights[net][0], channels[-1][1] + 4.0)) for net in TANK if net in trunks)
    for net, (y0, y1) in heights.items():
        if net not in TANK and abs(trunks[net][0]) < widest and any(y0 < b1 and b0 < y1 for b0, b1 in blocked):
            raise SystemExit(f"the trunk of {net} crosses a mim row")
        for other, (z0, z1) in heights.items():
            (x, w), (u, v) = trunks[net], trunks[other]
            if other != net and abs(x - u) < (w + v) / 2 + 0.4 and y0 < z1 and z0 < y1:
                raise SystemExit(f"the trunks of {net} and {other} touch")


def build(rows=ROWS, ports=PORTS, name="core"):
    """Draw the rows, their channels and trunks; return the cell."""
    # a first pass finds the tracks, a second draws them out to their trunks
    spans, stubs_x, blocked, channels, y = draw_rows(Layout("plan"), rows, {})
    trunks = place_trunks(rows, ports, spans, stubs_x, blocked, channels, y + 1.0)
    layout = Layout(name)
    spans, _, blocked, channels, y = draw_rows(layout, rows, trunks)
    top_edge = y + 1.0
    check_trunks(rows, trunks, spans, blocked, channels)

    # tank straps over each mim row that holds tank plates
    for (net, strap_y), xs in layout.straps.items():
        x, w = trunks[net]
        layout.rect("met4", min(xs + [x - w / 2]), strap_y, max(xs + [x + w / 2]), strap_y + STRAP)

    # trunks on met4 with via3 to their tracks; tank ports on met5 at the top edge
    for net, (x, w) in trunks.items():
        start = min(spans[net]) - 0.5
        end = top_edge + 3.0 if net in TANK else max(spans[net]) + 0.5
        layout.rect("met4", x - w / 2, start, x + w / 2, end)
        for ty in spans[net]:
            layout.cuts("via3", x - w / 2 + 0.065, ty - 0.1, x + w / 2 - 0.065, ty + 0.1, 0.2, 0.2)
        if net in TANK:
            layout.rect("met5", x - 1.5, top_edge, x + 1.5, top_edge + 3.0)
            layout.cuts("via4", x - 0.4, top_edge + 1.1, x + 0.4, top_edge + 1.9, 0.8, 0.8)
            layout.label("met5", net, x, top_edge + 1.5)
        elif net in ports or net in PROBES:
            layout.label("met4", net, x, (start + end) / 2)

    # probed nets without a trunk are labelled on their first track
    for net in PROBES:
        if net in layout.tracks and net not in trunks:
            x0, x1, ty = layout.tracks[net][0]
            layout.label("met3", net, (x0 + x1) / 2, ty)
    return layout.cell


def plot(cell, path):
    colours = {
        "nwell": "#e8d890", "diff": "#40a040", "tap": "#207020", "poly": "#d03030",
        "met1": "#4060d0", "met2": "#c040c0", "met3": "#20a0a0", "capm": "#e08020",
        "met4": "#707070", "met5": "#202020",
    }
    groups = {}
    for polygon in cell.polygons:
        groups.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    figure, axes = plt.subplots(figsize=(6.5, 6.5), dpi=100)
    for layer, colour in colours.items():
        points = groups.get(LAYER[layer])
        if points:
            axes.add_collection(PolyCollection(points, facecolors=colour, edgecolors="none", alpha=0.5))
    for label in cell.labels:
        axes.annotate(label.text, label.origin, fontsize=6, ha="center", va="center")
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, drawn by layout/core.py")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    cell = build()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS)
    plot(cell, PNG)


if __name__ == "__main__":
    main()
