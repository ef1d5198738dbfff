* kit input buffers on the hub's own rail, coil, tank pads, antenna and output pads
vio vio 0 {vdd}
xbuf_data data_in 0 0 vio vio data sky130_fd_sc_hd__buf_2
xbuf_en en_in 0 0 vio vio en sky130_fd_sc_hd__buf_2
xbuf_ready ready_in 0 0 vio vio ready sky130_fd_sc_hd__buf_2
xbuf_band1 band1_in 0 0 vio vio band1 sky130_fd_sc_hd__buf_2
xbuf_band0 band0_in 0 0 vio vio band0 sky130_fd_sc_hd__buf_2

xcoil lp ln coil
cpad_lp lp 0 100f
cpad_ln ln 0 100f

rant outp outn 100
cpad_outp outp 0 100f
cpad_outn outn 0 100f
