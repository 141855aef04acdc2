retimer bench: div retimed on clk at the ring's fastest point and at 600 MHz
.include ../spice/ring.spice
.include ../spice/retimer.spice
.include presets.spice

* fast = 1 puts the ring at its fastest point (top band, vctrl at 0 V), fast = 0 at the corner's 600 MHz preset
.param fast=1 kick=50u

* supplies, three quiet supplies for three copies of the retimer
vsupply vdd 0 {vdd}
vbandgap vbg_pin 0 {vbg}
rbandgap vbg_pin vbg 1k
vquiet_full vq_full 0 {vdd}
vquiet_low vq_low 0 {vdd-0.35}
vquiet_lowp vq_lowp 0 {vdd-0.34}
vquiet_quiet vq_quiet 0 {vdd-0.35}
vreceiver_full vr_full 0 {vdd}
vreceiver_low vr_low 0 {vdd-0.35}
vreceiver_lowp vr_lowp 0 {vdd-0.34}
xregulator vdd vbg high vreg pgood 0 regulator
xbias vreg high nbias pbias 0 cp_bias

* logic lines through kit buffers
vb0_in b0_in 0 {(fast > 0.5 ? 1 : preset_band0)*vdd}
vb1_in b1_in 0 {(fast > 0.5 ? 1 : preset_band1)*vdd}
vrstb_in rstb_in 0 pwl(0 0 3n 0 3.3n {vdd})
xbuf_band0 b0_in 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf_band1 b1_in 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf_rstb rstb_in 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
xbuf_high vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xbuf_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* oscillator
vctrl vctrl 0 {fast > 0.5 ? 0 : preset_vctrl}
xreplica vreg vctrl band0 band1 nbias vbn 0 replica_bias
xring vreg vctrl vbn band0 band1 p0 n0 p1 n1 p2 n2 p3 n3 0 ring
* the balanced operating point is metastable in a noiseless run, so a short kick starts the ring
ikick 0 p0 pulse(0 {kick} 1n 50p 50p 200p 1)

* buffer, output load and divider at N = 10
xbuffer vdd p3 n3 clk 0 d2s_buffer
cout clk 0 150f
cwire_clk clk 0 10f $ estimated wire load
xdivider vdd clk low high low high rstb div 0 tspc_divider
cwire_div div 0 10f $ estimated wire load

* retimers at vdd, at vdd less 0.35 V and 10 mV above that, each into a pfd receiver
* the buffer is on vdd here, so clk swings above the two lower quiet supplies, and a fourth copy at
* vdd less 0.35 V takes clk through two kit inverters on its receiver's supply, as from a buffer
* whose output stage is on the quiet branch
vclk_full clk clk_full 0
vclk_low clk clk_low 0
vclk_lowp clk clk_lowp 0
xclock_quiet1 clk 0 0 vr_low vr_low clkb_quiet sky130_fd_sc_hd__inv_2
xclock_quiet2 clkb_quiet 0 0 vr_low vr_low clk_quiet sky130_fd_sc_hd__inv_4
cwire_clk_quiet clk_quiet 0 5f $ estimated wire load
xretimer_full vq_full clk_full div q_full 0 retimer
xretimer_low vq_low clk_low div q_low 0 retimer
xretimer_lowp vq_lowp clk_lowp div q_lowp 0 retimer
xretimer_quiet vq_quiet clk_quiet div q_quiet 0 retimer
cwire_q_full q_full 0 5f $ estimated wire load
cwire_q_low q_low 0 5f $ estimated wire load
cwire_q_lowp q_lowp 0 5f $ estimated wire load
cwire_q_quiet q_quiet 0 5f $ estimated wire load
xreceiver_full q_full 0 0 vr_full vr_full qn_full sky130_fd_sc_hd__inv_1
xreceiver_low q_low 0 0 vr_low vr_low qn_low sky130_fd_sc_hd__inv_1
xreceiver_lowp q_lowp 0 0 vr_lowp vr_lowp qn_lowp sky130_fd_sc_hd__inv_1
xreceiver_quiet q_quiet 0 0 vr_low vr_low qn_quiet sky130_fd_sc_hd__inv_1

.save v(clk) v(div) v(p3) v(n3) v(q_full) v(q_low) v(q_lowp) v(q_quiet) v(vq_full) v(vq_low) v(vq_lowp) v(vq_quiet)
+ v(clk_full) v(clk_low) v(clk_lowp) v(clk_quiet)
+ v(xretimer_full.x) v(xretimer_low.x) v(xretimer_lowp.x) v(xretimer_quiet.x)
+ i(vquiet_full) i(vquiet_low) i(vquiet_lowp) i(vquiet_quiet)
.options klu
.control
set num_threads=1
option method=trap

* each retimer's q periods must hold ten ring periods, like the divider's, and the clk-to-q delay is
* taken from the clk edge before each rising q
* setup slack is from x, the input stage's node, settling after a div edge to the next rising clk,
* and hold slack from the rising clk before a div edge to that edge

