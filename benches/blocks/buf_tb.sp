buf_tb: antenna buffer gain, compression, input capacitance and supply current, with its bias
.param vdd=1.8 band=0
.param cm={vdd < 1.7 ? 0.9 : 1.1}
.param code={band}
.param freq={3.8g + 0.4g*code} period={1/freq}
.param t_en=10n t_on=1.5u t_sleep=400n
.param t_small={t_on + 2n} t_large={t_on + 5.5n} t_window={6*period}

vsup vsrc 0 {vdd}
rsup vsrc vdd 1
vsense vdd vdd_buf 0

* bias enable, low again after the burst for the sleep reading
ven en_in 0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd} {t_on + 20n} {vdd} {t_on + 20.1n} 0)
xben en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* bias with the core's diodes on IREF, ILVL and IDLY
xbias en iref ibuf ilvl idly vdd 0 bias
xlref iref iref 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
xcref iref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xllvl ilvl ilvl 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclvl ilvl 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xldly idly idly 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* one 8.5 ns buffer window
vbufen bufen_in 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd} {t_on + 8.5n} {vdd} {t_on + 8.6n} 0)
xbbufen bufen_in 0 0 vdd vdd buf_en sky130_fd_sc_hd__buf_2

* tank drive at the tank's common mode, 0.1 V then 0.35 V differential peak, 3.5 ns each
* 180 ohm a side stands for the tank's R_T. The control block trims the source levels so that
* the pins, not the sources, carry the two levels.
vwsmall wsmall 0 pwl(0 0 {t_on + 0.5n} 0 {t_on + 0.55n} 1 {t_on + 4n} 1 {t_on + 4.05n} 0)
vwlarge wlarge 0 pwl(0 0 {t_on + 4n} 0 {t_on + 4.05n} 1 {t_on + 7.5n} 1 {t_on + 7.55n} 0)
vksmall ksmall 0 0.1
vklarge klarge 0 0.35
bamp amp 0 v = v(ksmall)*v(wsmall) + v(klarge)*v(wlarge)
bdrvp drvp 0 v = {cm} + 0.5*v(amp)*sin(2*pi*{freq}*time)
bdrvn drvn 0 v = {cm} - 0.5*v(amp)*sin(2*pi*{freq}*time)
rtankp drvp lp 180
rtankn drvn ln 180

* breakpoints every 1/32 period keep the step short in the burst alone, because a global step
* limit would crawl through the bias settling and a coarse step clips the peaks
vtick tick 0 pulse(0 1 {t_on} {period/32} {period/32} {period/32} {period/8} {floor(9n*freq)*8})

xdut lp ln buf_en ibuf outp outn vdd_buf 0 buf

* antenna and pads
rant outp outn 100
cpad_outp outp 0 100f
cpad_outn outn 0 100f

.csparam freq={freq}
.csparam t_small={t_small} t_small_end={t_small + t_window}
.csparam t_large={t_large} t_large_end={t_large + t_window}
.csparam t_idle={t_on - 50n} t_idle_end={t_on - 10n}
.csparam t_off={t_on + t_sleep - 50n} t_off_end={t_on + t_sleep}

.option reltol=1e-4 trtol=1
.tran 1p {t_on + t_sleep} 0 1n

.control
save v(lp) v(ln) v(drvp) v(drvn) v(outp) v(outn) i(vsense)
let gain_small = 0
let gain = 0
let compression_db = 99
let cin_ff = 0
let idd_on_ma = 0
let idd_idle_na = 1e9
let idd_sleep_na = 1e9
let errors = 1

* source levels
let small_target = 0.1
let large_target = 0.35
let in_small = 0
let in_large = 0
let pass = 0
while pass < 2
  if pass > 0
    let k_small = 0.1*small_target/in_small
    let k_large = 0.35*large_target/in_large
    alter vksmall dc = $&k_small
    alter vklarge dc = $&k_large
  end
  run
  let vin = v(lp) - v(ln)
  meas tran in_small_pp pp vin from=$&t_small to=$&t_small_end > /dev/null
  let in_small = in_small_pp/2
  meas tran in_large_pp pp vin from=$&t_large to=$&t_large_end > /dev/null
  let in_large = in_large_pp/2
  let pass = pass + 1
end

* gain and compression
let vout = v(outp) - v(outn)
meas tran out_small_pp pp vout from=$&t_small to=$&t_small_end > /dev/null
meas tran out_large_pp pp vout from=$&t_large to=$&t_large_end > /dev/null
let gain_small = out_small_pp/in_small_pp
let gain = out_large_pp/in_large_pp
let compression_db = 20*log10(gain_small/gain)
let vpp_mv = 1e3*out_large_pp

* differential input capacitance at the level, from the pin current's quadrature part
let iin = (v(drvp) - v(lp) - v(drvn) + v(ln))/360
let phase = 2*pi*freq*time
let vin_cos = vin*cos(phase)
let vin_sin = vin*sin(phase)
let iin_cos = iin*cos(phase)
let iin_sin = iin*sin(phase)
meas tran vc integ vin_cos from=$&t_large to=$&t_large_end > /dev/null
meas tran vs integ vin_sin from=$&t_large to=$&t_large_end > /dev/null
meas tran ic integ iin_cos from=$&t_large to=$&t_large_end > /dev/null
meas tran is integ iin_sin from=$&t_large to=$&t_large_end > /dev/null
let cin_ff = 1e15*(ic*vs - is*vc)/((vc^2 + vs^2)*2*pi*freq)

* supply current: in the burst, between bursts with the bias on, and asleep with the bias off
meas tran i_on avg i(vsense) from=$&t_large to=$&t_large_end > /dev/null
meas tran i_idle avg i(vsense) from=$&t_idle to=$&t_idle_end > /dev/null
meas tran i_sleep avg i(vsense) from=$&t_off to=$&t_off_end > /dev/null
let idd_on_ma = 1e3*i_on
let idd_idle_na = 1e9*i_idle
let idd_sleep_na = 1e9*i_sleep

let errors = (vpp_mv lt 20) + (abs(in_small/small_target - 1) gt 0.02) + (abs(in_large/large_target - 1) gt 0.02)
let errors = errors + (idd_on_ma lt 0.5) + (cin_ff le 0)

let vin_small_mv = 1e3*in_small
let vin_mv = 1e3*in_large
echo "vin_small_mv = $&vin_small_mv"
echo "vin_mv = $&vin_mv"
echo "gain_small = $&gain_small"
echo "gain = $&gain"
echo "compression_db = $&compression_db"
echo "vpp_mv = $&vpp_mv"
echo "cin_ff = $&cin_ff"
echo "idd_on_ma = $&idd_on_ma"
echo "idd_idle_na = $&idd_idle_na"
echo "idd_sleep_na = $&idd_sleep_na"
echo "errors = $&errors"
.endc

.end
