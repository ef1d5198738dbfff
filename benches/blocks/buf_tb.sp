buf block: core and buffer with kit-buffer drives, 20 uA and 10 uA references
.param vdd=1.8 band=0
.param t0=3n tab=150p tw=2n tba=100p
.param s0lev={band < 2 ? vdd : 0} s1lev={band < 1 ? vdd : 0}

vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* switch drives through kit buffers
va ain 0 pulse({vdd} 0 {t0} 100p 100p {tw+tab+tba} 100n)
vab abin 0 pulse(0 {vdd} {t0} 100p 100p {tw+tab+tba} 100n)
vb bin 0 pulse(0 {vdd} {t0+tab} 100p 100p {tw} 100n)
* the header (BB) closing 60 ps ahead of the tail and opening 30 ps ahead of it, as drv makes it
vbb bbin 0 pulse({vdd} 0 {t0+tab-60p} 100p 100p {tw+30p} 100n)
vs0 s0in 0 {s0lev}
vs1 s1in 0 {s1lev}
xba ain 0 0 vdd vdd a sky130_fd_sc_hd__buf_4
xbab abin 0 0 vdd vdd ab sky130_fd_sc_hd__buf_4
xbb bin 0 0 vdd vdd b sky130_fd_sc_hd__buf_16
xbbb bbin 0 0 vdd vdd bb sky130_fd_sc_hd__buf_16
xbs0 s0in 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_2
xbs1 s1in 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_2

* reference stands in for bias in this block bench
iref vdd iref 20u
ilvl vdd ilvl 5u

xcore lp ln a ab b bb s0 s1 iref ilvl vdd 0 core
.include cells/coil.spice
xcoil lp ln coil
cpad_lp lp 0 100f
cpad_ln ln 0 100f
ibuf vdd ibuf 10u
ven_in enin 0 pulse(0 {vdd} {t0-0.1n} 100p 100p {tw+tab+3n} 100n)
xben enin 0 0 vdd vdd buf_en sky130_fd_sc_hd__buf_2
vsense_buf vdd vdd_buf 0
xbuf lp ln buf_en ibuf outp outn vdd_buf 0 buf
rant outp outn 100
cpad_outp outp 0 100f
cpad_outn outn 0 100f

.option reltol=1e-4 trtol=1
.tran 1p {t0+10n} 0 1n
.control
run
set wr_singlescale
set wr_vecnames
wrdata buf_tb.txt v(lp) v(ln) v(outp) v(outn) v(xbuf.src_p) v(xbuf.sink_p) i(vsup) i(vsense_buf)

* peak-to-peak output and gain against the tank
let vout = v(outp) - v(outn)
let vtank = v(lp) - v(ln)
let vpp_mv = 1e3 * (vecmax(vout) - vecmin(vout))
let tank_mv = 1e3 * (vecmax(vtank) - vecmin(vtank))
let gain = vpp_mv / tank_mv
echo "vpp_mv = $&vpp_mv"
echo "tank_vpp_mv = $&tank_mv"
echo "gain = $&gain"
.endc
.end
