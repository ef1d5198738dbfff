.subckt drv DATA READY EN BAND1 BAND0 A AB B BB BUF_EN S0 S1 VDD VSS
* static cmos, no static current in any state
* pfets that can sit off between bursts are hvt, because a standard-vt pfet
* at l=0.15 leaks 57 nA/um at ff_hot

* ready and enable
XMRN1 re_n READY re_x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, slow path
XMRN2 re_x EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, slow path
XMRP1 re_n READY VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off while waiting
XMRP2 re_n EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off while waiting
XMREN re re_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four latch gates
XMREP re re_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four latch gates

* delayed data
XMDN1 data_i DATA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on DATA
XMDP1 data_i DATA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on DATA
XMDN2 data_d data_i VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 140 ps after DATA at tt
XMDP2 data_d data_i VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 140 ps after DATA at tt

* latch gate, closes on DATA rising and opens on data_d falling
XMHN1 open DATA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast close
XMHN2 open data_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast close
XMHP1 open_x DATA VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ late open is wanted
XMHP2 open data_d open_x VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ late open is wanted
XMHN3 hold open VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two latch gates
XMHP3 hold open VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two latch gates

* latch, lat = re.open + lat.hold + re.lat
* the consensus term re.lat keeps lat free of a hazard while open and hold cross
XMLN1 lat_n re lat_x1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum stack
XMLN2 lat_x1 open VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum stack
XMLN3 lat_n hold lat_x2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum stack
XMLN4 lat_x2 lat VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum stack
XMLN5 lat_n re lat_x3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum stack
XMLN6 lat_x3 lat VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum stack
XMLP1 lat_y1 re VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
XMLP2 lat_y1 open VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
XMLP3 lat_y2 hold lat_y1 VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
XMLP4 lat_y2 lat lat_y1 VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
XMLP5 lat_n re lat_y2 VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
XMLP6 lat_n lat lat_y2 VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
XMLN7 lat lat_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback and go gate
XMLP7 lat lat_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feedback and go gate

* go, rises on data_d and falls on DATA
* go waits for data_d, so the latch has closed before a burst can start.
* DATA falls straight through, so go is low before the latch opens again.
XMGN1 go_n data_d go_x1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ latest input on top
XMGN2 go_x1 lat go_x2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three-stack, 35 fF load
XMGN3 go_x2 DATA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three-stack, 35 fF load
XMGP1 go_n data_d VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ burst end
XMGP2 go_n lat VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ burst end
XMGP3 go_n DATA VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ burst end
XMGN4 go go_n VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 200 fF of nands and inverter
XMGP4 go go_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ hvt, wider to match
XMGN5 go_n2 go VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 50 fF of a_n nand
XMGP5 go_n2 go VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 50 fF of a_n nand

* sw1 drive, a_n = go_n2 nand b_n
* A waits for b_n, so SW1 closes only after SW2 is driven off
XMAN1 a_n b_n a_x VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sets t_b_a, 55 ps at tt
XMAN2 a_x go_n2 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sets t_b_a, 55 ps at tt
XMAP1 a_n b_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static only, off the timing path
XMAP2 a_n go_n2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ burst start, 100 fF load
XMAN3 A a_n VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 150 fF, fall 60 ps at tt
XMAP3 A a_n VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 150 fF, rise 68 ps at tt
XMAN4 ab_n a_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 3 into AB driver
XMAP4 ab_n a_n VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ fanout 3 into AB driver
XMAN5 AB ab_n VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 fF, fall 59 ps at tt
XMAP5 AB ab_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=34 l=0.15 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ 100 fF, rise 69 ps at tt
XMAN6 a_dly a_n VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ low threshold, early trip; 2.5 times for a_off and a_off2
XMAP6 a_dly a_n VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ low threshold, early trip; 2.5 times for a_off and a_off2
XMAN8 a_off2 a_dly VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of a_off for the header nand, as XMAN7; its rise is XMAP8's
XMAP8 a_off2 a_dly VDD VDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 70 fF of header nand, rises with a_off
XMAN7 a_off a_dly VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets t_a_b, 149 ps at tt in drv_tb
XMAP7 a_off a_dly VDD VDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sets t_a_b, 149 ps at tt in drv_tb

