hatchring quiet clock supply under supply ripple, at the ring's fastest point and from its enable
.include ../spice/clock_supply.spice
.include ../spice/retimer.spice

* runs: ripple (5 MHz square wave at 600 MHz), fast (vdd - 50 mV held, 1.3 GHz), held (gate at vdd), start (en rising)
.param vhigh={vdd} vlow={vdd-0.05} vdelay=60n vrise=1n vwidth=99n vperiod=200n
.param fclk=600meg amplitude=0.37 gate_start={vdd-0.025} hold_level=1 release=200n
.param en_start={vdd} en_at=40n
.csparam supply={vdd}

* supply and branch current
vsupply vdd 0 pulse({vhigh} {vlow} {vdelay} {vrise} {vrise} {vwidth} {vperiod})
vbranch vdd vdd_branch 0
xclock_supply vdd_branch en vquiet 0 clock_supply

* the gate is held at the mean of the rippled vdd until the loads have pulled vquiet down, because
* settling from vdd through the filter takes about 20 us
vgate_hold gate_hold 0 {gate_start}
vgate_release gate_release 0 pwl(0 {hold_level} {release} {hold_level} {release+1n} 0)
sgate_hold xclock_supply.gate gate_hold gate_release 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

* ring outputs at their tt swing (p3 and n3r from 0.59 to 1.33 V), through the delay cell's load
vclockp clockp 0 sin(0.96 {amplitude} {fclk} 0 0 0)
vclockn clockn 0 sin(0.96 {amplitude} {fclk} 0 0 180)
rclockp clockp inp 3k
rclockn clockn inn 3k
cwire_inp inp 0 5f $ estimated wire load
cwire_inn inn 0 5f $ estimated wire load

* logic lines from kit buffers on vdd, en as from the sequencer's reg_en
xtie_high vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_1 $ smallest kit buffer, drives gates only
xtie_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_1 $ smallest kit buffer, drives gates only
ven_in en_in 0 pwl(0 {en_start} {en_at} {en_start} {en_at+100p} {vdd})
xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1 $ smallest kit buffer, drives gates only

* buffer on vquiet, with the adc and the divider at n = 12 on vdd
xd2s_buffer vquiet inp inn clk_out en 0 d2s_buffer
cadc clk_out 0 150f
cwire_clk_out clk_out 0 10f $ estimated wire load
xtspc_divider vdd clk_out low low high high high div 0 tspc_divider
cwire_div div 0 10f $ estimated wire load

* retiming flip-flop on vquiet
xretimer vquiet clk_out div divq 0 retimer
cwire_divq divq 0 5f $ estimated wire load

* reference at 50 MHz from a kit buffer on vdd, near divq's phase
vref_in ref_in 0 pulse(0 {vdd} 3n 100p 100p 9.9n 20n)
xref_buf ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
cwire_ref ref 0 10f $ estimated wire load

* pfd on vquiet with the pump's switches as load
xpfd vquiet ref divq up upb dn dnb 0 pfd
cup up 0 15f
cupb upb 0 15f
cdn dn 0 15f
cdnb dnb 0 15f

.ic v(xd2s_buffer.amp)={vdd/2-0.012}
.save v(vdd) v(vquiet) v(inp) v(inn) v(clk_out) v(div) v(xclock_supply.gate) i(vbranch)
.options klu rshunt=1e9

.control
set num_threads=1
option method=trap
setplot const
let half = 0.5*supply

* ripple run, measured over two ripple periods from 260 ns
tran 5p 660n 0 10p
let vin = v(inp) - v(inn)
meas tran vdd_mean avg v(vdd) from=260n to=660n
meas tran vquiet_mean avg v(vquiet) from=260n to=660n
meas tran branch_a avg i(vbranch) from=260n to=660n
meas tran clk_high max v(clk_out) from=260n to=660n
meas tran clk_low min v(clk_out) from=260n to=660n
meas tran vquiet_pp pp v(vquiet) from=260n to=660n
meas tran gate_first avg v(xclock_supply.gate) from=260n to=460n
meas tran gate_second avg v(xclock_supply.gate) from=460n to=660n
meas tran gate_pp pp v(xclock_supply.gate) from=260n to=660n
let level = 0.5*vquiet_mean

* delay and vquiet at every rising input edge in the window
let edges = 0
let delay_min = 1
let delay_max = 0
let sample_min = 10
let sample_max = 0
let high_sum = 0
let high_count = 0
let low_sum = 0
let low_count = 0
let search = 260n
while search < 655n
  meas tran t_edge when vin=0 rise=1 td=$&search
  let search = t_edge + 0.5n
  if t_edge < 660n - 1.5n
    meas tran t_out when v(clk_out)=$&level rise=1 td=$&t_edge
    meas tran v_edge find v(vquiet) at=$&t_edge
    let delay = t_out - t_edge
    if delay < delay_min
      let delay_min = delay
    end
    if delay > delay_max
      let delay_max = delay
    end
    if v_edge < sample_min
      let sample_min = v_edge
    end
    if v_edge > sample_max
      let sample_max = v_edge
    end
    * last 20 ns of each supply level
    let phase = t_edge - 60n - 200n*floor((t_edge - 60n)/200n)
    if phase > 80n & phase < 100n
      let low_sum = low_sum + delay
      let low_count = low_count + 1
    end
    if phase > 180n & phase < 200n
      let high_sum = high_sum + delay
      let high_count = high_count + 1
    end
    let edges = edges + 1
  end