* fastest point, plot tran1
* the first measured edge comes after 15 ns, once the buffer's self-bias has settled
alterparam fast = 1
reset
tran 10p 260n 0 10p
let tstart = 15e-9
let periods = 20
meas tran tr0 when v(p3)=v(n3) rise=1 td=10n
meas tran tr1 when v(p3)=v(n3) rise=201 td=10n
let tring = (tr1-tr0)/200
meas tran vsup find v(vq_full) at=1n
let div_half = vsup/2
let errors = 0
let slack_setup = 1
let slack_hold = 1
let q_low_peak = 0
foreach inst full low lowp quiet
  meas tran vsup find v(vq_$inst) at=1n
  let half = vsup/2
  meas tran clk_top max v(clk_$inst) from=10n to=20n
  let clk_th = clk_top/2
  let sum = 0
  let tq_prev = -1
  let k = 1
  while k <= periods + 1
    let tq = -1
    meas tran tq when v(q_$inst)=$&half rise=$&k td=$&tstart
    if tq < 0
      let errors = errors + periods + 2 - k
      break
    end
    if k > 1
      if abs((tq-tq_prev)/tring - 10) > 0.5
        let errors = errors + 1
      end

      * q's highest level while it is low, where every rising clk with d low dips qb
      meas tran tf when v(q_$inst)=$&half fall=1 td=$&tq_prev
      let tlow_from = tf + tring
      let tlow_to = tq - tring
      meas tran qpeak max v(q_$inst) from=$&tlow_from to=$&tlow_to
      if qpeak > q_low_peak
        let q_low_peak = qpeak
      end
    end
    let tsearch = tq - tring
    meas tran tc when v(clk_$inst)=$&clk_th rise=1 td=$&tsearch
    let sum = sum + tq - tc
    let tq_prev = tq
    let k = k + 1
  end
  let tcq_$inst = sum/periods/1e-12

  * both edges of div against the clk edges around them
  let k = 1
  while k <= periods
    meas tran tdiv when v(div)=$&div_half rise=$&k td=$&tstart
    let tearly = tdiv - tring/2
    meas tran tx when v(xretimer_{$inst}.x)=$&half fall=1 td=$&tearly
    meas tran tn when v(clk_$inst)=$&clk_th rise=1 td=$&tdiv
    let tbefore = tdiv - tring
    meas tran tp when v(clk_$inst)=$&clk_th rise=1 td=$&tbefore
    if tn - tx < slack_setup
      let slack_setup = tn - tx
    end
    if tdiv - tp < slack_hold
      let slack_hold = tdiv - tp
    end
    meas tran tdiv when v(div)=$&div_half fall=$&k td=$&tstart
    let tearly = tdiv - tring/2
    meas tran tx when v(xretimer_{$inst}.x)=$&half rise=1 td=$&tearly
    meas tran tn when v(clk_$inst)=$&clk_th rise=1 td=$&tdiv
    let tbefore = tdiv - tring
    meas tran tp when v(clk_$inst)=$&clk_th rise=1 td=$&tbefore
    if tn - tx < slack_setup
      let slack_setup = tn - tx
    end
    if tdiv - tp < slack_hold
      let slack_hold = tdiv - tp
    end
    let k = k + 1
  end
end

* 600 MHz preset, plot tran2
alterparam fast = 0
reset
tran 10p 140n 0 10p
let tstart = 15e-9
let periods = 6
meas tran tr0 when v(p3)=v(n3) rise=1 td=10n
meas tran tr1 when v(p3)=v(n3) rise=61 td=10n
let tring = (tr1-tr0)/60
let errors = 0
foreach inst full low lowp quiet
  meas tran vsup find v(vq_$inst) at=1n
  let half = vsup/2
  meas tran clk_top max v(clk_$inst) from=10n to=20n
  let clk_th = clk_top/2
  let sum = 0
  let tq_prev = -1
  let k = 1
  while k <= periods + 1
    let tq = -1
    meas tran tq when v(q_$inst)=$&half rise=$&k td=$&tstart
    if tq < 0
      let errors = errors + periods + 2 - k
      break
    end
    if k < 1.5
      let tq_first = tq
    end
    if k > 1
      if abs((tq-tq_prev)/tring - 10) > 0.5
        let errors = errors + 1
      end
    end
    let tsearch = tq - tring
    meas tran tc when v(clk_$inst)=$&clk_th rise=1 td=$&tsearch
    let sum = sum + tq - tc
    let tq_prev = tq
    let k = k + 1
  end
  let tcq_$inst = sum/periods/1e-12
  meas tran iavg avg i(vquiet_$inst) from=$&tq_first to=$&tq_prev
  let i_$inst = -iavg/1e-6
end

setplot const
let retimer_errors = tran1.errors
let f_fastest_mhz = 1e-6/tran1.tring
let tcq_fast_full_ps = tran1.tcq_full
let tcq_fast_low_ps = tran1.tcq_low
let tcq_fast_quiet_ps = tran1.tcq_quiet
let tcq_span_ps_per_mv = (tran1.tcq_low - tran1.tcq_full)/350
let tcq_fast_slope_ps_per_mv = (tran1.tcq_low - tran1.tcq_lowp)/10
let setup_slack_ps = tran1.slack_setup/1e-12
let hold_slack_ps = tran1.slack_hold/1e-12
let q_low_peak_mv = tran1.q_low_peak/1e-3
let retimer_errors_600 = tran2.errors
let f_600_mhz = 1e-6/tran2.tring
let tcq_600_full_ps = tran2.tcq_full
let tcq_600_low_ps = tran2.tcq_low
let tcq_600_quiet_ps = tran2.tcq_quiet
let tcq_600_slope_ps_per_mv = (tran2.tcq_low - tran2.tcq_lowp)/10
let i_600_full_ua = tran2.i_full
let i_600_low_ua = tran2.i_low
let i_600_quiet_ua = tran2.i_quiet
print retimer_errors f_fastest_mhz tcq_fast_full_ps tcq_fast_low_ps tcq_fast_quiet_ps tcq_span_ps_per_mv tcq_fast_slope_ps_per_mv
print setup_slack_ps hold_slack_ps q_low_peak_mv
print retimer_errors_600 f_600_mhz tcq_600_full_ps tcq_600_low_ps tcq_600_quiet_ps tcq_600_slope_ps_per_mv
print i_600_full_ua i_600_low_ua i_600_quiet_ua

* cpu time of the run
shell sh $ROOT/tools/spice_cpu.sh
.endc
.end
