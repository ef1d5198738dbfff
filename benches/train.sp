train: OOK 1 0 1 1 at 10 MHz, then ten ones at 10 MHz
.param vdd=1.8 band=0
.param t_en=10n t_first=2u period=100n t_width=2n
.param band0_level={band == 1 ? vdd : 0} band1_level={band == 2 ? vdd : 0}

.include cells/meaflick.spice
.include cells/coil.spice
.include benches/fixture.spice
.include benches/controls.spice

vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* a one in every slot, less the second slot's pulse
vdata data_in data_zero pulse(0 {vdd} {t_first} 100p 100p {t_width} {period})
vzero data_zero 0 pulse(0 {-vdd} {t_first+period} 100p 100p {t_width} 1)
ven en_in 0 pulse(0 {vdd} {t_en} 100p 100p 1 2)
vready ready_in 0 pulse(0 {vdd} {t_en+10n} 100p 100p 1 2)
vband1 band1_in 0 {band1_level}
vband0 band0_in 0 {band0_level}

xdut data en ready band1 band0 lp ln outp outn vdd 0 meaflick

.option reltol=1e-4 trtol=1
.save v(outp) v(outn) i(vsup)
.tran 1p {t_first+14*period} {t_first-20n} 1n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata train.txt v(outp) v(outn) i(vsup)
.endc
.end
