.subckt pair LP LN S0 S1 TAIL TOP VDD VSS

* cross-coupled nmos, 0.5 to 0.9 mA a side in the burst, vgs about 0.65 V, TAIL 0.25 V at ss_cold
* lvt and wide, so gm/id near 10 /V gives A_OL near 2.8 at tt with the constant-gm current;
* 130 um, because the pair's own capacitance is most of the fixed tank
XMN1 LP LN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=130 l=0.15 nf=65 ad=18.85 as=18.85 pd=167 ps=167
XMN2 LN LP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=130 l=0.15 nf=65 ad=18.85 as=18.85 pd=167 ps=167

* cross-coupled pmos on the switched supply TOP, vsg about 0.7 V, tank common mode 1.17 V at tt
* l 0.35 is the lvt minimum; 110 um is what the tank's capacitance leaves after extraction
XMP1 LP LN TOP VDD sky130_fd_pr__pfet_01v8_lvt w=110 l=0.35 nf=55 ad=15.95 as=15.95 pd=142 ps=142
XMP2 LN LP TOP VDD sky130_fd_pr__pfet_01v8_lvt w=110 l=0.35 nf=55 ad=15.95 as=15.95 pd=142 ps=142


* bank unit a, on for codes 0 and 1, about 0.12 pF differential
* the switch sits at VSS when on (pull-downs) and at VDD when off (pull-ups)
XCA1 LP na_p sky130_fd_pr__cap_mim_m3_1 w=11.13 l=11.13
XCA2 LN na_n sky130_fd_pr__cap_mim_m3_1 w=11.13 l=11.13
* 60 um for under 8 ohm, a q of the switched branch above 40 at 3.8 GHz
XSWA na_p S0 na_n VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=72 ps=72
* weak bias devices, long so they load the tank little
XPDA1 na_p S0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDA2 na_n S0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPUA1 na_p S0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPUA2 na_n S0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bank unit b, on for code 0 only, about 0.1 pF differential, so code 0's lower edge at ff_hot keeps
* above 3.1 GHz
XCB1 LP nb_p sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XCB2 LN nb_n sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
XSWB nb_p S1 nb_n VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=72 ps=72
XPDB1 nb_p S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDB2 nb_n S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPUB1 nb_p S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPUB2 nb_n S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends pair
