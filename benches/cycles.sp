hatchring ten reference cycles on transistors from lock
.include ../spice/ring.spice
.include ../spice/pll.spice
.include presets.spice

* the reference leads (shift -1 ns) or lags (+1 ns) the lock phase
.param shift=-1n

* the ring runs at its period from the first nanosecond, but clk_out, on the quiet branch, has every
* pulse only from 6 ns at ss, and the divider loads its reset state from the clock. It is therefore
* released at 8 ns. first_div in presets.spice assumes a 10 ns release, so only its delay after the
* release is used. cycles_post.py holds the same release and stop times.
.param release=8n
.param div_delay={first_div-10n}

* divide ratio, set by --at divide=N. the ring starts at its 600 MHz preset whatever N is, so above
* N = 12 each further count adds 19.5 ns to the run to still hold twelve divider edges.
* cycles_post.py does the same.
.param divide=12
.param stop_time={232.5n+19.5n*(max(divide, 12)-12)}
.csparam stop_time={stop_time}
.param bit0={divide-2*floor(divide/2)}
.param bit1={floor(divide/2)-2*floor(divide/4)}
.param bit2={floor(divide/4)-2*floor(divide/8)}
.param bit3={floor(divide/8)-2*floor(divide/16)}

vsupply vdd 0 {vdd}
vbandgap vbg_pin 0 {vbg}
rbandgap vbg_pin vbg 1k

* reference, 300 ps 10-90% edges through 50 ohm
vreference ref_source 0 pulse(0 {vdd} {release+div_delay+shift} 375p 375p 9.625n 20n)
rreference ref_source ref 50

* static logic lines from kit buffers on vdd
xtie_high vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_1 $ smallest kit buffer, drives gates only
xtie_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_1 $ smallest kit buffer, drives gates only
vband0_level band0_level 0 {preset_band0*vdd}
xband0 band0_level 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_1 $ smallest kit buffer, drives gates only
vband1_level band1_level 0 {preset_band1*vdd}
xband1 band1_level 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_1 $ smallest kit buffer, drives gates only
vn0_level n0_level 0 {bit0*vdd}
xn0 n0_level 0 0 vdd vdd n0 sky130_fd_sc_hd__buf_1 $ smallest kit buffer, drives gates only
vn1_level n1_level 0 {bit1*vdd}
xn1 n1_level 0 0 vdd vdd n1 sky130_fd_sc_hd__buf_1 $ smallest kit buffer, drives gates only
vn2_level n2_level 0 {bit2*vdd}
xn2 n2_level 0 0 vdd vdd n2 sky130_fd_sc_hd__buf_1 $ smallest kit buffer, drives gates only
vn3_level n3_level 0 {bit3*vdd}
xn3 n3_level 0 0 vdd vdd n3 sky130_fd_sc_hd__buf_1 $ smallest kit buffer, drives gates only

* divider reset
vrstb rstb 0 pwl(0 0 {release} 0 {release+100p} {vdd})

* reg_en, pump_en and calb high, cal low
xpll vdd vdd vbg ref clk_out high high low high band0 band1 n0 n1 n2 n3 rstb pgood 0 pll
cadc clk_out 0 150f

.ic v(xpll.vctrl)={preset_vctrl} v(xpll.p0)=1.3 v(xpll.n0r)=0.7
* the operating point leaves the PFD's flip-flops in whatever state their latches fall into, and a
* dn left set there swallows the early run's first ref edge, so both slave latches start cleared
.ic v(xpll.xpfd.xffup.a_1108_47#)=0 v(xpll.xpfd.xffdn.a_1108_47#)=0
.save v(ref) v(xpll.div) v(clk_out) v(xpll.vctrl)

* plain Newton iterations do not find this operating point, and gmin stepping starts again from
* zero whatever they left, so they are skipped
.options klu noopiter

* the twelfth divider edge came as late as 230.0 ns at N = 12 (tt, late run), with the clock's next
* edge 0.25 ns after it. the run ends 0.5 ns after the vctrl average, which keeps the average clear
* of the shortened last step.
* 33 ps is 50 steps a cycle at 600 MHz, enough for a count and the sign of the vctrl step
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 33p $&stop_time 0 33p
wrdata early.txt v(ref) v(xpll.div) v(clk_out) v(xpll.vctrl)
alterparam shift=1n
reset
tran 33p $&stop_time 0 33p
wrdata late.txt v(ref) v(xpll.div) v(clk_out) v(xpll.vctrl)

* cpu time of the run
shell sh $ROOT/tools/spice_cpu.sh
.endc
.end
