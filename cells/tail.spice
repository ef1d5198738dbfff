.subckt tail LP LN A AB B BB S0 S1 IREF ILVL LVL TAIL TOP VDD VSS

* growth mirror, 20 uA in at about 0.6 V, fingers of 4 um throughout so the ratio holds
* two diode fingers, so the output's vdsat is near 100 mV
XMD IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
* base, 96 fingers, the code 2 growth current, 1.26 times the 76 fingers that gave 0.9 mA at tt and
* 0.6 mA at ss_cold, so the rise at ss_cold keeps rise_fall under 1.6 now that it grows on this current alone
XMO mgrow IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=384 l=0.5 nf=96 ad=55.7 as=55.7 pd=823 ps=823
* band segments, 22 and 30 fingers, so A_OL is about equal on the three codes (0.65, 0.80 and 1.0 of code 0)
XMS0 mseg0 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=88 l=0.5 nf=22 ad=12.76 as=12.76 pd=189 ps=189
* segment switches sized for under 10 mV at their share of the current
XES0 mgrow S0 mseg0 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
XMS1 mseg1 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=30 ad=17.4 as=17.4 pd=257 ps=257
XES1 mgrow S1 mseg1 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=1.74 as=1.74 pd=14.9 ps=14.9
* mirror gate decoupling, 1 pF, keeps the burst's kick off the reference
XCREF IREF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* top mirror, 4 uA of ILVL in at about 0.6 V, 4 uA/um: 0.80, 0.61 and 0.58 mA by ratio on codes 0, 1 and 2
* The drain step when the top half closes at LVL couples onto ILVL (8 to 17 mV in an earlier cut),
* and 4 pF holds it through the burst, so the top current runs above its ratio.
* 200, 152 and 144 um on codes 0, 1 and 2, a sixteenth above the sizes that left lvl_env at 1.27 on
* code 1 at tt; the codes' shares follow R_T, and the sizes come from the
* pulse bench's reference core (level_mv)
XMLD ILVL ILVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* base, code 2
XMT mtop ILVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=144 l=0.5 nf=36 ad=20.88 as=20.88 pd=308 ps=308
XMT0 mtseg0 ILVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=17 ps=17
XET0 mtop S0 mtseg0 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
XMT1 mtseg1 ILVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=12 ad=6.96 as=6.96 pd=102 ps=102
XET1 mtop S1 mtseg1 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=1.74 as=1.74 pd=14.9 ps=14.9
XCLVL ILVL VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* tail keeper, about 1 uA from IREF, so between bursts the tail node settles a subthreshold vgs
* under the tank's common mode whatever the idle time, and every burst starts from the same tail
* node: left floating, it sat at 1.22 V after 2 us and near 0.55 V 100 ns after a burst at ss_cold,
* and the first burst of a train landed 72 ps later in LVL and 27 to 31 degrees off the rest
XTK TAIL IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sw2, tail halves: the growth half conducts from tail-on until a gate after the top half closes at
* LVL, the top half from then to the end, so the tank grows on the constant-gm current alone and the
* handover makes before it breaks. Each half is the tail's only series device, so the stack has no
* steering device at 1.57 V. 260 um for the growth half, so its drop at code 0's growth current
* leaves the mirror what it can at ss_cold (core_tb grow_margin, signoff/pending).
XSW2G TAIL bgrow mgrow VSS sky130_fd_pr__nfet_01v8_lvt w=260 l=0.15 nf=52 ad=37.7 as=37.7 pd=335 ps=335
XSW2T TAIL btop mtop VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=17.4 pd=155 ps=155

* handover gates, btop = B and LVL, two gates after LVL; bgrow = B and not lvl_d, three gates after
XBNN b_n B VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=19.5 ps=19.5
XBNP b_n B VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=4.64 pd=36.58 ps=36.58
* nand of 8 um, a fanout near four into the 56 um btop inverter
XTNA btop_n B btop_x VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTNB btop_x LVL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTPA btop_n B VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTPB btop_n LVL VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XHTN btop btop_n VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=19.5 ps=19.5
XHTP btop btop_n VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=43 ps=43
* lvl_d, two small inverters after LVL, pulls bgrow down through 40 um a gate after btop has risen
XLIN lvl_n LVL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLIP lvl_n LVL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLDN lvl_d lvl_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLDP lvl_d lvl_n VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=19.5 ps=19.5
XHGP1 hg_x lvl_d VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=8.7 pd=64 ps=64
XHGP2 bgrow b_n hg_x VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=8.7 pd=64 ps=64
XHGN1 bgrow b_n VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=43 ps=43
XHGN2 bgrow lvl_d VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=43 ps=43

* sw2, header: opens the pmos pair's supply between bursts, so the tank common mode
* stays at cmr and the pmos pair neither pushes it up nor drives the tank in the decay.
* High vt at l 0.15 leaks under 0.1 uA at ff_hot with the pair idle; 360 um, a fifth wider than the
* 300 um that dropped 25 mV at ss_cold, for the tail margin. It conducts from BB's fall to its rise,
* through the top as well, so the pmos pair carries the top current in full and the level is
* (4/pi) I_top R_T.
XSWH TOP BB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=360 l=0.15 nf=72 ad=52.2 as=52.2 pd=464 ps=464

