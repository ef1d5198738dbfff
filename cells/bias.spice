.subckt bias EN IREF IBUF VDD VSS
XMPEN enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN1 nmid1 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN1C nbias ncas nmid1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2 nmid2 nbias nres VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2C pbias ncas nmid2 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMPCB ncas pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNCB ncas ncas VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRB1 nres rb1 VSS sky130_fd_pr__res_high_po w=1.41 l=41.9
XRB2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=1.41 l=41.9
XRB3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=1.41 l=41.9
XRB4 rb3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=41.9
XMP1 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCPB pbias VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPREF IREF pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPSb s_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNSb s_b nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCSb s_b VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMNKb pbias s_b k_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNEb k_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN3 n_ptat n_ptat e_unit VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN4 p_ptat n_ptat e_res VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3 n_ptat p_ptat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP4 p_ptat p_ptat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XQ1 VSS VSS e_unit sky130_fd_pr__pnp_05v5_W3p40L3p40
XRP1 e_res rp1 VSS sky130_fd_pr__res_high_po w=0.35 l=40.2
XRP2 rp1 e_array VSS sky130_fd_pr__res_high_po w=0.35 l=40.2
XQ2_0 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_9 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_10 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_11 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_12 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_13 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_14 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_15 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_16 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_17 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_18 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_19 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_20 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_21 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_22 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_23 VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XCPP p_ptat VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMPSp s_p EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNSp s_p n_ptat VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCSp s_p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMNKp p_ptat s_p k_p VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNEp k_p EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN6 n_vbe n_vbe e_vbe VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN7 p_vbe n_vbe r_vbe VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP6 n_vbe p_vbe VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMP7 p_vbe p_vbe VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
XQ3_0 VSS VSS e_vbe sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3_1 VSS VSS e_vbe sky130_fd_pr__pnp_05v5_W3p40L3p40
XRC1 r_vbe rc1 VSS sky130_fd_pr__res_high_po w=0.35 l=41.7
XRC2 rc1 rc2 VSS sky130_fd_pr__res_high_po w=0.35 l=41.7
XRC3 rc2 rc3 VSS sky130_fd_pr__res_high_po w=0.35 l=41.7
XRC4 rc3 rc4 VSS sky130_fd_pr__res_high_po w=0.35 l=41.7
XRC5 rc4 rc5 VSS sky130_fd_pr__res_high_po w=0.35 l=41.7
XRC6 rc5 rc6 VSS sky130_fd_pr__res_high_po w=0.35 l=41.7
XRC7 rc6 rc7 VSS sky130_fd_pr__res_high_po w=0.35 l=41.7
XRC8 rc7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=41.7
XCPV p_vbe VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMPSv s_v EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNSv s_v n_vbe VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCSv s_v VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMNKv p_vbe s_v k_v VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNEv k_v EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPBP ibuf_m p_ptat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=69.6 l=8 ad=20.184 as=20.184 pd=139.78 ps=139.78
XMPBC ibuf_m p_vbe VDD VDD sky130_fd_pr__pfet_01v8_lvt w=170.4 l=8 ad=49.416 as=49.416 pd=341.38 ps=341.38
XMPBK IBUF p_cas ibuf_m VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPCS p_cas p_cas VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNCS p_cas nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCPK p_cas VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMPOK p_cas EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPOB pbias EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNOB nbias enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNOC ncas enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPOP p_ptat EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNON n_ptat enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPOV p_vbe EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNOV n_vbe enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNOR IREF enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOI IBUF enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
