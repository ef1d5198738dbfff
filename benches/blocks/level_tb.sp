level block: trip on a growing envelope, common-mode step alone, reset, static trip point, idle current
.param vdd=1.8 band=0 sigma=0
.param t_en=10n t0=1.5u t1={t0+20n} t2={t1+20n} t_off={t2+40n}
.param tab=150p tw=2n tw2=12n tba=60p edge=100p t_buf=40p
.param tb0={t0+tab+edge/2+t_buf} tb1={t1+tab+edge/2+t_buf} tb2={t2+tab+edge/2+t_buf}
.param te0={tb0+tw} te1={tb1+tw} te2={tb2+tw2}
.param freq={band == 0 ? 3.8e9 : band == 1 ? 4.2e9 : 4.6e9}
.param s0lev={band < 2 ? vdd : 0} s1lev={band < 1 ? vdd : 0}
.param kick=0.035 cap=0.42 cm_step=0.15 t_cm=30p t_decay=0.3n ramp0=0.16 slope=1e7

.include cells/bias.spice
.include cells/level.spice

vsup vsrc 0 {vdd}
rsup vsrc vdd 1
vcell vdd vdd_level 0

* bias, enabled early so it has settled by t0, and off again for the power-down reading
ven en_in 0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd} {t_off} {vdd} {t_off+edge} 0)
xben en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias en iref ibuf ilvl idly vdd 0 bias

* bias loads as in the core and drv
xlvl ilvl ilvl 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclvl ilvl 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xref iref iref 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
xcref iref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xbuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdly idly idly 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch drives, A falls tab ahead of B and rises tba after it
va ain 0 pwl(0 {vdd} {t0} {vdd} {t0+edge} 0 {t0+tab+tw+tba} 0 {t0+tab+tw+tba+edge} {vdd}
+ {t1} {vdd} {t1+edge} 0 {t1+tab+tw+tba} 0 {t1+tab+tw+tba+edge} {vdd}
+ {t2} {vdd} {t2+edge} 0 {t2+tab+tw2+tba} 0 {t2+tab+tw2+tba+edge} {vdd})
vab abin 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {t0+tab+tw+tba} {vdd} {t0+tab+tw+tba+edge} 0
+ {t1} 0 {t1+edge} {vdd} {t1+tab+tw+tba} {vdd} {t1+tab+tw+tba+edge} 0
+ {t2} 0 {t2+edge} {vdd} {t2+tab+tw2+tba} {vdd} {t2+tab+tw2+tba+edge} 0)
vb bin 0 pwl(0 0 {t0+tab} 0 {t0+tab+edge} {vdd} {t0+tab+tw} {vdd} {t0+tab+tw+edge} 0
+ {t1+tab} 0 {t1+tab+edge} {vdd} {t1+tab+tw} {vdd} {t1+tab+tw+edge} 0
+ {t2+tab} 0 {t2+tab+edge} {vdd} {t2+tab+tw2} {vdd} {t2+tab+tw2+edge} 0)
vs0 s0in 0 {s0lev}
vs1 s1in 0 {s1lev}
xba ain 0 0 vdd vdd a sky130_fd_sc_hd__buf_16
xbab abin 0 0 vdd vdd ab sky130_fd_sc_hd__buf_16
xbb bin 0 0 vdd vdd b sky130_fd_sc_hd__buf_16
xbs0 s0in 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_2
xbs1 s1in 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_2

