drv_tb: switch drives, burst latch, end from LVL, buffer enable stretch and band decode

.param vdd=1.8

* supplies
* the bias and the input buffers have their own rails, so the supply figures are drv alone
vsup vsup 0 pwl(0 0 0.1u {vdd})
rsup vsup vdd_drv 1
vio vio 0 pwl(0 0 0.1u {vdd})
vbias vbias 0 pwl(0 0 0.1u {vdd})

* stimulus
* 0.150 us EN rises, 2.150 us READY rises, the 2 us that ctrl gives the bias
* 2.200 us burst ended by LVL, 0.8 ns after B
* 2.210 us burst without LVL, ended by DATA
* 2.230 us DATA rises, READY rises 0.5 ns later: no burst
* 2.240 us burst without LVL, READY falls 0.5 ns into it
* 2.250 us 3 ns DATA, LVL 0.3 ns after B: one burst
* 2.260 us code 1, 2.270 us code 2, 2.285 us burst at code 2 ended by LVL
* 2.296 us EN falls, 2.300 us DATA pulse with EN low, 2.4 to 2.5 us sleep
vdata data_s 0 pwl(0 0
+ 2.200u 0 2.2001u {vdd} 2.202u {vdd} 2.2021u 0
+ 2.210u 0 2.2101u {vdd} 2.212u {vdd} 2.2121u 0
+ 2.230u 0 2.2301u {vdd} 2.232u {vdd} 2.2321u 0
+ 2.240u 0 2.2401u {vdd} 2.242u {vdd} 2.2421u 0
+ 2.250u 0 2.2501u {vdd} 2.253u {vdd} 2.2531u 0
+ 2.285u 0 2.2851u {vdd} 2.287u {vdd} 2.2871u 0
+ 2.300u 0 2.3001u {vdd} 2.302u {vdd} 2.3021u 0)
vready ready_s 0 pwl(0 0
+ 2.150u 0 2.1501u {vdd}
+ 2.225u {vdd} 2.2251u 0 2.2305u 0 2.2306u {vdd}
+ 2.2405u {vdd} 2.2406u 0 2.245u 0 2.2451u {vdd}
+ 2.260u {vdd} 2.2601u 0
+ 2.280u 0 2.2801u {vdd} 2.295u {vdd} 2.2951u 0)
ven en_s 0 pwl(0 0 0.150u 0 0.1501u {vdd} 2.296u {vdd} 2.2961u 0)
vband0 band0_s 0 pwl(0 0 2.260u 0 2.2601u {vdd} 2.270u {vdd} 2.2701u 0)
vband1 band1_s 0 pwl(0 0 2.2705u 0 2.2706u {vdd})
vlate late_s 0 pwl(0 0 2.195u 0 2.1951u {vdd} 2.205u {vdd} 2.2051u 0 2.280u 0 2.2801u {vdd})
vearly early_s 0 pwl(0 0 2.245u 0 2.2451u {vdd} 2.255u {vdd} 2.2551u 0)

xbdata data_s 0 0 vio vio data sky130_fd_sc_hd__buf_2
xbready ready_s 0 0 vio vio ready sky130_fd_sc_hd__buf_2
xben en_s 0 0 vio vio en sky130_fd_sc_hd__buf_2
xbband1 band1_s 0 0 vio vio band1 sky130_fd_sc_hd__buf_2
xbband0 band0_s 0 0 vio vio band0 sky130_fd_sc_hd__buf_2

* LVL as the level cell makes it: high a set time after B rises, low again once SW1 closes
xblate late_s 0 0 vio vio late sky130_fd_sc_hd__buf_2
xbearly early_s 0 0 vio vio early sky130_fd_sc_hd__buf_2
xlvld1 b 0 0 vio vio b_d1 sky130_fd_sc_hd__dlygate4sd3_1
xlvlsel b_d1 late b early 0 0 vio vio lvl_sel sky130_fd_sc_hd__a22o_1
xlvlab lvl_sel ab 0 0 vio vio lvl_s sky130_fd_sc_hd__and2_1
xblvl lvl_s 0 0 vio vio lvl sky130_fd_sc_hd__buf_2

* IDLY from the bias, the other outputs into their consumers' diodes
xbias en iref ibuf ilvl idly vbias 0 bias
xlref iref iref 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlbuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xllvl ilvl ilvl 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_idly idly 0 10f

