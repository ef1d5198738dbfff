.subckt level LP LN A AB B S0 S1 ILVL IREF LVL VDD VSS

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

* burst enable and blanking, b_dly two gates after B
XBN1 b_n B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP1 b_n B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 b_dly b_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBP2 b_dly b_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* trip level above cmr, 4 uA of ILVL through 5.5 kohm of poly drawn like the bias's V_BE/R
* resistor, 22 mV; the followers' soft sharing and the loads' averaging put the trip near 0.17 V
* differential peak (level_tb trip_ratio); the same 4 uA leaves cmr again
XTNR thr_n ILVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTPD thr_n thr_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTPS vth_dc thr_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT1 vth_dc cmr VSS sky130_fd_pr__res_high_po w=0.35 l=12
XRT2 vth_dc cmr VSS sky130_fd_pr__res_high_po w=0.35 l=12
XTSK cmr ILVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCTH vth_dc VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* reference, the tank's common mode through 150 fF a side plus the trip level through 190 kohm
* The capacitors stand where the fixed tank capacitor stood: in series they are 75 fF across the
* tank. Against vref's other 20 fF they carry the common-mode step at tail-on to vref at about 94%,
* and they hold vref when the followers' source falls at B; the differential swing cancels on vref.
XCRP LP vref sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCRN LN vref sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XRB1 vth_dc vb1 VSS sky130_fd_pr__res_high_po w=0.35 l=41.7
XRB2 vb1 vb2 VSS sky130_fd_pr__res_high_po w=0.35 l=41.7
XRB3 vb2 vb3 VSS sky130_fd_pr__res_high_po w=0.35 l=41.7
XRB4 vb3 vb4 VSS sky130_fd_pr__res_high_po w=0.35 l=41.7
XRB5 vb4 vref VSS sky130_fd_pr__res_high_po w=0.35 l=41.7

* detector, followers of LP, LN and vref on one source, 100 uA while B is high
* The highest gate takes most of the current, so vref's follower lets go over more of each half
* period as the swing grows, and d_r rises while d_t falls by up to 0.5 V.
XFA d_t LP src VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFB d_t LN src VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFR d_r vref src VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
* 5 kohm loads, about 100 ps with the comparator's gates, so the comparator sees the followers'
* current averaged over most of a half period rather than each crest alone
XRLT VDD d_t VSS sky130_fd_pr__res_high_po w=0.5 l=7.7
XRLR VDD d_r VSS sky130_fd_pr__res_high_po w=0.5 l=7.7
XSWS src B src_x VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSS src_x ILVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 nf=5 ad=3.63 as=3.63 pd=30 ps=30

* comparator, 160 uA while B is high, cmp rises when d_r passes d_t; by hand cmp slews 160 uA into
* about 30 fF, tens of ps to trip_n's threshold
XQ1 c_m d_r c_tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
XQ2 cmp d_t c_tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
XQP1 c_m c_m VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQP2 cmp c_m VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWC c_tail B c_x VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=15.5 ps=15.5
XMCC c_x ILVL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=5.8 pd=46.3 ps=46.3
* off with B low: every comparator node high, since the followers' loads hold both gates at VDD, and
* no current flows; the latch takes cmp only once b_dly has risen, through trip_n = cmp nand b_dly
XCZP c_m B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCZ cmp B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch, q = trip_n nand qbar and qbar = q nand AB: set by trip_n in the burst, reset while A is high
* trip_n's pfet on cmp is four times its stacked nfets, so it switches near 0.55 VDD, above cmp's low
* level at c_tail by about 0.15 V at tt and less at ff_hot (review_trip_threshold); from cmp to LVL are
* four gates
XTIN trip_n cmp trip_x VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTIB trip_x b_dly VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTIP trip_n cmp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTIQ trip_n b_dly VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQN1 q trip_n q_x VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLQN2 q_x qbar VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLQP1 q trip_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLQP2 q qbar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN1 qbar q r_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN2 r_x AB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP1 qbar q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP2 qbar AB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LVL driver, two stages from q for the handover's nand and inverter in tail and the ramp's pfet in drv
XLBN lvl_b q VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLBP lvl_b q VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLN LVL lvl_b VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLP LVL lvl_b lvl_p VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=4.64 pd=36.58 ps=36.58
* stacked with B, so the off driver leaks little at ff_hot
XLS lvl_p b_n VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=4.64 pd=36.58 ps=36.58

.ends level
