pulse: one data pulse through the whole transmitter after the bias settles, and a reference core with a long top
.param vdd=1.8 band=0
.param t_en=10n t_data=2u t_width=2n
.param band0_level={band == 1 ? vdd : 0} band1_level={band == 2 ? vdd : 0}
.param s0_level={band < 2 ? vdd : 0} s1_level={band < 1 ? vdd : 0}
.param t_ref={t_data+0.3n} t_top=5n

.include cells/meaflick.spice
.include cells/coil.spice
.include benches/fixture.spice
.include benches/controls.spice

vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* data and controls through kit buffers
vdata data_in 0 pulse(0 {vdd} {t_data} 100p 100p {t_width} 1)
ven en_in 0 pulse(0 {vdd} {t_en} 100p 100p 1 2)
vready ready_in 0 pulse(0 {vdd} {t_en+10n} 100p 100p 1 2)
vband1 band1_in 0 {band1_level}
vband0 band0_in 0 {band0_level}

xdut data en ready band1 band0 lp ln outp outn vdd 0 meaflick

* reference: the same core, bias and buffer on a supply of their own, its tail held for t_top, so the
* tank settles at the top current's own limit (4/pi) I_top R_T
vref_sup ref_src 0 {vdd}
rref_sup ref_src ref_vdd 1
xref_bias en ref_iref ref_ibuf ref_ilvl ref_idly ref_vdd 0 bias
xref_idly ref_idly ref_idly 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref_a ref_a_in 0 pwl(0 {vdd} {t_ref} {vdd} {t_ref+100p} 0 {t_ref+150p+t_top+60p} 0 {t_ref+150p+t_top+160p} {vdd})
vref_ab ref_ab_in 0 pwl(0 0 {t_ref} 0 {t_ref+100p} {vdd} {t_ref+150p+t_top+60p} {vdd} {t_ref+150p+t_top+160p} 0)
vref_b ref_b_in 0 pwl(0 0 {t_ref+150p} 0 {t_ref+250p} {vdd} {t_ref+150p+t_top} {vdd} {t_ref+250p+t_top} 0)
vref_bb ref_bb_in 0 pwl(0 {vdd} {t_ref+90p} {vdd} {t_ref+190p} 0 {t_ref+120p+t_top} 0 {t_ref+220p+t_top} {vdd})
vref_be ref_be_in 0 pwl(0 0 {t_ref} 0 {t_ref+100p} {vdd})
vref_s0 ref_s0_in 0 {s0_level}
vref_s1 ref_s1_in 0 {s1_level}
xref_ba ref_a_in 0 0 ref_vdd ref_vdd ref_a sky130_fd_sc_hd__buf_16
xref_bab ref_ab_in 0 0 ref_vdd ref_vdd ref_ab sky130_fd_sc_hd__buf_16
xref_bb ref_b_in 0 0 ref_vdd ref_vdd ref_b sky130_fd_sc_hd__buf_16
xref_bbb ref_bb_in 0 0 ref_vdd ref_vdd ref_bb sky130_fd_sc_hd__buf_16
xref_bbe ref_be_in 0 0 ref_vdd ref_vdd ref_buf_en sky130_fd_sc_hd__buf_2
xref_bs0 ref_s0_in 0 0 ref_vdd ref_vdd ref_s0 sky130_fd_sc_hd__buf_2
xref_bs1 ref_s1_in 0 0 ref_vdd ref_vdd ref_s1 sky130_fd_sc_hd__buf_2
xref_core ref_lp ref_ln ref_a ref_ab ref_b ref_bb ref_s0 ref_s1 ref_iref ref_ilvl ref_lvl ref_vdd 0 core
xref_coil ref_lp ref_ln coil
cref_pad_lp ref_lp 0 100f
cref_pad_ln ref_ln 0 100f
xref_buf ref_lp ref_ln ref_buf_en ref_ibuf ref_outp ref_outn ref_vdd 0 buf
rref_ant ref_outp ref_outn 100
cref_pad_outp ref_outp 0 100f
cref_pad_outn ref_outn 0 100f

.option reltol=1e-4 trtol=1
.save v(outp) v(outn) v(lp) v(ln) v(data) v(xdut.a) v(xdut.b) v(xdut.lvl) v(ref_lp) v(ref_ln) v(ref_b)
.tran 1p {t_data+12n} {t_data-1n} 1n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pulse.txt v(outp) v(outn) v(lp) v(ln) v(data) v(xdut.a) v(xdut.b) v(xdut.lvl) v(ref_lp) v(ref_ln) v(ref_b)
.endc
.end