xdut data ready en band1 band0 lvl idly a ab b bb buf_en s0 s1 vdd_drv 0 drv

* core loads
ca a 0 60f
cab ab 0 40f
cb b 0 400f
cbb bb 0 520f
cbuf buf_en 0 50f
cs0 s0 0 100f
cs1 s1 0 100f

.tran 0.1n 2.5u

.control
save v(vdd_drv) v(data) v(lvl) v(idly) v(a) v(ab) v(b) v(bb) v(buf_en) v(s0) v(s1) v(xdut.go) i(vsup)
run

* thresholds
meas tran vd find v(vdd_drv) at=1.04u > /dev/null
let v10 = 0.1*vd
let v20 = 0.2*vd
let v50 = 0.5*vd
let v80 = 0.8*vd
let v90 = 0.9*vd

* burst ended by LVL
meas tran l_d_r when v(data)=$&v50 rise=1 td=2.199u > /dev/null
meas tran l_d_f when v(data)=$&v50 fall=1 td=2.201u > /dev/null
meas tran l_a_f when v(a)=$&v50 fall=1 td=2.199u > /dev/null
meas tran l_b_r when v(b)=$&v50 rise=1 td=2.199u > /dev/null
meas tran l_lvl_r when v(lvl)=$&v50 rise=1 td=2.199u > /dev/null
meas tran l_go_f when v(xdut.go)=$&v50 fall=1 td=2.199u > /dev/null
meas tran l_b_f when v(b)=$&v50 fall=1 td=2.199u > /dev/null
meas tran l_bb_r when v(bb)=$&v50 rise=1 td=2.199u > /dev/null
meas tran l_a_r when v(a)=$&v50 rise=1 td=2.199u > /dev/null
meas tran l_ab_f when v(ab)=$&v50 fall=1 td=2.199u > /dev/null
meas tran l_en_f when v(buf_en)=$&v50 fall=1 td=2.199u > /dev/null
meas tran l_lvl_f when v(lvl)=$&v50 fall=1 td=2.199u > /dev/null
let t_lvl_b_ns = (l_lvl_r - l_b_r)*1e9
let t_lvl_end_ns = (l_b_f - l_lvl_r)*1e9
let t_b_a_lvl_ps = (l_a_r - l_b_f)*1e12
let header_lead_lvl_ps = (l_b_f - l_bb_r)*1e12
let skew_a_ab_lvl_ps = abs(l_ab_f - l_a_r)*1e12
let bufen_stretch_ns = (l_en_f - l_a_r)*1e9

* burst without LVL, ended by DATA
meas tran d_r when v(data)=$&v50 rise=1 td=2.209u > /dev/null
meas tran d_f when v(data)=$&v50 fall=1 td=2.211u > /dev/null
meas tran go_r when v(xdut.go)=$&v50 rise=1 td=2.209u > /dev/null
meas tran go_f when v(xdut.go)=$&v50 fall=1 td=2.211u > /dev/null
meas tran a_f when v(a)=$&v50 fall=1 td=2.209u > /dev/null
meas tran a_r when v(a)=$&v50 rise=1 td=2.211u > /dev/null
meas tran ab_r when v(ab)=$&v50 rise=1 td=2.209u > /dev/null
meas tran ab_f when v(ab)=$&v50 fall=1 td=2.211u > /dev/null
meas tran b_r when v(b)=$&v50 rise=1 td=2.209u > /dev/null
meas tran b_f when v(b)=$&v50 fall=1 td=2.211u > /dev/null
meas tran bb_f when v(bb)=$&v50 fall=1 td=2.209u > /dev/null
meas tran bb_r when v(bb)=$&v50 rise=1 td=2.211u > /dev/null
meas tran en_r when v(buf_en)=$&v50 rise=1 td=2.209u > /dev/null
meas tran en_f when v(buf_en)=$&v50 fall=1 td=2.211u > /dev/null
let t_data_go_ps = (go_r - d_r)*1e12
let t_go_a_ps = (a_f - go_r)*1e12
let t_a_b_ps = (b_r - a_f)*1e12
let t_b_a_ps = (a_r - b_f)*1e12
let t_data_end_ps = (a_r - d_f)*1e12
* LVL's end ahead of where DATA's would have been
let lvl_margin_ns = (l_d_f - l_a_r)*1e9 + t_data_end_ps*1e-3
let skew_a_ab_ps = max(abs(ab_r - a_f), abs(ab_f - a_r))*1e12
let skew_b_bb_ps = max(abs(bb_f - b_r), abs(bb_r - b_f))*1e12
* the header closes and opens a gate ahead of the tail, so header_lag_ps is negative
let header_lag_ps = (bb_f - b_r)*1e12
let header_lead_ps = (b_f - bb_r)*1e12
let t_bufen_lead_ps = (a_f - en_r)*1e12
let bufen_stretch_data_ns = (en_f - a_r)*1e9
let width_b_ns = (b_f - b_r)*1e9

