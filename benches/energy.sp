energy: ten ones at 10 MHz with each block's supply current apart
.param vdd=1.8 band=0
.param t_en=10n t_first=2u period=100n t_width=2n
.param band0_level={band == 1 ? vdd : 0} band1_level={band == 2 ? vdd : 0}

.include cells/coil.spice
.include benches/fixture.spice
.include benches/controls.spice

vsup vsrc 0 {vdd}
rsup vsrc vdd 1

vdata data_in 0 pulse(0 {vdd} {t_first} 100p 100p {t_width} {period})
ven en_in 0 pulse(0 {vdd} {t_en} 100p 100p 1 2)
vready ready_in 0 pulse(0 {vdd} {t_en+10n} 100p 100p 1 2)
vband1 band1_in 0 {band1_level}
vband0 band0_in 0 {band0_level}

* the blocks as cells/meaflick.spice wires them, each through its own ammeter
* (tests/test_energy_bench.py holds the two alike)
vm_drv vdd vdd_drv 0
vm_bias vdd vdd_bias 0
vm_core vdd vdd_core 0
vm_buf vdd vdd_buf 0
xdrv data ready en band1 band0 lvl idly a ab b bb buf_en s0 s1 vdd_drv 0 drv
xbias en iref ibuf ilvl idly vdd_bias 0 bias
xcore lp ln a ab b bb s0 s1 iref ilvl lvl vdd_core 0 core
xbuf lp ln buf_en ibuf outp outn vdd_buf 0 buf

cw_a a 0 10f
cw_ab ab 0 10f
cw_b b 0 10f
cw_bb bb 0 5f
cw_buf_en buf_en 0 10f
cw_s0 s0 0 5f
cw_s1 s1 0 5f
cw_iref iref 0 10f
cw_ibuf ibuf 0 10f
cw_ilvl ilvl 0 10f
cw_idly idly 0 10f
cw_lvl lvl 0 10f
cw_lp lp 0 10f
cw_ln ln 0 10f

.option reltol=1e-4 trtol=1
.save v(vdd) i(vsup) i(vm_drv) i(vm_bias) i(vm_core) i(vm_buf)
.tran 1p {t_first+11*period} {t_first-20n} 1n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata energy.txt v(vdd) i(vsup) i(vm_drv) i(vm_bias) i(vm_core) i(vm_buf)
.endc
.end
