.subckt buf LP LN BUF_EN IBUF OUTP OUTN VDD VSS

* gain
* the antenna over the tank is (RL || 50) / (RS + RON + 1/gm), 44 / 150 ohm, times 0.93 for the
* coupling divider. 1/gm (about 75 ohm at 1.6 mA) is as large as RS + RON, so the corners are held
* by pairing rather than by dominance: RS is n-diffusion, whose +-10% process step and 1.42e-3/K
* cancel to +5% and -3% at the locked corners (ss is cold, ff is hot), where a poly RS of the same
* value spreads the gain 0.74 dB. At ss, 85 C and ff, 0 C the two add, and the gain moves -1.5 and
* +1.2 dB.

* replica of one half at about 1/160 on IBUF's 10 uA, whose gate line biases both input gates
* IBUF at 0.85 V at tt, 0.91 V at ss_cold, 0.77 V at ff_hot; rep_src at 0.14 V
XMR IBUF IBUF rep_src VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
XRR rep_src rep_foot VSS sky130_fd_pr__res_generic_nd w=0.5 l=40.5
XSR rep_foot VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gate line decoupling, 1 pF
XCREF IBUF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* input coupling
* the tank's common mode (0.9 V at ss_cold) would leave the sources no room, so the gates take the
* replica's level through 19 kohm, which loads R_T by 1 to 2%. BUF_EN's edge kicks the gates' common
* mode down by about 30 mV, which these resistors restore in about 20 ns.
XRBP IBUF gate_p VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRBN IBUF gate_n VSS sky130_fd_pr__res_high_po w=0.35 l=20
* 1 pF a side, bottom plate on the gate
XCCP LP gate_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCN LN gate_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* input halves, 1.6 mA each at tt, src near 0.14 V
* no shared tail: a pseudo-differential pair is not limited by a tail current, which keeps it
* linear at the level with about 3 mA in all
XM1 OUTN gate_p src_p VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=25 ad=14.5 as=14.5 pd=129 ps=129
XM2 OUTP gate_n src_n VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=25 ad=14.5 as=14.5 pd=129 ps=129

* degeneration, 65 ohm a side
XRSP src_p foot_p VSS sky130_fd_pr__res_generic_nd w=5 l=2.7
XRSN src_n foot_n VSS sky130_fd_pr__res_generic_nd w=5 l=2.7

* gate switches, under 10 ohm on
XSWP foot_p BUF_EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=7.25 pd=61.6 ps=61.6
XSWN foot_n BUF_EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=7.25 pd=61.6 ps=61.6

* poly loads, 350 ohm each, so the antenna takes seven eighths of the signal
XRLP VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=5
XRLN VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=5

* wire loads, and the coupling capacitors' bottom plates on the gates
cw_rep_src rep_src VSS 5f
cw_rep_foot rep_foot VSS 5f
cw_gate_p gate_p VSS 15f
cw_gate_n gate_n VSS 15f
cw_src_p src_p VSS 5f
cw_src_n src_n VSS 5f
cw_foot_p foot_p VSS 5f
cw_foot_n foot_n VSS 5f
cw_outp OUTP VSS 20f
cw_outn OUTN VSS 20f
.ends buf
