.subckt tail LP LN A AB B BB S0 S1 IREF TAIL TOP VDD VSS

* tail mirror, 20 uA in at about 0.6 V, fingers of 4 um throughout so the ratio holds
* two diode fingers, so the output's vdsat is 100 mV and the margin holds at ss_cold
XMD IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
* base, 76 fingers, the code 2 current (0.9 mA in the burst at tt, mtail 0.68 V)
XMO mtail IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=304 l=0.5 nf=76 ad=44.1 as=44.1 pd=652 ps=652

* band segments, 18 and 24 fingers, so A_OL is about equal on the three codes (0.64, 0.80 and 1.0 of code 0)
XMS0 mseg0 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=72 l=0.5 nf=18 ad=10.44 as=10.44 pd=154 ps=154
* segment switches sized for under 10 mV at their share of the current
XES0 mtail S0 mseg0 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
XMS1 mseg1 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=24 ad=13.92 as=13.92 pd=206 ps=206
XES1 mtail S1 mseg1 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=1.74 as=1.74 pd=14.9 ps=14.9
* mirror gate decoupling, 1 pF, keeps the burst's kick off the reference
XCREF IREF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* sw2, tail half: 150 um drops 10 mV at ss_cold, which the mirror's margin needs
XSW2 TAIL B mtail VSS sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 nf=30 ad=21.75 as=21.75 pd=193 ps=193
* sw2, header half: opens the pmos pair's supply between bursts, so the tank common mode
* stays at cmr and the pmos pair neither pushes it up nor drives the tank in the decay.
* High vt at l 0.15 leaks under 0.1 uA at ff_hot with the pair idle, and 300 um drops 25 mV at ss_cold.
XSWH TOP BB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=300 l=0.15 nf=60 ad=43.5 as=43.5 pd=387 ps=387

* sw1, poly and nmos switches behind mim coupling
* The switch nodes sit at IREF's level (0.6 V) through 19 kohm, so the nmos switches see the full
* gate drive at every corner and the poly sets the on-resistance. The fall with SW1 over the fall
* without it is 0.56 to 0.65 on the extracted core. 17 um mims are 70 ohm at 3.8 GHz.
XCC1 LP s1_p sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XCC2 LN s1_n sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XRH1 s1_p IREF VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRH2 s1_n IREF VSS sky130_fd_pr__res_high_po w=0.35 l=20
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

* kick, a falling step on lp from the local inverter and a rising step on ln from AB itself,
* both when SW1 opens, so the kick is differential and leaves the common mode alone
* The local inverter gives a 30 ps falling edge, AB rises in about 70 ps. The model bench fits an
* initial tank swing of 25 to 32 mV at tt, 8 to 9 mV at ss_cold and 42 to 44 mV at ff_hot from it
* (sign-off run), 0.02 to 0.055 of the fitted level, so the envelope meets its limit late. The weak
* pull-up lets the kick node return over a few ns, so the burst's end gets no second kick on lp;
* AB's fall gives ln half a kick as SW1 closes the decay.
* With ln's cap to VSS the kick was half common mode, 16 to 28 mV of it (design review D2).
XKN kick AB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.74 ps=7.74
XKP kick AB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* each half the area of the single-sided kick's 3.5 um cap, since both sides now step, so the
* differential kick stays what the single-sided one gave and the common-mode part cancels
XCK LP kick sky130_fd_pr__cap_mim_m3_1 w=2.475 l=2.475
XCKB LN AB sky130_fd_pr__cap_mim_m3_1 w=2.475 l=2.475

* decay capacitance, inverted while SW2 is open, stands in for the pair's gate charge,
* so the decay rings near the burst's frequency and the spectrum keeps its shape
XFCP fcs LP fcs VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XFCN fcs LN fcs VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XFIN fcs B VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFIP fcs B VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends tail