* synthetic tank
* The common mode idles at cmr and steps up by cm_step at tail-on, as the pair's header closes.
* Burst 1 grows from the kick at the corner's growth rate (2.4, 3.3 and 4.3 /ns at 0, 27 and 85 C),
* burst 2 has no differential part, and burst 3 climbs slowly through the trip point, so the
* detector's and comparator's delays drop out of its reading. Each decays after B falls.
bsig sig 0 v={sigma > 0 ? sigma : temper < 13 ? 2.4e9 : temper > 56 ? 4.3e9 : 3.3e9}
bgrow1 grow1 0 v={time < tb0 ? 0 : kick*exp(v(sig)*min(time-tb0, 3n))}
bgrow3 grow3 0 v={time < tb2 ? 0 : kick*exp(v(sig)*min(time-tb2, 3n))}
benv env 0 v={min(v(grow1), cap)*(time < te0 ? 1 : exp(-min(time-te0, 20n)/t_decay))
+ + min(v(grow3), ramp0 + slope*max(time-tb2, 0))*(time < te2 ? 1 : exp(-min(time-te2, 20n)/t_decay))}
bcm cm 0 v={v(xlevel.cmr) + cm_step*(
+ min(max((time-tb0)/t_cm, 0), 1)*(time < te0+tba ? 1 : exp(-min(time-te0-tba, 20n)/t_decay))
+ + min(max((time-tb1)/t_cm, 0), 1)*(time < te1+tba ? 1 : exp(-min(time-te1-tba, 20n)/t_decay))
+ + min(max((time-tb2)/t_cm, 0), 1)*(time < te2+tba ? 1 : exp(-min(time-te2-tba, 20n)/t_decay)))}
bdiff diff 0 v={v(env)*cos(2*pi*freq*(time < tb2-5n ? time-tb0 : time-tb2))}
bp sp 0 v={v(cm) + v(diff)/2}
bn sn 0 v={v(cm) - v(diff)/2}
rp sp lp 20
rn sn ln 20
cp lp 0 100f
cn ln 0 100f

xlevel lp ln a ab b s0 s1 ilvl iref lvl vdd_level 0 level
clvl lvl 0 150f

* wire loads
cw_cmr_a xlevel.cmr_a 0 5f
cw_cmr_b xlevel.cmr_b 0 5f
cw_b_n xlevel.b_n 0 5f
cw_b_dly xlevel.b_dly 0 5f
cw_thr_n xlevel.thr_n 0 5f
cw_vth_dc xlevel.vth_dc 0 5f
cw_vref xlevel.vref 0 5f
cw_vb1 xlevel.vb1 0 5f
cw_vb2 xlevel.vb2 0 5f
cw_vb3 xlevel.vb3 0 5f
cw_vb4 xlevel.vb4 0 5f
cw_d_t xlevel.d_t 0 5f
cw_d_r xlevel.d_r 0 5f
cw_src xlevel.src 0 5f
cw_src_x xlevel.src_x 0 5f
cw_c_m xlevel.c_m 0 5f
cw_c_tail xlevel.c_tail 0 5f
cw_c_x xlevel.c_x 0 5f
cw_cmp xlevel.cmp 0 5f
cw_trip_n xlevel.trip_n 0 5f
cw_b_blank xlevel.b_blank 0 5f
cw_q xlevel.q 0 5f
cw_q_x xlevel.q_x 0 5f
cw_qbar xlevel.qbar 0 5f
cw_r_x xlevel.r_x 0 5f
cw_lvl_b xlevel.lvl_b 0 5f
cw_lvl_p xlevel.lvl_p 0 5f

.option reltol=1e-4 trtol=1
.save v(vdd) v(a) v(b) v(lvl) i(vcell) v(env) v(lp) v(ln) @m.xlevel.xmcr.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xlevel.xtpd.msky130_fd_pr__pfet_01v8_lvt[id] @m.xlevel.xtps.msky130_fd_pr__pfet_01v8_lvt[id]
+ v(xlevel.vref) v(xlevel.d_t) v(xlevel.d_r) v(xlevel.src) v(xlevel.cmp) v(xlevel.trip_n) v(xlevel.q) v(xlevel.b_n) v(xlevel.b_dly) v(ilvl) v(iref)
.csparam t0={t0}
.csparam t1={t1}
.csparam t2={t2}
.csparam t_off={t_off}
.csparam te0={te0}
.csparam tab={tab}
.csparam tw={tw}
.csparam tba={tba}
.tran 1p {t_off+60n} {t0-200n} 1n

