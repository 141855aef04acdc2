hatchring calibration on transistors from vctrl at vreg, with the band search's timing
.include ../spice/ring.spice
.include ../spice/pll.spice

* the sequencer's timing in reference cycles of 20 ns: the settling wait from cal, then for each band
* 16 cycles of settling after the switch and a 64-cycle count window
.param settle_cycles=1024 band_cycles=16 window_cycles=64
.param cycle=20n
.param t1={(settle_cycles + band_cycles + window_cycles)*cycle}
.param t2={t1 + (band_cycles + window_cycles)*cycle}
.param t3={t2 + (band_cycles + window_cycles)*cycle}
.param stop={t3 + (band_cycles + window_cycles)*cycle}

vsupply vdd 0 {vdd}
vbandgap vbg_pin 0 {vbg}
rbandgap vbg_pin vbg 1k

* logic lines through kit buffers; the band code steps 0, 1, 2, 3 as the search visits the bands
vb0_in b0_in 0 pwl(0 0 {t1} 0 {t1+0.3n} {vdd} {t2} {vdd} {t2+0.3n} 0 {t3} 0 {t3+0.3n} {vdd})
vb1_in b1_in 0 pwl(0 0 {t2} 0 {t2+0.3n} {vdd})
vrstb_in rstb_in 0 pwl(0 0 3n 0 3.3n {vdd})
xbuf_band0 b0_in 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf_band1 b1_in 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf_rstb rstb_in 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
xbuf_high vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xbuf_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* pll in calibration from reset, cal asserted, the pump off and the divider at N = 12
xpll vdd vdd vbg low clk_out high low high low band0 band1 low low high high rstb pgood 0 pll
cadc clk_out 0 150f

* after reset both filter capacitors sit at vreg, so vctrl and the zero node start there
.ic v(xpll.vctrl)=1.41 v(xpll.xloop_filter.zero)=1.41 v(xpll.p0)=1.3 v(xpll.n0r)=0.7
.save v(xpll.div) v(xpll.vctrl) v(xpll.vcal) v(xpll.vreg)
.options klu

.control
set num_threads=1
option method=trap

* 40 ps gives 50 steps a cycle up to 500 MHz, which covers bands 0 to 2 at the slow crossing and
* leaves 43 in band 3; the stop time is the deck's stop parameter, which the tran line cannot read
tran 40p 26.88u 0 40p
set wr_singlescale
set wr_vecnames
wrdata calibration_run.txt v(xpll.div) v(xpll.vctrl) v(xpll.vcal)
.endc
.end