* edges, 10 to 90 percent
meas tran a_f1 when v(a)=$&v90 fall=1 td=2.209u > /dev/null
meas tran a_f2 when v(a)=$&v10 fall=1 td=2.209u > /dev/null
meas tran a_r1 when v(a)=$&v10 rise=1 td=2.211u > /dev/null
meas tran a_r2 when v(a)=$&v90 rise=1 td=2.211u > /dev/null
meas tran ab_r1 when v(ab)=$&v10 rise=1 td=2.209u > /dev/null
meas tran ab_r2 when v(ab)=$&v90 rise=1 td=2.209u > /dev/null
meas tran ab_f1 when v(ab)=$&v90 fall=1 td=2.211u > /dev/null
meas tran ab_f2 when v(ab)=$&v10 fall=1 td=2.211u > /dev/null
meas tran b_r1 when v(b)=$&v10 rise=1 td=2.209u > /dev/null
meas tran b_r2 when v(b)=$&v90 rise=1 td=2.209u > /dev/null
meas tran b_f1 when v(b)=$&v90 fall=1 td=2.211u > /dev/null
meas tran b_f2 when v(b)=$&v10 fall=1 td=2.211u > /dev/null
meas tran bb_f1 when v(bb)=$&v90 fall=1 td=2.209u > /dev/null
meas tran bb_f2 when v(bb)=$&v10 fall=1 td=2.209u > /dev/null
meas tran bb_r1 when v(bb)=$&v10 rise=1 td=2.211u > /dev/null
meas tran bb_r2 when v(bb)=$&v90 rise=1 td=2.211u > /dev/null
let edge_a_ps = max(a_f2 - a_f1, a_r2 - a_r1)*1e12
let edge_ab_ps = max(ab_r2 - ab_r1, ab_f2 - ab_f1)*1e12
let edge_b_ps = max(b_r2 - b_r1, b_f2 - b_f1)*1e12
let edge_bb_ps = max(bb_f2 - bb_f1, bb_r2 - bb_r1)*1e12

* supply energy of one burst ended by LVL, with its stretch
meas tran q_burst integ i(vsup) from=2.198u to=2.208u > /dev/null
let e_burst_pj = -q_burst*vd*1e12

* DATA already high when READY rises, DATA's fall included
meas tran b_glitch max v(b) from=2.2295u to=2.236u > /dev/null
meas tran go_glitch max v(xdut.go) from=2.2295u to=2.236u > /dev/null
let go_glitch_v = max(b_glitch, go_glitch)
let errors = go_glitch_v gt 0.3

* READY falls 0.5 ns into the burst
meas tran b3_r when v(b)=$&v50 rise=1 td=2.239u > /dev/null
meas tran b3_f when v(b)=$&v50 fall=1 td=2.241u > /dev/null
let width_b_ready_ns = (b3_f - b3_r)*1e9

* 3 ns DATA with LVL early: A falls exactly once while DATA is high and 5 ns after
let a_low = v(a) lt v50
let a_fall = 0
let k = 1
let n = length(time)
while k < n
  if time[k] gt 2.2499u
    if time[k] lt 2.2581u
      if a_low[k] gt a_low[k - 1]
        let a_fall = a_fall + 1
      end
    end
  end
  let k = k + 1
end
let bursts_per_data = a_fall
meas tran e_lvl_r when v(lvl)=$&v50 rise=1 td=2.2499u > /dev/null
meas tran e_a_r when v(a)=$&v50 rise=1 td=2.2499u > /dev/null
meas tran e_lvl_f when v(lvl)=$&v50 fall=1 td=2.2499u > /dev/null
meas tran e_d_f when v(data)=$&v50 fall=1 td=2.2499u > /dev/null
let t_lvl_end_early_ns = (e_a_r - e_lvl_r)*1e9
* LVL falls again while DATA is still high, so the hold is what keeps SW1 closed
let errors = errors + (e_lvl_f gt e_d_f)

