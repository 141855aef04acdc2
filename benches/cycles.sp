hatchring ten reference cycles on transistors from lock
.include ../spice/ring.spice
.include ../spice/pll.spice
.include presets.spice

* the reference leads (shift -1 ns) or lags (+1 ns) the lock phase
.param shift=-1n

vsupply vdd 0 {vdd}
vbandgap vbg_pin 0 {vbg}
rbandgap vbg_pin vbg 1k

* reference, 300 ps 10-90% edges through 50 ohm
vreference ref_source 0 pulse(0 {vdd} {first_div+shift} 375p 375p 9.625n 20n)
rreference ref_source ref 50

* static logic levels while the sequencer is not in the loop
vreg_en reg_en 0 {vdd}
vpump_en pump_en 0 {vdd}
vcal cal 0 0
vcalb calb 0 {vdd}
vband0 band0 0 {preset_band0*vdd}
vband1 band1 0 {preset_band1*vdd}
vn0 n0 0 0
vn1 n1 0 0
vn2 n2 0 {vdd}
vn3 n3 0 {vdd}
vrstb rstb 0 pwl(0 0 10n 0 10.1n {vdd})

xpll vdd vbg ref clk_out reg_en pump_en cal calb band0 band1 n0 n1 n2 n3 rstb pgood 0 pll
cadc clk_out 0 150f

.ic v(xpll.vctrl)={preset_vctrl} v(xpll.p0)=1.3 v(xpll.n0r)=0.7
.save v(ref) v(xpll.div) v(clk_out) v(xpll.vctrl)

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 20p 225n 0 20p
wrdata early.txt v(ref) v(xpll.div) v(clk_out) v(xpll.vctrl)
meas tran vctrl_early_v find v(xpll.vctrl) at=222n
alterparam shift=1n
reset
tran 20p 225n 0 20p
wrdata late.txt v(ref) v(xpll.div) v(clk_out) v(xpll.vctrl)
meas tran vctrl_late_v find v(xpll.vctrl) at=222n
.endc
.end
