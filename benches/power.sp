hatchring power by block near lock at 600 MHz
.include ../spice/ring.spice
.include presets.spice

* clean supplies
vsupply vdd 0 {vdd}
vbandgap vbg_pin 0 {vbg}
rbandgap vbg_pin vbg 1k

* logic lines from kit buffers on the unprobed vdd
xtie_high vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2 $ kit buffer as the logic drives the lines
xtie_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2 $ kit buffer as the logic drives the lines
vband0_level band0_level 0 {preset_band0*vdd}
xband0 band0_level 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2 $ kit buffer as the logic drives the lines
vband1_level band1_level 0 {preset_band1*vdd}
xband1 band1_level 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2 $ kit buffer as the logic drives the lines
vcal_level cal_level 0 0
xcal cal_level 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2 $ kit buffer as the logic drives the lines
vcalb_level calb_level 0 {vdd}
xcalb calb_level 0 0 vdd vdd calb sky130_fd_sc_hd__buf_2 $ kit buffer as the logic drives the lines

* probes in every block's supply pin
vprobe_regulator vdd vdd_regulator 0
vprobe_d2s_buffer vdd vdd_d2s_buffer 0
vprobe_tspc_divider vdd vdd_tspc_divider 0
vprobe_pfd vdd vdd_pfd 0
vprobe_cp_bias vreg vreg_cp_bias 0
vprobe_charge_pump vreg vreg_charge_pump 0
vprobe_loop_filter vreg vreg_loop_filter 0
vprobe_replica_bias vreg vreg_replica_bias 0
vprobe_ring vreg vreg_ring 0

* regulated supply and bias
xregulator vdd_regulator vbg high vreg pgood 0 regulator
xcp_bias vreg_cp_bias high nbias pbias 0 cp_bias

* reference into both pfd inputs, so up and dn give the reset-width pulses of lock
* 300 ps 10-90% edges through 50 ohm, as in the loop bench
vreference ref_source 0 pulse(0 {vdd} 10n 375p 375p 9.625n 20n)
rreference ref_source ref 50
rreference_div ref_source div_pfd 50

* phase detector, pump and filter
xpfd vdd_pfd ref div_pfd up upb dn dnb 0 pfd
xcharge_pump vreg_charge_pump up upb dn dnb high band0 band1 nbias pbias vctrl 0 charge_pump
xloop_filter vreg_loop_filter vctrl vcal cal calb 0 loop_filter

* oscillator near 600 MHz at the corner's preset
xreplica_bias vreg_replica_bias vctrl band0 band1 nbias vbn 0 replica_bias
xring vreg_ring vctrl vbn band0 band1 p0 n0r p1 n1r p2 n2r p3 n3r 0 ring

* buffer into 150 fF and the divider at n = 12, whose output sees a pfd receiver
xd2s_buffer vdd_d2s_buffer p3 n3r clk_out vdd_d2s_buffer 0 d2s_buffer
cadc clk_out 0 150f
xtspc_divider vdd_tspc_divider clk_out low low high high high div 0 tspc_divider
xdiv_load div 0 0 vdd vdd div_load sky130_fd_sc_hd__inv_1 $ the pfd's div receiver

* estimated wire loads between blocks, as in the pll level
cwire_up up 0 10f $ estimated wire load
cwire_upb upb 0 10f $ estimated wire load
cwire_dn dn 0 10f $ estimated wire load
cwire_dnb dnb 0 10f $ estimated wire load
cwire_vctrl vctrl 0 20f $ estimated wire load
cwire_vbn vbn 0 20f $ estimated wire load
cwire_nbias nbias 0 15f $ estimated wire load
cwire_pbias pbias vreg 15f $ estimated wire load
cwire_div div 0 10f $ estimated wire load
cwire_clk_out clk_out 0 10f $ estimated wire load