* sw2 drive, b_n = go nand a_off
* BB = go nand a_off2, a gate in parallel with b_n, so the header closes a gate ahead of the
* tail and opens a gate ahead of it. With the header closing after the tail, the tail ran with
* the pmos pair unsupplied for 60 to 100 ps and pulled the tank's common mode down by up to
* 170 mV at the burst's start.
XMBN1 b_n a_off b_x VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 200 fF of B driver and taps
XMBN2 b_x go VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 200 fF of B driver and taps
XMBP1 b_n a_off VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static only, off the timing path
XMBP2 b_n go VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ burst end, B off first
XMBN3 B b_n VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 330 fF of SW2 and BB nand, edges 92 ps at tt in drv_tb
XMBP3 B b_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=108 l=0.15 ad=31.32 as=31.32 pd=216.58 ps=216.58 $ 330 fF of SW2 and BB nand
XMBN4 BB a_off2 bb_x VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=2 ad=6.96 as=6.96 pd=52 ps=52 $ 400 fF header gate, latest input on top
XMBN5 bb_x go VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=2 ad=6.96 as=6.96 pd=52 ps=52 $ 400 fF header gate
XMBP4 BB go VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=5.8 pd=44 ps=44 $ burst end, a gate ahead of B
XMBP5 BB a_off2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static only, off the timing path

* buffer enable stretch
* stretch charges at once through XMSP1 and decays through XRS1 after go falls,
* 67 uA peak for about 3 ns and none in between.
* A low-threshold inverter trips near vtn, which moves early at the slow corner
* and offsets the high poly resistance there.
XMSP1 stretch go_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges 80 fF within the burst
XRS1 stretch stretch_r VSS sky130_fd_pr__res_high_po w=0.35 l=17 $ 18 kohm at tt, sets the 2 ns
XMSN1 stretch_r go_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small beside XRS1
XMSC1 VSS stretch VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 80 fF above vtn, 40 fF below
XMSN2 stretch_n stretch VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4:1 trips at 0.7 V
XMSP2 stretch_n stretch VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4:1 trips at 0.7 V
XMSN3 stretch stretch_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak snap after the trip
XMEN1 BUF_EN go_n en_x VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 fF, edge not critical
XMEN2 en_x stretch_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 fF, edge not critical
XMEP1 BUF_EN go_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rise ahead of A falling
XMEP2 BUF_EN stretch_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds during the stretch

* band decode
XMS0N S0 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, 100 fF
XMS0P S0 BAND1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ static, 100 fF
XMS1N1 S1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, 100 fF
XMS1N2 S1 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, 100 fF
XMS1P1 s1_x BAND1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series
XMS1P2 S1 BAND0 s1_x VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series

* wire load
cw_re_n re_n VSS 5f
cw_re_x re_x VSS 5f
cw_re re VSS 5f
cw_data_i data_i VSS 5f
cw_data_d data_d VSS 5f
cw_open open VSS 5f
cw_open_x open_x VSS 5f
cw_hold hold VSS 5f
cw_lat_n lat_n VSS 5f
cw_lat_x1 lat_x1 VSS 5f
cw_lat_x2 lat_x2 VSS 5f
cw_lat_x3 lat_x3 VSS 5f
cw_lat_y1 lat_y1 VSS 5f
cw_lat_y2 lat_y2 VSS 5f
cw_lat lat VSS 5f
cw_go_n go_n VSS 5f
cw_go_x1 go_x1 VSS 5f
cw_go_x2 go_x2 VSS 5f
cw_go go VSS 5f
cw_go_n2 go_n2 VSS 5f
cw_a_n a_n VSS 5f
cw_a_x a_x VSS 5f
cw_ab_n ab_n VSS 5f
cw_a_dly a_dly VSS 5f
cw_a_off a_off VSS 5f
cw_b_n b_n VSS 5f
cw_b_x b_x VSS 5f
cw_bb_x bb_x VSS 5f
cw_stretch stretch VSS 5f
cw_stretch_r stretch_r VSS 5f
cw_stretch_n stretch_n VSS 5f
cw_en_x en_x VSS 5f
cw_s1_x s1_x VSS 5f
.ends drv
