hatchring supply-induced jitter of the ring
.include ../spice/ring.spice
.include presets.spice

* 50 mV square wave at 5 MHz with 1 ns edges, from vdd down to vdd - 50 mV
vsupply vdd 0 pulse({vdd} {vdd-0.05} 60n 1n 1n 99n 200n)
vbandgap vbg_pin 0 {vbg}
rbandgap vbg_pin vbg 1k

* logic lines, each through its own kit buffer on the rippled vdd
vband0_in band0_in 0 {preset_band0*vdd}
vband1_in band1_in 0 {preset_band1*vdd}
xbuf_en vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_cal 0 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xbuf_calb vdd 0 0 vdd vdd calb sky130_fd_sc_hd__buf_2
xbuf_band0 band0_in 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf_band1 band1_in 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf_n0 0 0 0 vdd vdd n0 sky130_fd_sc_hd__buf_2
xbuf_n1 0 0 0 vdd vdd n1 sky130_fd_sc_hd__buf_2
xbuf_n2 vdd 0 0 vdd vdd n2 sky130_fd_sc_hd__buf_2
xbuf_n3 vdd 0 0 vdd vdd n3 sky130_fd_sc_hd__buf_2
xbuf_rstb vdd 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2

* regulated supply and bias
xregulator vdd vbg en vreg pgood 0 regulator
xcp_bias vreg en nbias pbias 0 cp_bias

* filter holding vctrl, pump idle
xloop_filter vreg vctrl vcal cal calb 0 loop_filter

* oscillator with its output buffer on the quiet branch, and the divider on its own buffer as load
xreplica_bias vreg vctrl band0 band1 nbias vbn 0 replica_bias
xring vreg vctrl vbn band0 band1 p0 n0r p1 n1r p2 n2r p3 n3r 0 ring
xclock_supply vdd vdd vquiet 0 clock_supply
xd2s_buffer vquiet p3 n3r clk_out vdd 0 d2s_buffer
cadc clk_out 0 150f
xdivider_buffer vdd p2 n2r clk_div vdd 0 d2s_buffer
xtspc_divider vdd clk_div n0 n1 n2 n3 rstb div_count 0 tspc_divider
xretimer vquiet clk_div div_count div 0 retimer

.ic v(vctrl)={preset_vctrl} v(p0)=1.4 v(n0r)=0.5
.save v(p3) v(n3r) v(clk_out) v(vreg) v(vctrl)

* plain Newton iterations do not find this operating point, and gmin stepping starts again from
* zero whatever they left, so they are skipped
.options klu noopiter

* 200 steps a cycle at 600 MHz, and the run ends 10 ns after the last ripple edge, when the
* ring's period has settled. supply_post.py holds the same stop time.
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 8p 470n 0 8p
wrdata supply.txt v(p3) v(n3r) v(clk_out) v(vreg) v(vctrl)
meas tran vreg_ripple_v pp v(vreg) from=80n to=470n
let vreg_ripple_mv = vreg_ripple_v*1e3
print vreg_ripple_mv

* cpu time of the run
shell sh $ROOT/tools/spice_cpu.sh
.endc
.end
