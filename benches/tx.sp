tx: whole transmitter with its controller through power-up, band change, disable and re-enable
.param vdd=1.8 clock=31.25n edge=100p t_width=2n

* hub requests, set up 5 ns after the clock edge before the one that takes them
* reset releases after the supply ramp, and the synchroniser frees the registers on clock edge 7
.param t_rst={4*clock+5n} t_en1={6*clock+5n} t_band={77*clock+5n} t_off={100*clock+5n} t_en2={103*clock+5n}
* edges that move READY: 78 (band request, READY back on edge 95), 101 (disable request)
.param t_band_edge={78*clock} t_off_edge={101*clock}

.include cells/meaflick.spice
.include cells/ctrl.spice
.include cells/coil.spice
.include benches/fixture.spice

* power-up ramp
vsup vsrc 0 pwl(0 0 100n {vdd})
rsup vsrc vdd 1

* hub clock and requests, through kit buffers on the hub's rail
vclk clk_in 0 pulse(0 {vdd} {clock-edge/2} {edge} {edge} {clock/2-edge} {clock})
vrst rst_in 0 pwl(0 0 {t_rst} 0 {t_rst+edge} {vdd})
ven en_req_in 0 pwl(0 0 {t_en1} 0 {t_en1+edge} {vdd} {t_off} {vdd} {t_off+edge} 0 {t_en2} 0 {t_en2+edge} {vdd})
vband1 band_req1_in 0 pwl(0 0 {t_band} 0 {t_band+edge} {vdd})
vband0 band_req0_in 0 0
xbuf_clk clk_in 0 0 vio vio clk sky130_fd_sc_hd__buf_2
xbuf_rst rst_in 0 0 vio vio rst_n sky130_fd_sc_hd__buf_2
xbuf_en_req en_req_in 0 0 vio vio en_req sky130_fd_sc_hd__buf_2
xbuf_band_req1 band_req1_in 0 0 vio vio band_req1 sky130_fd_sc_hd__buf_2
xbuf_band_req0 band_req0_in 0 0 vio vio band_req0 sky130_fd_sc_hd__buf_2

* slots: 1.0 us (wake-up wait), 2.3 and 2.4 us (code 0), 1 ns before the band edge (code 0),
* 3.0 and 3.1 us (code 2), 1 ns before the disable edge (code 2), 3.3 us (wake-up wait), 5.3 and 5.4 us (code 2)
vdata data_in 0 pwl(0 0
+ 1.0u 0 {1.0u+edge} {vdd} {1.0u+t_width} {vdd} {1.0u+t_width+edge} 0
+ 2.3u 0 {2.3u+edge} {vdd} {2.3u+t_width} {vdd} {2.3u+t_width+edge} 0
+ 2.4u 0 {2.4u+edge} {vdd} {2.4u+t_width} {vdd} {2.4u+t_width+edge} 0
+ {t_band_edge-1n} 0 {t_band_edge-1n+edge} {vdd} {t_band_edge-1n+t_width} {vdd} {t_band_edge-1n+t_width+edge} 0
+ 3.0u 0 {3.0u+edge} {vdd} {3.0u+t_width} {vdd} {3.0u+t_width+edge} 0
+ 3.1u 0 {3.1u+edge} {vdd} {3.1u+t_width} {vdd} {3.1u+t_width+edge} 0
+ {t_off_edge-1n} 0 {t_off_edge-1n+edge} {vdd} {t_off_edge-1n+t_width} {vdd} {t_off_edge-1n+t_width+edge} 0
+ 3.3u 0 {3.3u+edge} {vdd} {3.3u+t_width} {vdd} {3.3u+t_width+edge} 0
+ 5.3u 0 {5.3u+edge} {vdd} {5.3u+t_width} {vdd} {5.3u+t_width+edge} 0
+ 5.4u 0 {5.4u+edge} {vdd} {5.4u+t_width} {vdd} {5.4u+t_width+edge} 0)

* controller in the hub's domain, wire loads on its outputs
* Every clock edge costs ngspice hundreds of steps on the whole IP's matrix. On the IP's rail behind
* the 1 ohm and with trtol=1, 1.3 us took 505 s against 91 s with the clock stopped, so the controller
* sits on the hub's rail, as it does in the patch, and tx keeps ngspice's default trtol.
xctrl clk rst_n en_req band_req1 band_req0 en band1 band0 ready band_err vio 0 ctrl
cw_en en 0 5f
cw_band1 band1 0 5f
cw_band0 band0 0 5f
cw_ready ready 0 5f
cw_band_err band_err 0 5f

xdut data en ready band1 band0 lp ln outp outn vdd 0 meaflick

.option reltol=1e-4
.save v(outp) v(outn) v(data) v(en) v(ready) v(band1)
.tran 1p 5.45u 0.9u 1n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata tx.txt v(outp) v(outn) v(data) v(en) v(ready) v(band1)
.endc
.end