* sleep, EN and DATA low, the bias off and IDLY at 0 V
meas tran isleep avg i(vsup) from=2.4u to=2.5u > /dev/null
let idd_sleep_na = -isleep*1e9
meas tran idly_sleep max v(idly) from=2.4u to=2.5u > /dev/null
let idly_sleep_mv = idly_sleep*1e3

* idle between bursts, EN high
meas tran iidle avg i(vsup) from=2.170u to=2.195u > /dev/null
let idd_idle_na = -iidle*1e9

* order and overlap
* the header closes after SW1 opens and before the tail, and opens before the tail
let errors = errors + (bb_f lt a_f) + (header_lag_ps gt 0) + (header_lead_ps lt 0)
let errors = errors + (abs(width_b_ready_ns - width_b_ns) gt 0.05)
let errors = errors + (t_bufen_lead_ps lt 0)
let both_on = (v(a) gt v50) * (v(b) gt v50)
let errors = errors + vecmax(both_on)

* order at the end from LVL: B off, header open and SW1 closed in the order that DATA makes
let errors = errors + (header_lead_lvl_ps lt 0) + (t_b_a_lvl_ps lt 0)
let errors = errors + (abs(t_b_a_lvl_ps - t_b_a_ps) gt 5) + (abs(header_lead_lvl_ps - header_lead_ps) gt 5)

* no pulse while the supply ramps and the bias starts
meas tran pu_b max v(b) from=0 to=2.15u > /dev/null
let errors = errors + (pu_b gt v20)
meas tran pu_en max v(buf_en) from=0 to=2.15u > /dev/null
let errors = errors + (pu_en gt v20)

* powered up, idle at code 0
meas tran c1 find v(a) at=2.19u > /dev/null
let errors = errors + (c1 lt v80)
meas tran c2 find v(ab) at=2.19u > /dev/null
let errors = errors + (c2 gt v20)
meas tran c3 find v(b) at=2.19u > /dev/null
let errors = errors + (c3 gt v20)
meas tran c4 find v(bb) at=2.19u > /dev/null
let errors = errors + (c4 lt v80)
meas tran c5 find v(buf_en) at=2.19u > /dev/null
let errors = errors + (c5 gt v20)
meas tran c6 find v(s0) at=2.19u > /dev/null
let errors = errors + (c6 lt v80)
meas tran c7 find v(s1) at=2.19u > /dev/null
let errors = errors + (c7 lt v80)

* burst ended by LVL: SW1 closed and SW2 open 0.1 ns before DATA's end would reach them
let t_lvl_chk = l_d_f + t_data_end_ps*1e-12 - 1e-10
meas tran c35 find v(a) at=$&t_lvl_chk > /dev/null
let errors = errors + (c35 lt v80)
meas tran c36 find v(b) at=$&t_lvl_chk > /dev/null
let errors = errors + (c36 gt v20)

* burst without LVL
meas tran c8 find v(a) at=2.2115u > /dev/null
let errors = errors + (c8 gt v20)
meas tran c9 find v(ab) at=2.2115u > /dev/null
let errors = errors + (c9 lt v80)
meas tran c10 find v(b) at=2.2115u > /dev/null
let errors = errors + (c10 lt v80)
meas tran c11 find v(bb) at=2.2115u > /dev/null
let errors = errors + (c11 gt v20)
meas tran c12 find v(buf_en) at=2.2115u > /dev/null
let errors = errors + (c12 lt v80)

* after it, BUF_EN held, then released
meas tran c13 find v(a) at=2.2135u > /dev/null
let errors = errors + (c13 lt v80)
meas tran c14 find v(b) at=2.2135u > /dev/null
let errors = errors + (c14 gt v20)
meas tran c15 find v(buf_en) at=2.2135u > /dev/null
let errors = errors + (c15 lt v80)
meas tran c16 find v(buf_en) at=2.220u > /dev/null
let errors = errors + (c16 gt v20)

* DATA already high, no burst
meas tran c17 find v(a) at=2.2315u > /dev/null
let errors = errors + (c17 lt v80)
meas tran c18 find v(b) at=2.2315u > /dev/null
let errors = errors + (c18 gt v20)
meas tran c19 find v(buf_en) at=2.2315u > /dev/null
let errors = errors + (c19 gt v20)

