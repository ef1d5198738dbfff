.subckt tail LP LN A AB B BB S0 S1 IREF ILVL LVL TAIL TOP VDD VSS

* growth mirror, 20 uA in at about 0.6 V, fingers of 4 um throughout so the ratio holds
* two diode fingers, so the output's vdsat is 100 mV and the margin holds at ss_cold
XMD IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
* base, 76 fingers, the code 2 growth current (0.9 mA at tt, 0.6 mA at ss_cold)
XMO mgrow IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=304 l=0.5 nf=76 ad=44.1 as=44.1 pd=652 ps=652
* band segments, 18 and 24 fingers, so A_OL is about equal on the three codes (0.64, 0.80 and 1.0 of code 0)
XMS0 mseg0 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=72 l=0.5 nf=18 ad=10.44 as=10.44 pd=154 ps=154
* segment switches sized for under 10 mV at their share of the current
XES0 mgrow S0 mseg0 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
XMS1 mseg1 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=24 ad=13.92 as=13.92 pd=206 ps=206
XES1 mgrow S1 mseg1 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=1.74 as=1.74 pd=14.9 ps=14.9
* mirror gate decoupling, 1 pF, keeps the burst's kick off the reference
XCREF IREF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* top mirror, 4 uA of ILVL in at about 0.6 V, 4 uA/um: 0.75, 0.58 and 0.54 mA by ratio on codes 0, 1 and 2
* The drain step at tail-on lifts ILVL by 8 to 17 mV, and 4 pF holds that through the burst, so the
* top current runs above its ratio.
* 188, 144 and 136 um on codes 0, 1 and 2; the codes' shares follow R_T, and the sizes come from the
* pulse bench's reference core (level_mv)
XMLD ILVL ILVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* base, code 2
XMT mtop ILVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=136 l=0.5 nf=34 ad=19.72 as=19.72 pd=290 ps=290
XMT0 mtseg0 ILVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=17 ps=17
XET0 mtop S0 mtseg0 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
XMT1 mtseg1 ILVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=0.5 nf=11 ad=6.38 as=6.38 pd=94 ps=94
XET1 mtop S1 mtseg1 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=1.74 as=1.74 pd=14.9 ps=14.9
XCLVL ILVL VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* sw2, tail halves: the top half conducts from tail-on to the end, the growth half from tail-on to LVL
* Each half is the tail's only series device, so the stack has no steering device at 1.57 V.
XSW2G TAIL bgrow mgrow VSS sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 nf=30 ad=21.75 as=21.75 pd=193 ps=193
XSW2T TAIL btop mtop VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=17.4 pd=155 ps=155

* handover gates, btop = B, bgrow = B and not LVL
* The top half closes with B, so the handover opens the growth half alone and leaves no gap in the
* tail; the top mirror's drain step falls at tail-on instead of at LVL.
XBNN b_n B VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=19.5 ps=19.5
XBNP b_n B VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=4.64 pd=36.58 ps=36.58
XHTN btop b_n VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=19.5 ps=19.5
XHTP btop b_n VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=43 ps=43
* LVL pulls bgrow down directly through 40 um, 30 ps for the 150 um gate; the pull-up waits for
* lvl_d, two small inverters later, since it only matters at the next burst
XLIN lvl_n LVL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLIP lvl_n LVL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLDN lvl_d lvl_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLDP lvl_d lvl_n VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=19.5 ps=19.5
XHGP1 hg_x lvl_d VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=8.7 pd=64 ps=64
XHGP2 bgrow b_n hg_x VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=8.7 pd=64 ps=64
XHGN1 bgrow b_n VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=43 ps=43
XHGN2 bgrow LVL VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=43 ps=43

* sw2, header halves: open the pmos pair's supply between bursts, so the tank common mode
* stays at cmr and the pmos pair neither pushes it up nor drives the tank in the decay.
* High vt at l 0.15 leaks under 0.1 uA at ff_hot with the pair idle, and 300 um drops 25 mV at ss_cold.
* The growth half opens at LVL as well, so in the top the pmos pair runs from 40 um alone, whose
* drop holds its current near the top current's instead of letting the common mode climb and the
* pair grow the tank on the tank's own common-mode charge.
XSWH TOP hdr_g VDD VDD sky130_fd_pr__pfet_01v8_hvt w=260 l=0.15 nf=52 ad=37.7 as=37.7 pd=335 ps=335
XSWT TOP BB hdr_m VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=52 ps=52
* the top half's supply is a copy of ILVL, about 0.6 mA, meant to keep the pmos pair from running
* ahead of the top current; it is under the code 0 top current, so in the top it starves the pair
* and the common mode sags at ss_cold (signoff/pending)
XSWC hdr_m vhdr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=150 l=0.5 nf=30 ad=21.75 as=21.75 pd=193 ps=193
XHDM vhdr ILVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHDP vhdr vhdr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCHD vhdr VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* hdr_g = BB or LVL
XHHN1 hdr_x BB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHHN2 hdr_x LVL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHHP1 hdr_y BB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=19.5 ps=19.5
XHHP2 hdr_x LVL hdr_y VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=19.5 ps=19.5
XHHON hdr_g hdr_x VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=19.5 ps=19.5
XHHOP hdr_g hdr_x VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=43 ps=43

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
* The differential step is the swing times C_k over the tank's capacitance, 50 to 58 mV by hand,
* 0.14 to 0.17 of a 0.35 V level on every code. The plates then sit on the rails through switches
* of about 120 ohm, well under the caps' 1 kohm at the carrier, so they load the tank with about
* 8 kohm differential.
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
XCKP LP kick_p sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XKN kick_n k_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=4.35 pd=38.7 ps=38.7
XKNR kick_n bb_n vkick_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKNQ kick_n BB vkick_p VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCKN LN kick_n sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XBBN bb_n BB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBBP bb_n BB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decay capacitance, inverted while SW2 is open, stands in for the pair's gate charge,
* so the decay rings near the burst's frequency and the spectrum keeps its shape
XFCP fcs LP fcs VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 ad=11.6 as=11.6 pd=86 ps=86
XFCN fcs LN fcs VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 ad=11.6 as=11.6 pd=86 ps=86
XFIN fcs B VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFIP fcs B VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends tail
