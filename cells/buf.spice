.subckt buf LP LN BUF_EN IBUF OUTP OUTN VDD VSS

* reference diode, 10 uA from bias, about 0.6 V at tt; 1 um fingers like the sinks
XMD IBUF IBUF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate decoupling, 1 pF
XCREF IBUF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* input pair, about 1.45 mA a side, src near 0.3 V at tt
* lvt and 88 um, because the gates sit at the tank common mode (0.89 V at ss_cold), where the
* stage's gm, not its degeneration, sets the gain
XM1 OUTN LP src_p VSS sky130_fd_pr__nfet_01v8_lvt w=88 l=0.15 nf=22 ad=12.76 as=12.76 pd=113.5 ps=113.5
XM2 OUTP LN src_n VSS sky130_fd_pr__nfet_01v8_lvt w=88 l=0.15 nf=22 ad=12.76 as=12.76 pd=113.5 ps=113.5

* degeneration, 195 ohm, sets the gain (0.2 tank to antenna at ss_cold) before the stage limits at 2 i z
XRDEG src_p src_n VSS sky130_fd_pr__res_high_po w=2.85 l=0.42

* gated sinks, 124 fingers a side against the diode's one, 2.9 mA in all at tt
* switches of 30 um drop under 20 mV
XSWP src_p BUF_EN sink_p VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=38.7 ps=38.7
XSWN src_n BUF_EN sink_n VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=38.7 ps=38.7
XMSP sink_p IBUF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=124 l=0.5 nf=124 ad=17.98 as=17.98 pd=248.6 ps=248.6
XMSN sink_n IBUF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=124 l=0.5 nf=124 ad=17.98 as=17.98 pd=248.6 ps=248.6

* poly loads, about 200 ohm each, so the antenna takes most of the signal
XRLP VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRLN VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=2.24

* wire loads
cw_src_p src_p VSS 5f
cw_src_n src_n VSS 5f
cw_sink_p sink_p VSS 5f
cw_sink_n sink_n VSS 5f
cw_outp OUTP VSS 20f
cw_outn OUTN VSS 20f
.ends buf
