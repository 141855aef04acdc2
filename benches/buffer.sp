hatchring output buffer duty cycle at 600 MHz
.include ../spice/ring.spice
.include ../spice/clock_supply.spice
.include presets.spice

* supplies
vsupply vdd 0 {vdd}
vbandgap vbg_pin 0 {vbg}
rbandgap vbg_pin vbg 1k

* logic lines from kit buffers on vdd
xtie_high vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_1 $ smallest kit buffer, drives gates only
xtie_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_1 $ smallest kit buffer, drives gates only
vband0_level band0_level 0 {preset_band0*vdd}
xband0 band0_level 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_1 $ smallest kit buffer, drives gates only
vband1_level band1_level 0 {preset_band1*vdd}
xband1 band1_level 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_1 $ smallest kit buffer, drives gates only

* regulated supply and bias, enabled
xregulator vdd vbg high vreg pgood 0 regulator
xcp_bias vreg high nbias pbias 0 cp_bias

* filter holds the preset control voltage, pump idle, cal low
xloop_filter vreg vctrl vcal low high 0 loop_filter

* oscillator near 600 MHz
xreplica_bias vreg vctrl band0 band1 nbias vbn 0 replica_bias
xring vreg vctrl vbn band0 band1 p0 n0r p1 n1r p2 n2r p3 n3r 0 ring
.ic v(vctrl)={preset_vctrl} v(p0)=1.4 v(n0r)=0.5

* buffer on the quiet branch with the output load, and on ring stage 2 the divider's own buffer with
* the divider at n = 12 on vdd, out of reset
vbuffer_supply vdd vdd_buffer 0
venable enable 0 {vdd}
xclock_supply vdd_buffer enable vquiet 0 clock_supply
xd2s_buffer vquiet p3 n3r clk_out enable 0 d2s_buffer
cadc clk_out 0 150f
cwire_clk_out clk_out 0 10f $ estimated wire load
xdivider_buffer vdd p2 n2r clk_div vdd 0 d2s_buffer
cwire_clk_div clk_div 0 10f $ estimated wire load
xtspc_divider vdd clk_div low low high high high div 0 tspc_divider
cwire_div div 0 10f $ estimated wire load

* vdd is constant here, so the branch's gate settles at vdd, and it is tied there. Left to its 4 us
* filter, the gate keeps the operating point's load through the followers' gate-source capacitance for
* the whole run (vquiet 5 mV low at tt), and at ff no operating point was found.
vgate_tie vdd_buffer xclock_supply.gate 0

* the coupling capacitor settles with a 20 ns time constant, so amp starts 0.1 V below mid-vdd, which
* leaves the capacitor -32 mV (ss) to 71 mV (ff) charged against acin's own threshold on vquiet. The
* ring's start-up adds 26 to 42 mV, and by 45 ns the capacitor is within 3 mV of the 45 mV it holds
* when settled, so the duty cycle reads 0.10% above a 200 ns run at ss. acin is not forced too, because
* with both nodes forced one ss mismatch sample found no operating point.
.ic v(xd2s_buffer.amp)={vdd/2-0.1}
.save v(clk_out) v(xd2s_buffer.amp) v(xd2s_buffer.acin) v(vquiet) i(vbuffer_supply)
* the divider's dynamic nodes float in DC, and with some mismatch draws the operating point found no
* solution, so every node gets 1 Gohm to ground, which moved the duty cycle by about 0.02%
* plain Newton iterations seldom find these operating points, and gmin stepping starts again from
* zero whatever they left, so they are skipped
.options klu rshunt=1e9 noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
option method=trap

* 20 ps steps read the duty cycle 0.02 to 0.03% lower than 10 ps steps, which is less than its
* spread from cycle to cycle
tran 2p 68n 0 20p
wrdata buffer.txt v(clk_out) v(xd2s_buffer.amp) v(xd2s_buffer.acin) v(vquiet)

* current of the buffer and its branch, enabled and disabled, with the ring at its balanced point
op
let buffer_enabled_ua = i(vbuffer_supply)*1e6
print buffer_enabled_ua
alter venable dc=0
op
let buffer_disabled_ua = i(vbuffer_supply)*1e6
print buffer_disabled_ua

* cpu time of the run
shell sh $ROOT/tools/spice_cpu.sh
.endc
.end
