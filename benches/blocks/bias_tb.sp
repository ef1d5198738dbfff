bias block: output currents, supply ripple and compliance
.param vdd=1.8

* supply with 100 mVpp 1 MHz ripple from 4 us
vsup vsrc 0 dc {vdd}
vrip vrip vsrc dc 0 sin(0 0.05 1meg 4u)
rsup vrip vdd 1
vidd vdd vdd_bias 0

* enable through a kit buffer
ven en_in 0 pulse(0 {vdd} 0.2u 0.1n 0.1n 100u 200u)
xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* block with the core and buffer mirror diodes as loads
xdut en iref ibuf ilvl idly vdd_bias 0 bias
vmlvl ilvl llvl 0
xllvl llvl llvl 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclvl llvl 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vmdly idly ldly 0
xldly ldly ldly 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmref iref lref 0
xlref lref lref 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcref lref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vmbuf ibuf lbuf 0
xlbuf lbuf lbuf 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbuf lbuf 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* compliance copies with the iref node held at 0.45 and 0.8 V
xlow en iref_low ibuf_low ilvl_low idly_low vdd 0 bias
xllvl_low ilvl_low ilvl_low 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldly_low idly_low idly_low 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vlow iref_low 0 0.45
xlbl ibuf_low ibuf_low 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh en iref_high ibuf_high ilvl_high idly_high vdd 0 bias
xllvl_high ilvl_high ilvl_high 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldly_high idly_high idly_high 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vhigh iref_high 0 0.8
xlbh ibuf_high ibuf_high 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option method=gear
.tran 2n 7u
.save i(vmlvl) i(vmdly) i(vmref) i(vmbuf) i(vidd) i(vlow) i(vhigh) v(lref) v(lbuf)

* settled values before the ripple
.meas tran iref_avg avg i(vmref) from=3.5u to=4u
.meas tran ibuf_avg avg i(vmbuf) from=3.5u to=4u
.meas tran ilvl_avg avg i(vmlvl) from=3.5u to=4u
.meas tran idly_avg avg i(vmdly) from=3.5u to=4u
.meas tran idd_avg avg i(vidd) from=3.5u to=4u
.meas tran ilow_avg avg i(vlow) from=3.5u to=4u
.meas tran ihigh_avg avg i(vhigh) from=3.5u to=4u
.meas tran vref_avg avg v(lref) from=3.5u to=4u
.meas tran vbuf_avg avg v(lbuf) from=3.5u to=4u
.meas tran vdd_v avg v(vdd) from=3.5u to=4u

* two ripple periods after the first
.meas tran iref_pp pp i(vmref) from=5u to=7u
.meas tran ibuf_pp pp i(vmbuf) from=5u to=7u

.meas tran iref_ua param='iref_avg*1e6'
.meas tran ibuf_ua param='ibuf_avg*1e6'
.meas tran ilvl_ua param='ilvl_avg*1e6'
.meas tran idly_ua param='idly_avg*1e6'
.meas tran idd_ua param='idd_avg*1e6'
.meas tran vref_v param='vref_avg'
.meas tran vbuf_v param='vbuf_avg'
.meas tran iref_ripple_pct param='100*iref_pp/iref_avg'
.meas tran ibuf_ripple_pct param='100*ibuf_pp/ibuf_avg'
.meas tran iref_045_ua param='ilow_avg*1e6'
.meas tran iref_080_ua param='ihigh_avg*1e6'
.meas tran compliance_pct param='100*(ihigh_avg-ilow_avg)/iref_avg'

.end
