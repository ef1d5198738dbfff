drv_tb: switch drives, burst latch, buffer enable stretch and band decode

.param vdd=1.8

* supplies
* the input buffers have their own rail, so idd_sleep_na is drv alone
vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup vdd_drv 1
vio vio 0 pwl(0 0 1u {vdd})

* stimulus
* 1.050 us EN rises, 1.100 us READY rises
* 1.110 us normal burst
* 1.130 us DATA rises, READY rises 0.5 ns later: no burst
* 1.140 us burst, READY falls 0.5 ns into it
* 1.150 us code 1, 1.160 us code 2, 1.175 us burst at code 2
* 1.186 us EN falls, 1.190 us DATA pulse with EN low, 1.2 to 1.3 us sleep
vdata data_s 0 pwl(0 0
+ 1.110u 0 1.1101u {vdd} 1.112u {vdd} 1.1121u 0
+ 1.130u 0 1.1301u {vdd} 1.132u {vdd} 1.1321u 0
+ 1.140u 0 1.1401u {vdd} 1.142u {vdd} 1.1421u 0
+ 1.175u 0 1.1751u {vdd} 1.177u {vdd} 1.1771u 0
+ 1.190u 0 1.1901u {vdd} 1.192u {vdd} 1.1921u 0)
vready ready_s 0 pwl(0 0
+ 1.100u 0 1.1001u {vdd}
+ 1.125u {vdd} 1.1251u 0 1.1305u 0 1.1306u {vdd}
+ 1.1405u {vdd} 1.1406u 0
+ 1.170u 0 1.1701u {vdd} 1.185u {vdd} 1.1851u 0)
ven en_s 0 pwl(0 0 1.050u 0 1.0501u {vdd} 1.186u {vdd} 1.1861u 0)
vband0 band0_s 0 pwl(0 0 1.150u 0 1.1501u {vdd} 1.160u {vdd} 1.1601u 0)
vband1 band1_s 0 pwl(0 0 1.1605u 0 1.1606u {vdd})

xbdata data_s 0 0 vio vio data sky130_fd_sc_hd__buf_2
xbready ready_s 0 0 vio vio ready sky130_fd_sc_hd__buf_2
xben en_s 0 0 vio vio en sky130_fd_sc_hd__buf_2
xbband1 band1_s 0 0 vio vio band1 sky130_fd_sc_hd__buf_2
xbband0 band0_s 0 0 vio vio band0 sky130_fd_sc_hd__buf_2

xdut data ready en band1 band0 a ab b bb buf_en s0 s1 vdd_drv 0 drv

* core loads
ca a 0 60f
cab ab 0 40f
cb b 0 400f
cbb bb 0 520f
cbuf buf_en 0 50f
cs0 s0 0 100f
cs1 s1 0 100f

.tran 0.1n 1.3u

.control
save v(vdd_drv) v(data) v(a) v(ab) v(b) v(bb) v(buf_en) v(s0) v(s1) v(xdut.go) i(vsup)
run

* thresholds
meas tran vd find v(vdd_drv) at=1.04u > /dev/null
let v10 = 0.1*vd
let v20 = 0.2*vd
let v50 = 0.5*vd
let v80 = 0.8*vd
let v90 = 0.9*vd

* normal burst
meas tran d_r when v(data)=$&v50 rise=1 td=1.109u > /dev/null
meas tran go_r when v(xdut.go)=$&v50 rise=1 td=1.109u > /dev/null
meas tran go_f when v(xdut.go)=$&v50 fall=1 td=1.111u > /dev/null
meas tran a_f when v(a)=$&v50 fall=1 td=1.109u > /dev/null
meas tran a_r when v(a)=$&v50 rise=1 td=1.111u > /dev/null
meas tran ab_r when v(ab)=$&v50 rise=1 td=1.109u > /dev/null
meas tran ab_f when v(ab)=$&v50 fall=1 td=1.111u > /dev/null
meas tran b_r when v(b)=$&v50 rise=1 td=1.109u > /dev/null
meas tran b_f when v(b)=$&v50 fall=1 td=1.111u > /dev/null
meas tran bb_f when v(bb)=$&v50 fall=1 td=1.109u > /dev/null
meas tran bb_r when v(bb)=$&v50 rise=1 td=1.111u > /dev/null
meas tran en_r when v(buf_en)=$&v50 rise=1 td=1.109u > /dev/null
meas tran en_f when v(buf_en)=$&v50 fall=1 td=1.111u > /dev/null
let t_data_go_ps = (go_r - d_r)*1e12
let t_go_a_ps = (a_f - go_r)*1e12
let t_a_b_ps = (b_r - a_f)*1e12
let t_b_a_ps = (a_r - b_f)*1e12
let skew_a_ab_ps = max(abs(ab_r - a_f), abs(ab_f - a_r))*1e12
let skew_b_bb_ps = max(abs(bb_f - b_r), abs(bb_r - b_f))*1e12
* the header closes and opens a gate ahead of the tail, so header_lag_ps is negative
let header_lag_ps = (bb_f - b_r)*1e12
let header_lead_ps = (b_f - bb_r)*1e12
let t_bufen_lead_ps = (a_f - en_r)*1e12
let bufen_stretch_ns = (en_f - go_f)*1e9
let width_b_ns = (b_f - b_r)*1e9

