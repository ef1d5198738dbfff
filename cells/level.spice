.subckt level LP LN A AB S0 S1 ILVL IREF VDD VSS

* burst common-mode replica, 12 uA at code 0
* cmr sits at the tank's common mode in the burst (1.12 V at tt, 0.9 V at ss_cold)
XMCR cmr cmr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.3 l=0.35 ad=0.96 as=0.96 pd=7.18 ps=7.18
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
* 200 um, so it takes several mA at the level; its off capacitance is part of the fixed tank
XMC1 LP vgp LN VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=100 ad=29 as=29 pd=460 ps=460
* replica of the clamp at 1/100, source held a level above the tank's common mode
XMR vgp vgp src_r VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 kohm, 19 uA, sets the clamp's threshold 0.19 V above the common mode on each node
XRLV src_r cmt VSS sky130_fd_pr__res_high_po w=0.7 l=20
XCVG vgp VDD sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* tank common-mode tap, 10 kohm a side, 2% of the tank's conductance
XRTP LP cmt VSS sky130_fd_pr__res_high_po w=0.7 l=44
XRTN LN cmt VSS sky130_fd_pr__res_high_po w=0.7 l=44
XCCT cmt VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ILVL mirrors, 5 uA in, ilvl_p 1.25 V
XMLD ILVL ILVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN ilvl_p ILVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLP ilvl_p ilvl_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 45 uA into src_r; wide so it keeps 0.25 V of compliance at ff_hot on code 2
XMLO src_r ilvl_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=1 ad=20.9 as=20.9 pd=144.6 ps=144.6
* 5 uA through the replica
XMLR vgp ILVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 25 uA out of the tap
XMLT cmt ILVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* threshold trim from the tail reference, 3 uA at tt and 4.5 uA at ff_hot
* It takes current from the level resistor as the constant-gm current rises, so the clamp starts
* earlier where the tail drives harder
XMK vgp IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 ad=0.35 as=0.35 pd=2.98 ps=2.98

* wire loads
cw_cmr cmr VSS 5f
cw_cmr_a cmr_a VSS 5f
cw_cmr_b cmr_b VSS 5f
cw_vgp vgp VSS 5f
cw_src_r src_r VSS 5f
cw_cmt cmt VSS 5f
cw_ilvl_p ilvl_p VSS 5f
.ends level
