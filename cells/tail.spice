.subckt tail LP LN A AB B BB S0 S1 IREF TAIL VDD VSS

* tail mirror, 20 uA in at about 0.64 V, fingers of 4 um throughout so the ratio holds
XMD IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* base, 41 fingers, the code 2 current (1.2 mA in the burst at tt, mtail about 0.37 V)
XMO mtail IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=164 l=0.5 nf=41 ad=23.8 as=23.8 pd=351 ps=351

* band segments, 8 and 11 fingers, scale the current as 1/r_t so the tank swing and
* the envelope shape stay the same over the codes (0.68, 0.81 and 1.0 of code 0)
XMS0 mseg0 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=4.64 pd=68.6 ps=68.6
* segment switches sized for under 10 mV at their share of the current
XES0 mtail S0 mseg0 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
XMS1 mseg1 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=0.5 nf=11 ad=6.38 as=6.38 pd=94.3 ps=94.3
XES1 mtail S1 mseg1 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=1.74 as=1.74 pd=14.9 ps=14.9
* mirror gate decoupling, 1 pF, keeps the burst's kick off the reference
XCREF IREF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* sw2, 40 um for under 20 mV at 1.8 mA, gate B at the full supply
XSW2 TAIL B mtail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=51.6 ps=51.6

* sw1 holds the tank quiet between bursts, a few kohm on PMOS with the idle common mode
* near 1.54 V; long channels, because the coil and pair losses already set the fall
* base segment, every code
XS1N LP A LN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1P LP AB LN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sw1 segment a, codes 1 and 2
XSAN LP A sa VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSAP LP AB sa VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSAE sa en_a LN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sw1 segment b, code 2
XSBN LP A sb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBP LP AB sb VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBE sb en_b LN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* segment enables, minimum inverters on the static band lines
XIAN en_a S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIAP en_a S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIBN en_b S0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIBP en_b S0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* kick into lp alone, balanced by an equal cap on ln
* the local inverter gives a 30 ps edge, because a slow edge is filtered by the tank;
* 133 fF leaves about 100 mV of differential step, 0.1 to 0.15 of the swing limit
XKN kick AB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.74 ps=7.74
XKP kick AB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
XCK LP kick sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCKB LN VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* idle common-mode hold, 10 uA from each tank node while sw2 is open, from the tail
* mirror's gate; the pmos pair, diode-connected through sw1, then idles near 1.54 V
XHSP LP BB hold_p VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHMP hold_p IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHSN LN BB hold_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHMN hold_n IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw_hold_p hold_p VSS 5f
cw_hold_n hold_n VSS 5f
cw_mtail mtail VSS 5f
cw_mseg0 mseg0 VSS 5f
cw_mseg1 mseg1 VSS 5f
cw_kick kick VSS 5f
cw_sa sa VSS 5f
cw_sb sb VSS 5f
cw_en_a en_a VSS 5f
cw_en_b en_b VSS 5f
.ends tail
