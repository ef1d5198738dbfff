core tank: oscillation frequency in one burst at code 1
.param vdd=1.8 band=1
.param t0=3n tab=150p tw=2n tba=100p
.param s0lev={band < 2 ? vdd : 0} s1lev={band < 1 ? vdd : 0}

vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* switch drives and band lines through kit buffers
va ain 0 pulse({vdd} 0 {t0} 100p 100p {tw+tab+tba} 100n)
vab abin 0 pulse(0 {vdd} {t0} 100p 100p {tw+tab+tba} 100n)
vb bin 0 pulse(0 {vdd} {t0+tab} 100p 100p {tw} 100n)
vbb bbin 0 pulse({vdd} 0 {t0+tab} 100p 100p {tw} 100n)
vs0 s0in 0 {s0lev}
vs1 s1in 0 {s1lev}
xba ain 0 0 vdd vdd a sky130_fd_sc_hd__buf_16
xbab abin 0 0 vdd vdd ab sky130_fd_sc_hd__buf_16
xbb bin 0 0 vdd vdd b sky130_fd_sc_hd__buf_16
xbbb bbin 0 0 vdd vdd bb sky130_fd_sc_hd__buf_16
xbs0 s0in 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_2
xbs1 s1in 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_2

* reference in place of the bias block
iref vdd iref 20u
ilvl vdd ilvl 4u

xcore lp ln a ab b bb s0 s1 iref ilvl lvl vdd 0 core
.include cells/coil.spice
xcoil lp ln coil
cpad_lp lp 0 100f
cpad_ln ln 0 100f
* an estimate of the buffer's input load; the sign-off pulse bench carries the buffer itself
cbuf_lp lp 0 30f
cbuf_ln ln 0 30f

.option reltol=1e-4
.tran 1p {t0+tab+tw+200p} 0 1p
.save v(lp) v(ln) v(tank_d)

* three periods of the differential swing in the burst, once it has grown
* The count starts 1 ns after B's edge, because on the extracted core at ss_cold B takes about
* 0.5 ns to reach its swing and the crossings before that are the kick's, not the carrier's.
.meas tran tstart when v(lp)=v(ln) rise=1 td={t0+tab+1n}
.meas tran tstop when v(lp)=v(ln) rise=4 td={t0+tab+1n}
* the three periods count only once the swing passes 50 mV peak to peak, so crossings of a tank
* that has not started give 0, not a frequency
btank_d tank_d 0 v=v(lp)-v(ln)
.meas tran swing_pp pp v(tank_d) from={t0+tab+1n} to={t0+tab+tw}
.meas tran fc_ghz param='swing_pp > 0.05 ? 3/(tstop-tstart)/1e9 : 0'
.end
