sleep: supply current of the whole transmitter with EN low
.param vdd=1.8

.include cells/meaflick.spice
.include cells/coil.spice
.include benches/fixture.spice
.include benches/controls.spice

vsup vsrc 0 {vdd}
rsup vsrc vdd 1

vdata data_in 0 0
ven en_in 0 0
vready ready_in 0 0
vband1 band1_in 0 0
vband0 band0_in 0 0

xdut data en ready band1 band0 lp ln outp outn vdd 0 meaflick

* a transient, because a failed operating point would pass silently as a transient one
.tran 1n 2u
.control
run
meas tran idd_avg avg i(vsup) from=1.5u to=2u
let idd_ua = -idd_avg * 1e6
print idd_ua
.endc
.end
