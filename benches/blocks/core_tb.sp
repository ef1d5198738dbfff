core block: one burst with kit-buffer drives and a 20 uA reference
.param vdd=1.8 band=0
.param t0=3n tab=150p tw=2n tba=100p
.param s0lev={band < 2 ? vdd : 0} s1lev={band < 1 ? vdd : 0}

vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* switch drives through kit buffers
va ain 0 pulse({vdd} 0 {t0} 100p 100p {tw+tab+tba} 100n)
vab abin 0 pulse(0 {vdd} {t0} 100p 100p {tw+tab+tba} 100n)
vb bin 0 pulse(0 {vdd} {t0+tab} 100p 100p {tw} 100n)
vbb bbin 0 pulse({vdd} 0 {t0+tab} 100p 100p {tw} 100n)
vs0 s0in 0 {s0lev}
vs1 s1in 0 {s1lev}
xba ain 0 0 vdd vdd a sky130_fd_sc_hd__buf_4
xbab abin 0 0 vdd vdd ab sky130_fd_sc_hd__buf_4
xbb bin 0 0 vdd vdd b sky130_fd_sc_hd__buf_4
xbbb bbin 0 0 vdd vdd bb sky130_fd_sc_hd__buf_4
xbs0 s0in 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_2
xbs1 s1in 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_2

* reference stands in for bias in this block bench
iref vdd iref 20u

xcore lp ln a ab b bb s0 s1 iref vdd 0 core
.include cells/coil.spice
xcoil lp ln coil
cpad_lp lp 0 100f
cpad_ln ln 0 100f
cbuf_lp lp 0 30f
cbuf_ln ln 0 30f

.option reltol=1e-4 trtol=1
.tran 1p {t0+8n} 0 1n
.control
run
set wr_singlescale
set wr_vecnames
wrdata core_tb.txt v(lp) v(ln) v(xcore.tail_node) v(xcore.xtail.mtail) i(vsup)
.endc
.end
