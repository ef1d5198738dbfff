tx: whole transmitter through power-up, band change, disable and re-enable
.param vdd=1.8 clock=31.25n edge=100p t_width=2n

* controller events, on clock edges k * clock
.param t_en1={4*clock} t_ready1={68*clock}
.param t_band={77*clock} t_band_move={78*clock} t_ready2={82*clock}
.param t_off={89*clock} t_en_off={90*clock}
.param t_en2={93*clock} t_ready3={157*clock}

.include cells/meaflick.spice
.include cells/coil.spice
.include benches/fixture.spice

* power-up ramp
vsup vsrc 0 pwl(0 0 100n {vdd})
rsup vsrc vdd 1

ven en_in 0 pwl(0 0 {t_en1} 0 {t_en1+edge} {vdd} {t_en_off} {vdd} {t_en_off+edge} 0 {t_en2} 0 {t_en2+edge} {vdd})
vready ready_in 0 pwl(0 0 {t_ready1} 0 {t_ready1+edge} {vdd} {t_band} {vdd} {t_band+edge} 0
+ {t_ready2} 0 {t_ready2+edge} {vdd} {t_off} {vdd} {t_off+edge} 0 {t_ready3} 0 {t_ready3+edge} {vdd})
vband1 band1_in 0 pwl(0 0 {t_band_move} 0 {t_band_move+edge} {vdd})
vband0 band0_in 0 0

* slots: 1.0 us (hold-off), 2.2 and 2.3 us (code 0), 1 ns before the band edge (code 0),
* 2.6 and 2.7 us (code 2), 1 ns before the disable edge (code 2), 3.0 us (hold-off), 4.95 and 5.05 us (code 2)
vdata data_in 0 pwl(0 0
+ 1.0u 0 {1.0u+edge} {vdd} {1.0u+t_width} {vdd} {1.0u+t_width+edge} 0
+ 2.2u 0 {2.2u+edge} {vdd} {2.2u+t_width} {vdd} {2.2u+t_width+edge} 0
+ 2.3u 0 {2.3u+edge} {vdd} {2.3u+t_width} {vdd} {2.3u+t_width+edge} 0
+ {t_band-1n} 0 {t_band-1n+edge} {vdd} {t_band-1n+t_width} {vdd} {t_band-1n+t_width+edge} 0
+ 2.6u 0 {2.6u+edge} {vdd} {2.6u+t_width} {vdd} {2.6u+t_width+edge} 0
+ 2.7u 0 {2.7u+edge} {vdd} {2.7u+t_width} {vdd} {2.7u+t_width+edge} 0
+ {t_off-1n} 0 {t_off-1n+edge} {vdd} {t_off-1n+t_width} {vdd} {t_off-1n+t_width+edge} 0
+ 3.0u 0 {3.0u+edge} {vdd} {3.0u+t_width} {vdd} {3.0u+t_width+edge} 0
+ 4.95u 0 {4.95u+edge} {vdd} {4.95u+t_width} {vdd} {4.95u+t_width+edge} 0
+ 5.05u 0 {5.05u+edge} {vdd} {5.05u+t_width} {vdd} {5.05u+t_width+edge} 0)

xdut data en ready band1 band0 lp ln outp outn vdd 0 meaflick

.option reltol=1e-4 trtol=1
.save v(outp) v(outn) v(data)
.tran 1p 5.1u 0.9u 1n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata tx.txt v(outp) v(outn) v(data)
.endc
.end