* edges, 10 to 90 percent
meas tran a_f1 when v(a)=$&v90 fall=1 td=1.109u > /dev/null
meas tran a_f2 when v(a)=$&v10 fall=1 td=1.109u > /dev/null
meas tran a_r1 when v(a)=$&v10 rise=1 td=1.111u > /dev/null
meas tran a_r2 when v(a)=$&v90 rise=1 td=1.111u > /dev/null
meas tran ab_r1 when v(ab)=$&v10 rise=1 td=1.109u > /dev/null
meas tran ab_r2 when v(ab)=$&v90 rise=1 td=1.109u > /dev/null
meas tran ab_f1 when v(ab)=$&v90 fall=1 td=1.111u > /dev/null
meas tran ab_f2 when v(ab)=$&v10 fall=1 td=1.111u > /dev/null
meas tran b_r1 when v(b)=$&v10 rise=1 td=1.109u > /dev/null
meas tran b_r2 when v(b)=$&v90 rise=1 td=1.109u > /dev/null
meas tran b_f1 when v(b)=$&v90 fall=1 td=1.111u > /dev/null
meas tran b_f2 when v(b)=$&v10 fall=1 td=1.111u > /dev/null
meas tran bb_f1 when v(bb)=$&v90 fall=1 td=1.109u > /dev/null
meas tran bb_f2 when v(bb)=$&v10 fall=1 td=1.109u > /dev/null
meas tran bb_r1 when v(bb)=$&v10 rise=1 td=1.111u > /dev/null
meas tran bb_r2 when v(bb)=$&v90 rise=1 td=1.111u > /dev/null
let edge_a_ps = max(a_f2 - a_f1, a_r2 - a_r1)*1e12
let edge_ab_ps = max(ab_r2 - ab_r1, ab_f2 - ab_f1)*1e12
let edge_b_ps = max(b_r2 - b_r1, b_f2 - b_f1)*1e12
let edge_bb_ps = max(bb_f2 - bb_f1, bb_r2 - bb_r1)*1e12

* supply energy of one burst with its stretch
meas tran q_burst integ i(vsup) from=1.108u to=1.124u > /dev/null
let e_burst_pj = -q_burst*vd*1e12

* DATA already high when READY rises, DATA's fall included
meas tran b_glitch max v(b) from=1.1295u to=1.136u > /dev/null
meas tran go_glitch max v(xdut.go) from=1.1295u to=1.136u > /dev/null
let go_glitch_v = max(b_glitch, go_glitch)
let errors = go_glitch_v gt 0.3

* READY falls 0.5 ns into the burst
meas tran b3_r when v(b)=$&v50 rise=1 td=1.139u > /dev/null
meas tran b3_f when v(b)=$&v50 fall=1 td=1.141u > /dev/null
let width_b_ready_ns = (b3_f - b3_r)*1e9

* sleep, EN and DATA low
meas tran isleep avg i(vsup) from=1.2u to=1.3u > /dev/null
let idd_sleep_na = -isleep*1e9

* order and overlap
* the header closes after SW1 opens and before the tail, and opens before the tail
let errors = errors + (bb_f lt a_f) + (header_lag_ps gt 0) + (header_lead_ps lt 0)
let errors = errors + (abs(width_b_ready_ns - width_b_ns) gt 0.05)
let errors = errors + (t_bufen_lead_ps lt 0)
let both_on = (v(a) gt v50) * (v(b) gt v50)
let errors = errors + vecmax(both_on)

* no pulse while the supply ramps
meas tran pu_b max v(b) from=0 to=1.04u > /dev/null
let errors = errors + (pu_b gt v20)
meas tran pu_en max v(buf_en) from=0 to=1.04u > /dev/null
let errors = errors + (pu_en gt v20)

* powered up, idle at code 0
meas tran c1 find v(a) at=1.04u > /dev/null
let errors = errors + (c1 lt v80)
meas tran c2 find v(ab) at=1.04u > /dev/null
let errors = errors + (c2 gt v20)
meas tran c3 find v(b) at=1.04u > /dev/null
let errors = errors + (c3 gt v20)
meas tran c4 find v(bb) at=1.04u > /dev/null
let errors = errors + (c4 lt v80)
meas tran c5 find v(buf_en) at=1.04u > /dev/null
let errors = errors + (c5 gt v20)
meas tran c6 find v(s0) at=1.04u > /dev/null
let errors = errors + (c6 lt v80)
meas tran c7 find v(s1) at=1.04u > /dev/null
let errors = errors + (c7 lt v80)

