.subckt drv DATA READY EN BAND1 BAND0 LVL IDLY A AB B BB BUF_EN S0 S1 VDD VSS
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
* data_d falls about 0.35 ns after DATA at tt and is the backstop, so LVL ends every burst in which
* it comes in time
XMDN1 data_i DATA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on DATA
XMDP1 data_i DATA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow rise, DATA's end 0.35 ns later at tt
XMDN2 data_d data_i VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rises 140 ps after DATA at tt
XMDP2 data_d data_i VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rises 140 ps after DATA at tt

* latch gate, closes on DATA rising and opens on data_d falling
XMHN1 open DATA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast close
XMHN2 open data_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast close
XMHP1 open_x DATA VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ late open is wanted
XMHP2 open data_d open_x VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ late open is wanted
XMHN3 hold open VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two latch gates
XMHP3 hold open VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two latch gates

* latch, lat = (re.open + lat.hold + re.lat).trip_n
* the end from LVL clears it, and it stays clear until DATA falls and it opens again
* the consensus term re.lat keeps lat free of a hazard while open and hold cross
XMLN1 lat_n re lat_x1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum stack
XMLN2 lat_x1 open lat_z VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum stack
XMLN3 lat_n hold lat_x2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum stack
XMLN4 lat_x2 lat lat_z VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum stack
XMLN5 lat_n re lat_x3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum stack
XMLN6 lat_x3 lat lat_z VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum stack
XMLN8 lat_z trip_n VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ shared by the three branches
XMLP1 lat_y1 re VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
XMLP2 lat_y1 open VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
XMLP3 lat_y2 hold lat_y1 VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
XMLP4 lat_y2 lat lat_y1 VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
XMLP5 lat_n re lat_y2 VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
XMLP6 lat_n lat lat_y2 VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
XMLP8 lat_n trip_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clears the latch before trip_n returns
XMLN7 lat lat_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback and go gate
XMLP7 lat lat_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feedback and go gate

* go = data_d and lat and trip_n
* go waits for data_d, so the latch has closed before a burst can start, and the latch
* opens again only on data_d's fall, after go is low.
* trip_n takes go low within two gates of an end from LVL, well before the ramp recovers.
XMGN1 go_n data_d go_x1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ latest input on top
XMGN2 go_x1 lat go_x2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three-stack, 35 fF load
XMGN3 go_x2 trip_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ static at the start
XMGP1 go_n data_d VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ burst end
XMGP2 go_n lat VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ burst end
XMGP3 go_n trip_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ end from LVL, go low before A rises
XMGN4 go go_n VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 250 fF of nands, falls as trip_n does
XMGP4 go go_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ hvt, wider to match
* go_n2 = go nand trip_n, so a_n sees either end through one gate, as b_n and BB do
XMGN5 go_n2 go go_x3 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 40 fF of a_n nand, two-stack
XMGP5 go_n2 go VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 40 fF of a_n nand
XMGN6 go_x3 trip_n VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 40 fF of a_n nand, two-stack
XMGP6 go_n2 trip_n VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 40 fF of a_n nand, wider so A follows B as at DATA's end

* end from LVL
* IDLY (1 uA from bias) sinks in its own diode, and a 150 times copy discharges the ramp
* from LVL on. The cascode keeps the mirror's drain and its 60 fF off the ramp, and it
* conducts only while go is high, so the copy flows only in the burst.
* Switching the copy on moves its channel charge onto the diode's gate, which 1 uA restores
* in tens of ns. XCYD holds that step near 25 mV, so the copy runs near 250 to 320 uA in the
* burst. The gate settles within 1.7 us of EN at ss_cold, inside the 2 us before READY.
XMYD IDLY IDLY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA, about 0.56 V
XCYD IDLY VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF against the copy's 0.9 pF of gate
XMYM dly_mid IDLY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=150 l=1 nf=30 ad=21.75 as=23.2 pd=165 ps=176 $ 150 times IDLY, more in the burst
XMYC dly_ramp dly_cas dly_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, 2 fF on the ramp, mid near 0.2 V
XMYB dly_cas go_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dly_cas near 1 V within 0.3 ns of go
XMYG dly_cas dly_cas VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dly_cas near 1 V within 0.3 ns of go
XMYO dly_cas go_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ cascode off between bursts
XMYP dly_ramp LVL VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ holds the ramp near VDD while the copy flows, until LVL
XCYR dly_ramp VSS sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7 $ 6 fF beside about 40 fF of devices
* ramp detector, and trip_n straight into the b_n, BB, go_n2 and go_n gates and the latch
* trip_n carries the same load as go and ends the burst through the same gates, so the
* order and skews at the end from LVL follow those at DATA's end.
XMYTP dly_trip dly_ramp VDD VDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ hvt, off with VDD across it between bursts
XMYTN dly_trip dly_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 fF of trip_n driver
XMYXN trip_n dly_trip VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 250 fF of nand and latch gates
XMYXP trip_n dly_trip VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ recovery after the burst only

