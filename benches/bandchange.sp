bandchange: code 0 to code 2 with READY low, and the first burst when READY returns 16 clocks later
.param vdd=1.8
.param t_en=10n t_change=1.5u clock=31.25n t_width=2n
.param t_ready={t_change+17*clock} t_data={t_ready+10n}

.include cells/meaflick.spice
.include cells/coil.spice
.include benches/fixture.spice
.include benches/controls.spice

vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* READY falls, BAND moves a clock later, READY returns after the 16-clock wait, then one data pulse
vdata data_in 0 pulse(0 {vdd} {t_data} 100p 100p {t_width} 1)
ven en_in 0 pulse(0 {vdd} {t_en} 100p 100p 1 2)
vready ready_in 0 pwl(0 0 {t_en+10n} 0 {t_en+10.1n} {vdd} {t_change} {vdd} {t_change+100p} 0
+ {t_ready} 0 {t_ready+100p} {vdd})
vband1 band1_in 0 pwl(0 0 {t_change+clock} 0 {t_change+clock+100p} {vdd})
vband0 band0_in 0 0

xdut data en ready band1 band0 lp ln outp outn vdd 0 meaflick

.option reltol=1e-4 trtol=1
.save v(outp) v(outn)
.tran 1p {t_data+12n} {t_data-1n} 1n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata bandchange.txt v(outp) v(outn)
.endc
.end
