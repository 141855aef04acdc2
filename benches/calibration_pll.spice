vsupply vdd 0 {vdd}
vbandgap vbg_pin 0 {vbg}
rbandgap vbg_pin vbg 1k

* logic lines through kit buffers, static lines share one high and one low buffer
vb0_in b0_in 0 {b0*vdd}
vb1_in b1_in 0 {b1*vdd}
vrstb_in rstb_in 0 pwl(0 0 3n 0 3.3n {vdd})
xbuf_band0 b0_in 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf_band1 b1_in 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf_rstb rstb_in 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
xbuf_high vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xbuf_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* pll in calibration, cal asserted and the pump off, divider at N = 12
xpll vdd vdd vbg low clk_out high low high low band0 band1 low low high high rstb pgood 0 pll
cadc clk_out 0 150f
