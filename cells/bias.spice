.subckt bias EN IREF IBUF VDD VSS

* enable
XMPEN enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* beta multiplier, 4 uA a branch
XMN1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 pbias nbias nres VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB1 nres rb1 VSS sky130_fd_pr__res_high_po w=1.41 l=25.6
XRB2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=1.41 l=25.6
XRB3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=1.41 l=25.6
XRB4 rb3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=25.6
XMP1 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCPB pbias VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* iref output
XMPREF IREF pbias VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58

* beta multiplier start-up
XMPSB beta_ok pbias VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNSB beta_ok nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNRB beta_ok enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPKB1 kb1 enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPKB2 kick_beta beta_ok kb1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNKB1 kick_beta beta_ok VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNKB2 kick_beta enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNKB pbias kick_beta nbias VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ptat loop, 1.5 uA a branch
XMN3 n_ptat n_ptat e_unit VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN4 p_ptat n_ptat e_res VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3 n_ptat p_ptat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP4 p_ptat p_ptat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XQ1 VSS VSS e_unit sky130_fd_pr__pnp_05v5_W3p40L3p40
XRP1 e_res rp1 VSS sky130_fd_pr__res_high_po w=0.35 l=17.3
XRP2 rp1 e_array VSS sky130_fd_pr__res_high_po w=0.35 l=17.3
XQ2A VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H VSS VSS e_array sky130_fd_pr__pnp_05v5_W3p40L3p40
XCPP p_ptat VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vbe copy, 2.75 uA
XMN5 p_ctat n_ptat vbe_copy VSS sky130_fd_pr__nfet_01v8_lvt w=5.5 l=2 ad=1.6 as=1.6 pd=12.16 ps=12.16
XRC1 vbe_copy rc1 VSS sky130_fd_pr__res_high_po w=0.35 l=30.6
XRC2 rc1 rc2 VSS sky130_fd_pr__res_high_po w=0.35 l=30.6
XRC3 rc2 rc3 VSS sky130_fd_pr__res_high_po w=0.35 l=30.6
XRC4 rc3 rc4 VSS sky130_fd_pr__res_high_po w=0.35 l=30.6
XRC5 rc4 rc5 VSS sky130_fd_pr__res_high_po w=0.35 l=30.6
XRC6 rc5 rc6 VSS sky130_fd_pr__res_high_po w=0.35 l=30.6
XRC7 rc6 rc7 VSS sky130_fd_pr__res_high_po w=0.35 l=30.6
XRC8 rc7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=30.6
XMP5 p_ctat p_ctat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58
XCPC p_ctat VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ibuf output
XMPBP IBUF p_ptat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPBC IBUF p_ctat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58

* ptat loop start-up
XMPSP ptat_ok p_ptat VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNSP ptat_ok nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNRP ptat_ok enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPKP1 kp1 enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPKP2 kick_ptat ptat_ok kp1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNKP1 kick_ptat ptat_ok VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNKP2 kick_ptat enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNKP p_ptat kick_ptat VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down
XMPOB pbias EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNOB nbias enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPOP p_ptat EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPOC p_ctat EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNON n_ptat enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNOR IREF enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOI IBUF enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
