* hub rail and data buffer, coil, tank pads, antenna and output pads
vio vio 0 {vdd}
xbuf_data data_in 0 0 vio vio data sky130_fd_sc_hd__buf_2

xcoil lp ln coil
cpad_lp lp 0 100f
cpad_ln ln 0 100f

rant outp outn 100
cpad_outp outp 0 100f
cpad_outn outn 0 100f