* normal burst
meas tran c8 find v(a) at=1.1115u > /dev/null
let errors = errors + (c8 gt v20)
meas tran c9 find v(ab) at=1.1115u > /dev/null
let errors = errors + (c9 lt v80)
meas tran c10 find v(b) at=1.1115u > /dev/null
let errors = errors + (c10 lt v80)
meas tran c11 find v(bb) at=1.1115u > /dev/null
let errors = errors + (c11 gt v20)
meas tran c12 find v(buf_en) at=1.1115u > /dev/null
let errors = errors + (c12 lt v80)

* after the burst, BUF_EN held, then released
meas tran c13 find v(a) at=1.1135u > /dev/null
let errors = errors + (c13 lt v80)
meas tran c14 find v(b) at=1.1135u > /dev/null
let errors = errors + (c14 gt v20)
meas tran c15 find v(buf_en) at=1.1135u > /dev/null
let errors = errors + (c15 lt v80)
meas tran c16 find v(buf_en) at=1.120u > /dev/null
let errors = errors + (c16 gt v20)

* DATA already high, no burst
meas tran c17 find v(a) at=1.1315u > /dev/null
let errors = errors + (c17 lt v80)
meas tran c18 find v(b) at=1.1315u > /dev/null
let errors = errors + (c18 gt v20)
meas tran c19 find v(buf_en) at=1.1315u > /dev/null
let errors = errors + (c19 gt v20)

* READY low, burst held
meas tran c20 find v(a) at=1.1415u > /dev/null
let errors = errors + (c20 gt v20)
meas tran c21 find v(b) at=1.1415u > /dev/null
let errors = errors + (c21 lt v80)

* codes 1 and 2
meas tran c22 find v(s0) at=1.155u > /dev/null
let errors = errors + (c22 lt v80)
meas tran c23 find v(s1) at=1.155u > /dev/null
let errors = errors + (c23 gt v20)
meas tran c24 find v(s0) at=1.165u > /dev/null
let errors = errors + (c24 gt v20)
meas tran c25 find v(s1) at=1.165u > /dev/null
let errors = errors + (c25 gt v20)

* burst at code 2
meas tran c26 find v(b) at=1.1765u > /dev/null
let errors = errors + (c26 lt v80)
meas tran c27 find v(a) at=1.1765u > /dev/null
let errors = errors + (c27 gt v20)

* EN low, DATA ignored
meas tran c28 find v(b) at=1.191u > /dev/null
let errors = errors + (c28 gt v20)
meas tran c29 find v(buf_en) at=1.191u > /dev/null
let errors = errors + (c29 gt v20)

* EN low, idle
meas tran c30 find v(a) at=1.25u > /dev/null
let errors = errors + (c30 lt v80)
meas tran c31 find v(ab) at=1.25u > /dev/null
let errors = errors + (c31 gt v20)
meas tran c32 find v(b) at=1.25u > /dev/null
let errors = errors + (c32 gt v20)
meas tran c33 find v(bb) at=1.25u > /dev/null
let errors = errors + (c33 lt v80)
meas tran c34 find v(buf_en) at=1.25u > /dev/null
let errors = errors + (c34 gt v20)

echo "t_data_go_ps = $&t_data_go_ps"
echo "t_go_a_ps = $&t_go_a_ps"
echo "t_a_b_ps = $&t_a_b_ps"
echo "t_b_a_ps = $&t_b_a_ps"
echo "skew_a_ab_ps = $&skew_a_ab_ps"
echo "skew_b_bb_ps = $&skew_b_bb_ps"
echo "header_lag_ps = $&header_lag_ps"
echo "header_lead_ps = $&header_lead_ps"
echo "t_bufen_lead_ps = $&t_bufen_lead_ps"
echo "bufen_stretch_ns = $&bufen_stretch_ns"
echo "width_b_ns = $&width_b_ns"
echo "width_b_ready_ns = $&width_b_ready_ns"
echo "edge_a_ps = $&edge_a_ps"
echo "edge_ab_ps = $&edge_ab_ps"
echo "edge_b_ps = $&edge_b_ps"
echo "edge_bb_ps = $&edge_bb_ps"
echo "e_burst_pj = $&e_burst_pj"
echo "go_glitch_v = $&go_glitch_v"
echo "idd_sleep_na = $&idd_sleep_na"
echo "errors = $&errors"
.endc

.end
