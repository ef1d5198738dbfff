.subckt level LP LN A AB S0 S1 ILVL IREF VDD VSS

* burst common-mode replica, 12 uA at code 0, so cmr sits near the tank's common mode in the burst
* (1.1 V at tt, 0.9 V at ss_cold). At 7.9 uA/um it runs denser than the pair (5.4 uA/um) and has
* no header in series, so cmr and the burst's common mode part with the swing.
XMCR cmr cmr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58
* sinks scaled with the tail mirror's segments, so cmr follows the code
XMCS cmr IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.04 l=0.5 ad=0.88 as=0.88 pd=6.66 ps=6.66
XMCS1 cmr_a IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.72 l=0.5 ad=0.21 as=0.21 pd=2.02 ps=2.02
XMCE1 cmr S0 cmr_a VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCS0 cmr_b IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.96 l=0.5 ad=0.28 as=0.28 pd=2.5 ps=2.5
XMCE0 cmr S1 cmr_b VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCCR cmr VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* idle common-mode hold, on with SW1, so the first burst after idle starts from cmr like the rest
XHNP LP A cmr VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHPP LP AB cmr VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHNN LN A cmr VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHPN LN AB cmr VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level clamp across the tank, conducts when the higher tank node passes vgp by a pmos threshold
* 120 um, the most the tank's capacitance allows; its off capacitance is part of the fixed tank
XMC1 LP vgp LN VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=60 ad=17.4 as=17.4 pd=276 ps=276
* replica of the clamp at 1/120, its source a level above cmr; near threshold at 2 uA
XMR vgp vgp src_r VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 15.5 kohm at 12.9 uA sets the clamp's threshold 0.2 V above the common mode on each node,
* a product of ILVL and poly, so the resistor's corner cancels
XRLV src_r cmr VSS sky130_fd_pr__res_high_po w=0.7 l=32.6
XCVG vgp VDD sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ILVL mirrors, 5 uA in, ilvl_p 1.25 V
XMLD ILVL ILVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN ilvl_p ILVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP ilvl_p ilvl_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 15 uA into src_r, wide so it keeps 0.25 V of compliance at ff_hot on code 2
XMLO src_r ilvl_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 2.1 uA through the replica
XMLR vgp ILVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 12.9 uA out of cmr, what the level resistor brings in, so the level sends no current into the tank
XMLT cmr ILVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.58 l=1 ad=0.75 as=0.75 pd=6.74 ps=6.74

.ends level