* sw1 drive, a_n = b_n nand go_n2
* A waits for b_n, so SW1 closes only after SW2 is driven off, at either end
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
XMBN1 b_n a_off b_x VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 200 fF of B driver and taps, three-stack
XMBN2 b_x go b_y VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 200 fF of B driver and taps, three-stack
XMBN6 b_y trip_n VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ static at the start, so at the bottom
XMBP1 b_n a_off VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static only, off the timing path
XMBP2 b_n go VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=4.64 pd=36 ps=36 $ burst end, B off first
XMBP6 b_n trip_n VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=4.64 pd=36 ps=36 $ end from LVL, as XMBP2, so BB still leads B
XMBN3 B b_n VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 330 fF of SW2 and BB nand, edges 92 ps at tt in drv_tb
XMBP3 B b_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=108 l=0.15 ad=31.32 as=31.32 pd=216.58 ps=216.58 $ 330 fF of SW2 and BB nand
XMBN4 BB a_off2 bb_x VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=4 ad=10.44 as=13.05 pd=76 ps=95 $ 400 fF header gate, latest input on top
XMBN5 bb_x go bb_y VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=4 ad=10.44 as=13.05 pd=76 ps=95 $ 400 fF header gate, three-stack
XMBN7 bb_y trip_n VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=4 ad=10.44 as=13.05 pd=76 ps=95 $ static at the start, so at the bottom
XMBP4 BB go VDD VDD sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=2 ad=8.12 as=8.12 pd=60 ps=60 $ burst end, a gate ahead of B, scaled with XMBP2
XMBP7 BB trip_n VDD VDD sky130_fd_pr__pfet_01v8 w=54 l=0.15 nf=2 ad=7.83 as=7.83 pd=58 ps=58 $ end from LVL, a gate ahead of B, narrower for trip_n's faster edge
XMBP5 BB a_off2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static only, off the timing path

* buffer enable stretch
* stretch charges at once through XMSP1 and decays through XRS1 after go falls,
* 64 uA peak for about 3 ns and none in between.
* A low-threshold inverter trips near vtn, which moves early at the slow corner
* and offsets the high poly resistance there.
XMSP1 stretch go_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges 80 fF within the burst
XRS1 stretch stretch_r VSS sky130_fd_pr__res_high_po w=0.35 l=27 $ 28 kohm at tt, sets the 3 ns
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
cw_lat_z lat_z VSS 5f
cw_lat_y1 lat_y1 VSS 5f
cw_lat_y2 lat_y2 VSS 5f
cw_lat lat VSS 5f
cw_go_n go_n VSS 5f
cw_go_x1 go_x1 VSS 5f
cw_go_x2 go_x2 VSS 5f
cw_go go VSS 5f
cw_go_n2 go_n2 VSS 5f
cw_go_x3 go_x3 VSS 5f
cw_a_n a_n VSS 5f
cw_a_x a_x VSS 5f
cw_ab_n ab_n VSS 5f
cw_a_dly a_dly VSS 5f
cw_a_off a_off VSS 5f
cw_a_off2 a_off2 VSS 5f
cw_b_n b_n VSS 5f
cw_b_x b_x VSS 5f
cw_bb_x bb_x VSS 5f
cw_stretch stretch VSS 5f
cw_stretch_r stretch_r VSS 5f
cw_stretch_n stretch_n VSS 5f
cw_en_x en_x VSS 5f
cw_s1_x s1_x VSS 5f
cw_dly_mid dly_mid VSS 5f
cw_dly_cas dly_cas VSS 5f
cw_dly_ramp dly_ramp VSS 5f
cw_dly_trip dly_trip VSS 5f
cw_trip_n trip_n VSS 5f
cw_b_y b_y VSS 5f
cw_bb_y bb_y VSS 5f
.ends drv
