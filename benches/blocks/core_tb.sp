core block: two bursts with the bias block at the ripple trough, the second with SW1 held open through the decay
.param vdd=1.8 band=0
.param t_en=10n t0=1.5u t1={t0+40n} tw=2n tab=120p tba=60p t_open=10n edge=100p
.param s0lev={band < 2 ? vdd : 0} s1lev={band < 1 ? vdd : 0}

.include cells/coil.spice

* the corner's supply less 50 mV, the ripple's trough
vsup vsrc 0 {vdd-0.05}
rsup vsrc vdd 1

* bias, enabled early so it has settled by t0
ven en_in 0 pulse(0 {vdd} {t_en} {edge} {edge} 1 2)
xben en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias en iref ibuf ilvl idly vdd 0 bias
xidly idly idly 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch drives through kit buffers, with the header (BB) closing 60 ps ahead of the tail (B) and
* opening 30 ps ahead of it, as drv makes it at tt (drv_tb header_lag_ps -56, header_lead_ps 32)
* burst 1: SW1 closes tba after the tail opens; burst 2: SW1 stays open for t_open
va ain 0 pwl(0 {vdd} {t0} {vdd} {t0+edge} 0 {t0+tab+tw+tba} 0 {t0+tab+tw+tba+edge} {vdd}
+ {t1} {vdd} {t1+edge} 0 {t1+tab+tw+t_open} 0 {t1+tab+tw+t_open+edge} {vdd})
vab abin 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {t0+tab+tw+tba} {vdd} {t0+tab+tw+tba+edge} 0
+ {t1} 0 {t1+edge} {vdd} {t1+tab+tw+t_open} {vdd} {t1+tab+tw+t_open+edge} 0)
vb bin 0 pwl(0 0 {t0+tab} 0 {t0+tab+edge} {vdd} {t0+tab+tw} {vdd} {t0+tab+tw+edge} 0
+ {t1+tab} 0 {t1+tab+edge} {vdd} {t1+tab+tw} {vdd} {t1+tab+tw+edge} 0)
vbb bbin 0 pwl(0 {vdd} {t0+tab-60p} {vdd} {t0+tab-60p+edge} 0 {t0+tab+tw-30p} 0 {t0+tab+tw-30p+edge} {vdd}
+ {t1+tab-60p} {vdd} {t1+tab-60p+edge} 0 {t1+tab+tw-30p} 0 {t1+tab+tw-30p+edge} {vdd})
vbe bein 0 pwl(0 0 {t0-edge} 0 {t0} {vdd} {t0+tab+tw+3n} {vdd} {t0+tab+tw+3n+edge} 0
+ {t1-edge} 0 {t1} {vdd} {t1+tab+tw+3n} {vdd} {t1+tab+tw+3n+edge} 0)
vs0 s0in 0 {s0lev}
vs1 s1in 0 {s1lev}
xba ain 0 0 vdd vdd a sky130_fd_sc_hd__buf_16
xbab abin 0 0 vdd vdd ab sky130_fd_sc_hd__buf_16
xbb bin 0 0 vdd vdd b sky130_fd_sc_hd__buf_16
xbbb bbin 0 0 vdd vdd bb sky130_fd_sc_hd__buf_16
xbbe bein 0 0 vdd vdd buf_en sky130_fd_sc_hd__buf_2
xbs0 s0in 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_2
xbs1 s1in 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_2

xcore lp ln a ab b bb s0 s1 iref ilvl lvl vdd 0 core

* vdsat of one finger of each tail mirror at its own gate and drain voltages, for the margins
erep_grow drep_grow 0 xcore.xtail.mgrow 0 1
xrep_grow drep_grow iref 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
erep_top drep_top 0 xcore.xtail.mtop 0 1
xrep_top drep_top ilvl 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29

* coil, pads, and the buffer with its antenna as the core's load
xcoil lp ln coil
cpad_lp lp 0 100f
cpad_ln ln 0 100f
xbuf lp ln buf_en ibuf outp outn vdd 0 buf
rant outp outn 100
cpad_outp outp 0 100f
cpad_outn outn 0 100f

.option reltol=1e-4 trtol=1
.save v(lp) v(ln) v(b) v(xcore.xtail.mgrow) v(xcore.xtail.mtop) v(xcore.xtail.bgrow) v(xcore.xtail.btop) @m.xrep_grow.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrep_top.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.tran 1p {t1+30n} {t0-2n} 1n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata core_tb.txt v(lp) v(ln) v(b) v(xcore.xtail.mgrow) v(xcore.xtail.mtop) v(xcore.xtail.bgrow) v(xcore.xtail.btop) @m.xrep_grow.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrep_top.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.endc
.end