.control
run

let lvl_delay_ps = 9999
let burst_ratio = 99
let trip_ratio = 99
let cm_trips = 99
let lvl_reset_ps = 9999
let idd_idle_ua = 9999
let idd_off_ua = 9999
let e_burst_pj = 9999

meas tran vd find v(vdd) at=$&t0
let v10 = 0.1*vd
let v50 = 0.5*vd
let v90 = 0.9*vd

* growing burst, LVL against the envelope's crossing of 0.21 V
let t_210 = 0
let t_lvl = 0
meas tran t_210 when v(env)=0.21 rise=1 td=$&t0
meas tran t_lvl when v(lvl)=$&v50 rise=1 td=$&t0
let lvl_delay_ps = (t_lvl - t_210)*1e12
let env_lvl = 0
meas tran env_lvl find v(env) at=$&t_lvl
let burst_ratio = env_lvl/0.21

* held until A rises, then reset
let t_ar = 0
let t_lf = 0
meas tran t_ar when v(a)=$&v50 rise=1 td=$&te0
let t_set = t_lvl + 50p
meas tran lvl_held min v(lvl) from=$&t_set to=$&t_ar
meas tran t_lf when v(lvl)=$&v50 fall=1 td=$&t_ar
let lvl_reset_ps = (t_lf - t_ar)*1e12

* common-mode step alone
let t_end1 = t1 + tab + tw + tba + 1n
meas tran lvl_cm max v(lvl) from=$&t1 to=$&t_end1
let cm_trips = lvl_cm gt v50

* slow climb, the static trip point
let t_lvl3 = 0
meas tran t_lvl3 when v(lvl)=$&v50 rise=1 td=$&t2
let env3 = 0
meas tran env3 find v(env) at=$&t_lvl3
let trip_ratio = env3/0.21

* burst energy, A's fall to 1 ns after its rise
let t_done = t_ar + 1n
meas tran q_burst integ i(vcell) from=$&t0 to=$&t_done
let e_burst_pj = q_burst*vd*1e12

* idle with the bias on, less the common-mode replica and the trip level, which run while EN is high
let t_idle = t0 - 100n
let t_hold = t0 - 10n
meas tran i_hold avg i(vcell) from=$&t_idle to=$&t_hold
meas tran i_rep avg @m.xlevel.xmcr.msky130_fd_pr__pfet_01v8_lvt[id] from=$&t_idle to=$&t_hold
meas tran i_thd avg @m.xlevel.xtpd.msky130_fd_pr__pfet_01v8_lvt[id] from=$&t_idle to=$&t_hold
meas tran i_ths avg @m.xlevel.xtps.msky130_fd_pr__pfet_01v8_lvt[id] from=$&t_idle to=$&t_hold
let idd_idle_ua = (i_hold - abs(i_rep) - abs(i_thd) - abs(i_ths))*1e6

* power-down, bias off
let t_quiet = t_off + 30n
let t_end = t_off + 60n
meas tran i_off avg i(vcell) from=$&t_quiet to=$&t_end
let idd_off_ua = i_off*1e6

echo "trip_ratio = $&trip_ratio"
echo "lvl_delay_ps = $&lvl_delay_ps"
echo "burst_ratio = $&burst_ratio"
echo "cm_trips = $&cm_trips"
echo "lvl_reset_ps = $&lvl_reset_ps"
echo "idd_idle_ua = $&idd_idle_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "e_burst_pj = $&e_burst_pj"
set wr_singlescale
set wr_vecnames
wrdata level_tb.txt v(lvl) v(lp) v(ln) v(env) v(b) v(a) i(vcell) v(xlevel.vref) v(xlevel.d_t) v(xlevel.d_r) v(xlevel.src) v(xlevel.cmp) v(xlevel.trip_n) v(xlevel.q) v(xlevel.b_n) v(xlevel.b_dly) v(ilvl) v(iref)
.endc
.end
