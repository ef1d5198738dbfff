* controller outputs as kit buffers on the hub's rail, for benches that run without the controller
xbuf_en en_in 0 0 vio vio en sky130_fd_sc_hd__buf_2
xbuf_ready ready_in 0 0 vio vio ready sky130_fd_sc_hd__buf_2
xbuf_band1 band1_in 0 0 vio vio band1 sky130_fd_sc_hd__buf_2
xbuf_band0 band0_in 0 0 vio vio band0 sky130_fd_sc_hd__buf_2