* READY low, burst held
meas tran c20 find v(a) at=2.2415u > /dev/null
let errors = errors + (c20 gt v20)
meas tran c21 find v(b) at=2.2415u > /dev/null
let errors = errors + (c21 lt v80)

* codes 1 and 2
meas tran c22 find v(s0) at=2.265u > /dev/null
let errors = errors + (c22 lt v80)
meas tran c23 find v(s1) at=2.265u > /dev/null
let errors = errors + (c23 gt v20)
meas tran c24 find v(s0) at=2.275u > /dev/null
let errors = errors + (c24 gt v20)
meas tran c25 find v(s1) at=2.275u > /dev/null
let errors = errors + (c25 gt v20)

* burst at code 2, ended by LVL ahead of DATA's end
meas tran c26 find v(b) at=2.2864u > /dev/null
let errors = errors + (c26 lt v80)
meas tran c27 find v(a) at=2.2864u > /dev/null
let errors = errors + (c27 gt v20)
meas tran c2_d_f when v(data)=$&v50 fall=1 td=2.2855u > /dev/null
let t_lvl_chk2 = c2_d_f + t_data_end_ps*1e-12 - 1e-10
meas tran c37 find v(a) at=$&t_lvl_chk2 > /dev/null
let errors = errors + (c37 lt v80)

* EN low, DATA ignored
meas tran c28 find v(b) at=2.301u > /dev/null
let errors = errors + (c28 gt v20)
meas tran c29 find v(buf_en) at=2.301u > /dev/null
let errors = errors + (c29 gt v20)

* EN low, idle
meas tran c30 find v(a) at=2.45u > /dev/null
let errors = errors + (c30 lt v80)
meas tran c31 find v(ab) at=2.45u > /dev/null
let errors = errors + (c31 gt v20)
meas tran c32 find v(b) at=2.45u > /dev/null
let errors = errors + (c32 gt v20)
meas tran c33 find v(bb) at=2.45u > /dev/null
let errors = errors + (c33 lt v80)
meas tran c34 find v(buf_en) at=2.45u > /dev/null
let errors = errors + (c34 gt v20)

echo "t_lvl_end_ns = $&t_lvl_end_ns"
echo "t_lvl_end_early_ns = $&t_lvl_end_early_ns"
echo "t_lvl_b_ns = $&t_lvl_b_ns"
echo "lvl_margin_ns = $&lvl_margin_ns"
echo "t_b_a_lvl_ps = $&t_b_a_lvl_ps"
echo "header_lead_lvl_ps = $&header_lead_lvl_ps"
echo "skew_a_ab_lvl_ps = $&skew_a_ab_lvl_ps"
echo "bufen_stretch_ns = $&bufen_stretch_ns"
echo "bursts_per_data = $&bursts_per_data"
echo "t_data_go_ps = $&t_data_go_ps"
echo "t_go_a_ps = $&t_go_a_ps"
echo "t_a_b_ps = $&t_a_b_ps"
echo "t_b_a_ps = $&t_b_a_ps"
echo "t_data_end_ps = $&t_data_end_ps"
echo "skew_a_ab_ps = $&skew_a_ab_ps"
echo "skew_b_bb_ps = $&skew_b_bb_ps"
echo "header_lag_ps = $&header_lag_ps"
echo "header_lead_ps = $&header_lead_ps"
echo "t_bufen_lead_ps = $&t_bufen_lead_ps"
echo "bufen_stretch_data_ns = $&bufen_stretch_data_ns"
echo "width_b_ns = $&width_b_ns"
echo "width_b_ready_ns = $&width_b_ready_ns"
echo "edge_a_ps = $&edge_a_ps"
echo "edge_ab_ps = $&edge_ab_ps"
echo "edge_b_ps = $&edge_b_ps"
echo "edge_bb_ps = $&edge_bb_ps"
echo "e_burst_pj = $&e_burst_pj"
echo "go_glitch_v = $&go_glitch_v"
echo "idd_idle_na = $&idd_idle_na"
echo "idd_sleep_na = $&idd_sleep_na"
echo "idly_sleep_mv = $&idly_sleep_mv"
echo "errors = $&errors"
.endc

.end