* kick and sw1 references from ILVL, 4 uA each way
XRM kref_n ILVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRPD kref_n kref_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* kick swing above VSS, 4 uA into a poly string, so the swing is ILVL times poly like the level's
* reference; taps shorted to VSS by the code, 7, 9 and 11 segments of 24.6 kohm, 0.69, 0.89 and
* 1.08 V on codes 2, 1 and 0, because the step goes as the swing over the tank's capacitance
XRPK vkick kref_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRK1 vkick vk1 VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
XRK2 vk1 vk2 VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
XRK3 vk2 vk3 VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
XRK4 vk3 vk4 VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
XRK5 vk4 vk5 VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
XRK6 vk5 vk6 VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
XRK7 vk6 vk_code2 VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
XRK8 vk_code2 vk8 VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
XRK9 vk8 vk_code1 VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
XRK10 vk_code1 vk10 VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
XRK11 vk10 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
XKT2 vk_code2 sel0_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKT1 vk_code1 sel1_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCKR vkick VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* kick swing below VDD, the same string pulled down by 4 uA
XRMK vkick_p ILVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRL1 VDD vl1 VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
XRL2 vl1 vl_code1 VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
XRL3 vl_code1 vl3 VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
XRL4 vl3 vl_code2 VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
XRL5 vl_code2 vl5 VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
XRL6 vl5 vl6 VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
XRL7 vl6 vl7 VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
XRL8 vl7 vl8 VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
XRL9 vl8 vl9 VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
XRL10 vl9 vl10 VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
XRL11 vl10 vkick_p VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
XLT2 vl_code2 S0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLT1 vl_code1 S1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCKL vkick_p VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XS0N sel0_n S0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0P sel0_n S0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1N sel1_n S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1P sel1_n S1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sw1 bias, its own diode at 2 uA (0.5 V), so SW1's coupling stays off the mirror references
XRPS sw1_ref kref_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSD sw1_ref sw1_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCSR sw1_ref VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* sw1, poly and nmos switches behind mim coupling
* The switch nodes sit at sw1_ref (0.5 V) through 19 kohm, so the nmos switches see the full
* gate drive at every corner and the poly sets the on-resistance. 17 um mims are 70 ohm at 3.8 GHz.
XCC1 LP s1_p sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XCC2 LN s1_n sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XRH1 s1_p sw1_ref VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRH2 s1_n sw1_ref VSS sky130_fd_pr__res_high_po w=0.35 l=20
* base segment, every code, 400 ohm, its switch 16 um so the poly holds the share at ss_cold
XR1B s1_p s1_bm VSS sky130_fd_pr__res_high_po w=2 l=1.2
XS1B s1_bm A s1_n VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=19.5 ps=19.5
* segment a, codes 0 and 1, 2.5 kohm
XR1A s1_p s1_am VSS sky130_fd_pr__res_high_po w=2 l=14
XS1A s1_am a_s0 s1_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* segment b, code 0, 2.5 kohm
XR1S s1_p s1_sm VSS sky130_fd_pr__res_high_po w=2 l=14
XS1S s1_sm a_s1 s1_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* segment gates, A and the band line
XGA1 a_s0n A ga_x VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGA2 ga_x S0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGA3 a_s0n A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGA4 a_s0n S0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGA5 a_s0 a_s0n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGA6 a_s0 a_s0n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGB1 a_s1n A gb_x VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGB2 gb_x S1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGB3 a_s1n A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGB4 a_s1n S1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGB5 a_s1 a_s1n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGB6 a_s1 a_s1n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kick at tail-on, lp stepped down from vkick to VSS and ln up from vkick_p to VDD through equal caps
* The differential step is the swing times C_k over the tank's capacitance, 78 to 85 mV by hand on
* every code with the 5.8 um plates (72 fF); the model bench's block fit reads less (model_kick_level).
* The plates then sit on the rails through switches of about 120 ohm against the caps' 0.58 kohm at
* the carrier, so they load the tank with about 3 kohm a side.
* The references only restore the plates, weakly over several ns, so the burst's end puts no
* second kick on the tank.
* a chain of its own from B, so the two plates step within one small inverter of each other
XKIN k_n B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKIP k_n B VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
XKON k_p k_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKOP k_p k_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKP kick_p k_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=15.5 ps=15.5
* weak transmission gates restore the plates, because the swings run from 0.3 to 1.3 V over codes and corners
XKPR kick_p BB vkick VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKPQ kick_p bb_n vkick VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCKP LP kick_p sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XKN kick_n k_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=4.35 pd=38.7 ps=38.7
XKNR kick_n bb_n vkick_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKNQ kick_n BB vkick_p VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCKN LN kick_n sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XBBN bb_n BB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBBP bb_n BB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decay capacitance, inverted while SW2 is open, stands in for the pair's gate charge,
* so the decay rings near the burst's frequency and the spectrum keeps its shape; it makes up most of
* the pair's change at ff_hot, little at ss_cold
XFCP fcs LP fcs VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 ad=11.6 as=11.6 pd=86 ps=86
XFCN fcs LN fcs VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 ad=11.6 as=11.6 pd=86 ps=86
* decay capacitance, a switched mim pair, about 0.045 pF differential while SW2 is open, the same at
* every corner, so with the pmos make-up the carrier steps -2.0 to 1.6% from the rise to the fall over
* the nine points (scratch pulse decks on the schematic) against 2.6 to 4.4% without it
XCM1 LP nm_p sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
XCM2 LN nm_n sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
* 30 um, near 10 ohm against the 97 fF plates' 0.4 kohm at the carrier; bottom plates biased as
* the bank's
XSWM nm_p fcs nm_n VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=36 ps=36
XPDM1 nm_p fcs VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDM2 nm_n fcs VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPUM1 nm_p fcs VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPUM2 nm_n fcs VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFIN fcs B VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFIP fcs B VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends tail
