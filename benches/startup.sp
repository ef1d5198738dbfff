bias start-up from power-up and from enable
.param vdd=1.8

* supply ramps from zero in 100 ns
vsup vsrc 0 pwl(0 0 100n {vdd})
rsup vsrc vdd 1
vidd vdd vdd_bias 0

* enable input follows the ramp, falls at 3 us and rises again at 6 us
ven en_in 0 pwl(0 0 100n {vdd} 3u {vdd} 3.0001u 0 6u 0 6.0001u {vdd})
xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

xdut en iref ibuf ilvl idly vdd_bias 0 bias
vmref iref lref 0
xlref lref lref 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcref lref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vmbuf ibuf lbuf 0
xlbuf lbuf lbuf 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbuf lbuf 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vmlvl ilvl llvl 0
xllvl llvl llvl 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclvl llvl 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vmdly idly ldly 0
xldly ldly ldly 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.option method=gear
.save i(vmref) i(vmbuf) i(vmlvl) i(vmdly) i(vidd) v(en) v(vdd)

.control
tran 1n 9u
let ok = 1

* a failed meas keeps the value it had, so every figure starts out failing
let iref_up = 0
let ibuf_up = 0
let ilvl_up = 0
let iref_en = 0
let ibuf_en = 0
let ilvl_en = 0
let idly_up = 0
let idly_en = 0
let t_en = 0
let idd_off = 1

* power-up window, from vdd reaching its value to 3 us
let t_up = 100n
meas tran iref_up avg i(vmref) from=2.9u to=3u
meas tran ibuf_up avg i(vmbuf) from=2.9u to=3u
meas tran ilvl_up avg i(vmlvl) from=2.9u to=3u
meas tran idly_up avg i(vmdly) from=2.9u to=3u

* enable window, from the 50% point of en to 9 us
let en_half = 0.5 * v(vdd)[length(time) - 1]
meas tran t_en when v(en)=$&en_half rise=1 from=5u
meas tran iref_en avg i(vmref) from=8.9u to=9u
meas tran ibuf_en avg i(vmbuf) from=8.9u to=9u
meas tran ilvl_en avg i(vmlvl) from=8.9u to=9u
meas tran idly_en avg i(vmdly) from=8.9u to=9u

* off current, enable low
meas tran idd_off avg i(vidd) from=5.8u to=6u

* a settled output must exist before its settling time means anything
if iref_up < 1u or ibuf_up < 1u or ilvl_up < 1u or idly_up < 0.5u or iref_en < 1u or ibuf_en < 1u or ilvl_en < 1u or idly_en < 0.5u
  let ok = 0
end
if t_en < 5.9u or t_en > 6.2u or idd_off > 1m
  let ok = 0
end

* last sample outside the 1% band in each window
let w_up = (time ge t_up) * (time le 3u)
let w_en = (time ge t_en) * (time le 9u)
let out_ref_up = abs(i(vmref) - iref_up) gt 0.01 * iref_up
let out_buf_up = abs(i(vmbuf) - ibuf_up) gt 0.01 * ibuf_up
let out_ref_en = abs(i(vmref) - iref_en) gt 0.01 * iref_en
let out_buf_en = abs(i(vmbuf) - ibuf_en) gt 0.01 * ibuf_en
let out_lvl_up = abs(i(vmlvl) - ilvl_up) gt 0.01 * ilvl_up
let out_lvl_en = abs(i(vmlvl) - ilvl_en) gt 0.01 * ilvl_en
let out_dly_up = abs(i(vmdly) - idly_up) gt 0.01 * idly_up
let out_dly_en = abs(i(vmdly) - idly_en) gt 0.01 * idly_en
let s_ref_up = vecmax(out_ref_up * w_up * time) - t_up
let s_buf_up = vecmax(out_buf_up * w_up * time) - t_up
let s_ref_en = vecmax(out_ref_en * w_en * time) - t_en
let s_buf_en = vecmax(out_buf_en * w_en * time) - t_en
let s_lvl_up = vecmax(out_lvl_up * w_up * time) - t_up
let s_lvl_en = vecmax(out_lvl_en * w_en * time) - t_en
let s_dly_up = vecmax(out_dly_up * w_up * time) - t_up
let s_dly_en = vecmax(out_dly_en * w_en * time) - t_en

* an output that never left its band was not started by the event
if s_ref_up < 0 or s_buf_up < 0 or s_lvl_up < 0 or s_dly_up < 0 or s_ref_en < 0 or s_buf_en < 0 or s_lvl_en < 0 or s_dly_en < 0
  let ok = 0
end

if ok > 0
  let settle_up = s_ref_up
  if s_buf_up > settle_up
    let settle_up = s_buf_up
  end
  if s_lvl_up > settle_up
    let settle_up = s_lvl_up
  end
  if s_dly_up > settle_up
    let settle_up = s_dly_up
  end
  let settle_en = s_ref_en
  if s_buf_en > settle_en
    let settle_en = s_buf_en
  end
  if s_lvl_en > settle_en
    let settle_en = s_lvl_en
  end
  if s_dly_en > settle_en
    let settle_en = s_dly_en
  end
  let settle = settle_up
  if settle_en > settle
    let settle = settle_en
  end
  let settle = 1e6 * settle
  let settle_up = 1e6 * settle_up
  let settle_en = 1e6 * settle_en
  let iref_ua = 1e6 * iref_en
  let ibuf_ua = 1e6 * ibuf_en
  let ilvl_ua = 1e6 * ilvl_en
  let idly_ua = 1e6 * idly_en
  let idd_off_na = 1e9 * idd_off
  echo "settle_us = $&settle"
  echo "settle_power_us = $&settle_up"
  echo "settle_enable_us = $&settle_en"
  echo "iref_ua = $&iref_ua"
  echo "ibuf_ua = $&ibuf_ua"
  echo "ilvl_ua = $&ilvl_ua"
  echo "idly_ua = $&idly_ua"
  echo "idd_off_na = $&idd_off_na"
else
  echo "startup: a measure failed, no figure printed"
end
.endc

.end