end

* 5 MHz ripple from vquiet averaged over each 20 ns reference period, which holds exactly 12 clock
* periods, so the clock's and the pfd's current pulses drop out
let window_min = 10
let window_max = 0
let start = 260n
while start < 650n
  let stop = start + 20n
  meas tran window_mean avg v(vquiet) from=$&start to=$&stop
  if window_mean < window_min
    let window_min = window_mean
  end
  if window_mean > window_max
    let window_max = window_mean
  end
  let start = stop
end

let vquiet_dc_v = vquiet_mean
let drop_mv = (vdd_mean - vquiet_mean)*1e3
let ripple_5mhz_mv = (window_max - window_min)*1e3
let ripple_at_edges_mv = (sample_max - sample_min)*1e3
let vquiet_pp_mv = vquiet_pp*1e3
let gate_drift_mv = (gate_second - gate_first)*1e3
let gate_ripple_mv = gate_pp*1e3
let delay_ps = 0.5*(low_sum/low_count + high_sum/high_count)*1e12
let delay_change_ps = (low_sum/low_count - high_sum/high_count)*1e12
let delay_pp_ps = (delay_max - delay_min)*1e12
let delay_per_mv_ps = delay_change_ps/50
let clk_high_v = clk_high
let clk_low_v = clk_low
let branch_ma = branch_a*1e3
print edges vquiet_dc_v drop_mv ripple_5mhz_mv ripple_at_edges_mv vquiet_pp_mv gate_drift_mv gate_ripple_mv
print delay_ps delay_change_ps delay_pp_ps delay_per_mv_ps
print clk_high_v clk_low_v branch_ma

* ring's fastest point with vdd held 50 mV low
let held = supply - 0.05
alterparam vhigh=$&held
alterparam gate_start=$&held
alterparam fclk=1.3g
alterparam release=30n
reset
tran 3p 80n 0 6p
meas tran fast_mean avg v(vquiet) from=40n to=80n
meas tran fast_high max v(clk_out) from=40n to=80n
meas tran fast_low min v(clk_out) from=40n to=80n
meas tran div_first when v(div)=half rise=2
meas tran div_last when v(div)=half rise=4
let fast_vquiet_v = fast_mean
let fast_clk_high_v = fast_high
let fast_clk_low_v = fast_low
let fast_swing_pct = 100*(fast_high - fast_low)/fast_mean
let fast_div_ratio = 0.5*(div_last - div_first)*1.3e9
print fast_vquiet_v fast_clk_high_v fast_clk_low_v fast_swing_pct fast_div_ratio

* settled level with vdd constant, where the gate's own level is vdd, held there by the switch
alterparam vhigh=$&supply
alterparam vlow=$&supply
alterparam gate_start=$&supply
alterparam fclk=600meg
alterparam release=1
reset
tran 5p 300n 0 20p
meas tran held_mean avg v(vquiet) from=100n to=300n
meas tran held_a avg i(vbranch) from=100n to=300n
let final_vquiet_v = held_mean
let branch_enabled_ua = held_a*1e6
print final_vquiet_v branch_enabled_ua
set final = "$&held_mean"

* start from en rising at 40 ns with vdd settled and the ring running, which is a larger load step than
* the ring's own start later in the sequence
* the 20 ns windows are those of the ripple figure, and vquiet falls into the band from its disabled
* level, then dips below it while the load step drags the gate down through the followers'
* gate-source capacitance
alterparam hold_level=0
alterparam en_start=0
reset
tran 10p 6.04u 0 20p
meas tran disabled_a avg i(vbranch) from=20n to=40n
meas tran disabled_level avg v(vquiet) from=20n to=40n
let settled_at = 40n
let dip = 0
let start = 40n
while start < 6.02u
  let stop = start + 20n
  meas tran window_mean avg v(vquiet) from=$&start to=$&stop
  if abs(window_mean - $final) > 0.01
    let settled_at = stop
  end
  if $final - window_mean > dip
    let dip = $final - window_mean
  end
  let start = stop
end
let start_us = (settled_at - 40n)*1e6
if settled_at > 6.03u
  echo "vquiet is not within 10 mV of its settled level by the end of the start run"
  let start_us = 1e3
end
let start_dip_mv = dip*1e3
let disabled_vquiet_v = disabled_level
let branch_disabled_ua = disabled_a*1e6
print start_us start_dip_mv disabled_vquiet_v branch_disabled_ua

* cpu time of the run
shell sh $ROOT/tools/spice_cpu.sh
.endc
.end