.ic v(vctrl)={preset_vctrl} v(p0)=1.4 v(n0r)=0.5 v(xd2s_buffer.amp)={vdd/2-0.012}
* the pfd's slave latches start cleared, since the operating point can leave either flip-flop set
.ic v(xpfd.xffup.a_1108_47#)=0 v(xpfd.xffdn.a_1108_47#)=0
.save v(vdd) v(vreg) v(vctrl) v(p3) v(n3r) i(vprobe_regulator) i(vprobe_d2s_buffer) i(vprobe_tspc_divider)
+ i(vprobe_pfd) i(vprobe_cp_bias) i(vprobe_charge_pump) i(vprobe_loop_filter) i(vprobe_replica_bias)
+ i(vprobe_ring)
.options klu

* the averages run over 84 ring periods (seven divider and about seven reference periods) from
* the 100th rising crossing, about 150 ns after the kick, when vreg has settled from the ring's start
.control
set num_threads=1
set numdgt=6
tran 20p 330n 0 20p

let ring = v(p3) - v(n3r)
meas tran start_s when ring=0 rise=100
meas tran stop_s when ring=0 rise=184
let ring_mhz = 84 / (stop_s - start_s) / 1e6

meas tran supply_v avg v(vdd) from=$&start_s to=$&stop_s
meas tran vreg_v avg v(vreg) from=$&start_s to=$&stop_s
meas tran vctrl_start_v find v(vctrl) at=$&start_s
meas tran vctrl_stop_v find v(vctrl) at=$&stop_s
meas tran regulator_a avg i(vprobe_regulator) from=$&start_s to=$&stop_s
meas tran d2s_buffer_a avg i(vprobe_d2s_buffer) from=$&start_s to=$&stop_s
meas tran tspc_divider_a avg i(vprobe_tspc_divider) from=$&start_s to=$&stop_s
meas tran pfd_a avg i(vprobe_pfd) from=$&start_s to=$&stop_s
meas tran cp_bias_a avg i(vprobe_cp_bias) from=$&start_s to=$&stop_s
meas tran charge_pump_a avg i(vprobe_charge_pump) from=$&start_s to=$&stop_s
meas tran loop_filter_a avg i(vprobe_loop_filter) from=$&start_s to=$&stop_s
meas tran replica_bias_a avg i(vprobe_replica_bias) from=$&start_s to=$&stop_s
meas tran ring_a avg i(vprobe_ring) from=$&start_s to=$&stop_s

* every vreg-fed block is charged its vreg current at the full supply, because the pass device
* drops the rest, and the regulator keeps its own bias, divider, bleed and pgood comparator
let vreg_load_a = cp_bias_a + charge_pump_a + loop_filter_a + replica_bias_a + ring_a
let regulator_mw = (regulator_a - vreg_load_a) * supply_v * 1e3
let cp_bias_mw = cp_bias_a * supply_v * 1e3
let charge_pump_mw = charge_pump_a * supply_v * 1e3
let loop_filter_mw = loop_filter_a * supply_v * 1e3
let replica_bias_mw = replica_bias_a * supply_v * 1e3
let ring_mw = ring_a * supply_v * 1e3
let d2s_buffer_mw = d2s_buffer_a * supply_v * 1e3
let tspc_divider_mw = tspc_divider_a * supply_v * 1e3
let pfd_mw = pfd_a * supply_v * 1e3
let total_mw = (regulator_a + d2s_buffer_a + tspc_divider_a + pfd_a) * supply_v * 1e3
let vctrl_drift_mv = (vctrl_stop_v - vctrl_start_v) * 1e3
print ring_mhz vreg_v vctrl_drift_mv
print regulator_mw cp_bias_mw charge_pump_mw loop_filter_mw replica_bias_mw ring_mw
print d2s_buffer_mw tspc_divider_mw pfd_mw total_mw

* the calibration divider draws only while cal is asserted, so one operating point with cal high
* gives its share; 1.8 v on the buffer input is a valid level over the whole supply range
alter vcal_level dc=1.8
alter vcalb_level dc=0
op
let calibration_path_mw = i(vprobe_loop_filter) * v(vdd) * 1e3
print calibration_path_mw
.endc
.end
